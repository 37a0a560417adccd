import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from . import kit

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pulse_adc.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
PASSIVE_LIBRARIES = {"res": "cornerRES.lib", "cap": "cornerCAP.lib"}
SUMMARY = re.compile(r"^\S+ \S+ mismatch: (.*)$")
SPREAD = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)\.\.(\S+)\(sigma (\S+)\)")


def corners(limits=LIMITS):
    """The specification's corners by name, each with its process, vdd, temp and its res and cap corners."""
    try:
        table = tomllib.loads(Path(limits).read_text())
        found = {corner["name"]: corner for corner in table["corner"]}
        for name, corner in found.items():
            corner["process"], float(corner["vdd"]), float(corner["temp"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"cannot read the corners of {limits}: {error!r}") from None

    # res and cap default to typ
    for name, corner in found.items():
        for key in PASSIVE_LIBRARIES:
            value = corner.setdefault(key, "typ")
            if value not in PASSIVE_CORNERS:
                raise ValueError(f"corner {name} of {limits} sets {key} = {value!r}, which is not one of "
                                 f"{', '.join(PASSIVE_CORNERS)}")
    return found


def header(corner, limits=LIMITS, seed=None):
    """Models, temperature and supply of a corner; with a seed, the corner's mismatch sections and that seed."""
    known = corners(limits)
    if corner not in known:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(known)}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise ValueError(f"seed must be a whole number from 1, not {seed!r}")
    setting = known[corner]
    models = kit.ngspice_folder() / "models"
    sections = [(models / "cornerMOSlv.lib", f"mos_{setting['process']}")]
    sections += [(models / library, f"{key}_{setting[key]}") for key, library in PASSIVE_LIBRARIES.items()]

    lines = []
    for library, section in sections:
        if not library.is_file():
            raise FileNotFoundError(f"kit corner library {library} does not exist")
        lines.append(f".lib '{library}' {section}" + ("_mismatch" if seed is not None else ""))
    lines += [f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines + [""])


def run(deck, netlists, folder, corner="tt", seed=None):
    """Runs one ngspice deck in its own folder at a corner, or one mismatch sample of it, and returns its
    printed figures.

    The deck's first line is its title; the corner header and the subcircuits go after it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the kit's .spiceinit loads the OSDI models and builds its paths from PDK
    spiceinit = kit.ngspice_folder() / ".spiceinit"
    if not spiceinit.is_file():
        raise FileNotFoundError(f"the kit's {spiceinit} does not exist")
    shutil.copyfile(spiceinit, folder / ".spiceinit")

    # ngspice runs its OSDI models on two threads unless told, whatever OMP_NUM_THREADS says
    with open(folder / ".spiceinit", "a") as file:
        file.write("\nset num_threads=1\n")

    title, _, body = deck.partition("\n")
    text = "\n".join([title, header(corner, seed=seed), *netlists, body])
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK=kit.NAME, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed with code {result.returncode} in {folder}; see ngspice.out")
    return figures(result.stdout)


def figures(output):
    """The `name = number` lines of an ngspice run; a line that names no number is an error."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} has no number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is not finite: {line.strip()!r}")
        found[name] = number
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures {', '.join(missing)} were not printed")
    return [found[name] for name in names]


def spreads(text):
    """Low, high and sigma of every figure on the one summary line of a `signoff sim --samples` run."""
    lines = [line for line in text.splitlines() if SUMMARY.match(line)]
    if len(lines) != 1:
        raise ValueError(f"found {len(lines)} mismatch summary lines (NAME CORNER mismatch: ...), not one")
    found = {}
    for entry in SUMMARY.match(lines[0]).group(1).split(","):
        match = SPREAD.fullmatch(entry.strip())
        if not match:
            raise ValueError(f"cannot read the mismatch entry {entry.strip()!r}")
        name, *values = match.groups()
        try:
            low, high, sigma = (float(value) for value in values)
        except ValueError:
            raise ValueError(f"mismatch entry {entry.strip()!r} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in (low, high, sigma)) or sigma < 0 or low > high:
            raise ValueError(f"mismatch entry {entry.strip()!r} is not a finite range with a sigma of 0 or more")
        if name in found:
            raise ValueError(f"figure {name} appears twice on the mismatch summary line")
        found[name] = (low, high, sigma)
    return found


def widest(path, pattern):
    """Name and sigma of the figure with the largest sigma among those whose whole name matches pattern."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the mismatch summary {path}: {error.strerror}") from None
    try:
        expression = re.compile(pattern)
    except re.error as error:
        raise ValueError(f"pattern {pattern!r} is not a regular expression: {error}") from None

    sigmas = {name: sigma for name, (_, _, sigma) in spreads(text).items() if expression.fullmatch(name)}
    if not sigmas:
        raise ValueError(f"no figure in {path} matches {pattern!r}")
    name = max(sigmas, key=sigmas.get)
    return name, sigmas[name]
