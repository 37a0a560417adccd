import math
import sys

import numpy as np

from .waveforms import (Parser, at, crossings, first_after, measured_supply, output_fall, read, report, resets,
                        run_folder)

SWEEP_FILE = "offset_sweep.txt"
KICK_FILE = "offset_kick.txt"
SWEEP_SCALE = "point"
SWEEP_SIGNALS = ("word", "supply", "vref", "current")
KICK_SIGNALS = ("supply", "reset_b", "ramp", "level", "vref", "out")
WORDS = range(16)
WHOLE = 1e-3                    # a word read back from the OFFSET sources must be this close to a whole number
KICK_RESETS = 5
JUDGED = range(2, KICK_RESETS + 1)      # conversion 1 is the start-up
STILL = 10e-6                   # V, the most that the undisturbed level may move over a kick run
NAMES = {"word": "the OFFSET word", "supply": "the supply", "current": "the supply current", "reset_b": "RST_B",
         "level": "the undisturbed Vref"}


def label(signal):
    return NAMES.get(signal, signal.upper())


def listed(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def words(numbers):
    return f"word{'s' if len(numbers) > 1 else ''} {listed(numbers)}"


# SWEEP
def table(path):
    """Supply, and Vref and supply current indexed by OFFSET word, from the operating points of the sweep."""
    _, signals = read(path, SWEEP_SIGNALS, label, scale=SWEEP_SCALE)
    vdd = measured_supply(signals, path)
    applied = signals["word"]
    run = np.round(applied).astype(int)
    broken = np.flatnonzero(np.abs(applied - run) > WHOLE)
    if broken.size:
        raise ValueError(f"operating point {broken[0] + 1} of {path} applies OFFSET word {applied[broken[0]]:.4f}, "
                         f"which is not a whole number, so an OFFSET source is neither at 0 nor at VDD")

    # every word exactly once
    counts = {word: int(np.count_nonzero(run == word)) for word in np.unique(run).tolist()}
    problems = []
    strange = [word for word in counts if word not in WORDS]
    if strange:
        problems.append(f"{listed(strange)} {'is not a word' if len(strange) == 1 else 'are not words'} "
                        f"(a word that is never run is written as -1)")
    missing = [word for word in WORDS if word not in counts]
    if missing:
        problems.append(f"no operating point for {words(missing)}")
    repeated = [word for word, count in counts.items() if count > 1 and word in WORDS]
    if repeated:
        problems.append(f"more than one for {words(repeated)}")
    if problems:
        raise ValueError(f"{path} must hold one operating point for each OFFSET word from 0 to 15: "
                         f"{'; '.join(problems)}")

    order = np.argsort(run)
    vref, current = signals["vref"][order], signals["current"][order]
    if np.any(current <= 0):
        word = int(np.argmin(current))
        raise ValueError(f"the supply current at word {word} in {path} is {current[word] * 1e6:.4f} uA; "
                         f"it must be positive")
    return vdd, vref, current


def reversals(vref):
    """Neighbouring words whose Vref does not rise, as (lower word, step in V)."""
    rises = np.diff(vref)
    return [(word, float(rises[word])) for word in np.flatnonzero(rises <= 0).tolist()]


def sweep_figures(vdd, vref, current):
    rises = np.diff(vref)
    figures = {f"ratio_{word}": vref[word] / vdd for word in WORDS}
    figures.update(
        step_min_mv=rises.min() * 1e3,
        step_max_mv=rises.max() * 1e3,
        monotonic=int(not reversals(vref)),
        headroom_mv=(vdd - vref[-1]) * 1e3,
        power_uw=current.max() * vdd * 1e6,
    )
    return {name: value if isinstance(value, int) else float(value) for name, value in figures.items()}


def sweep(path):
    return sweep_figures(*table(path))


def step_figures(vref):
    return {f"step_{word}_mv": float(vref[word + 1] - vref[word]) * 1e3 for word in WORDS[:-1]}


def steps(path):
    return step_figures(table(path)[1])


def reversal_note(vref):
    """One line naming the words at which Vref does not rise, or None."""
    found = reversals(vref)
    if not found:
        return None
    parts = [f"from word {word} to {word + 1} ({step * 1e3:+.3f} mV)" for word, step in found]
    return f"Vref does not rise {listed(parts)}, so the sweep is not monotonic"


# KICK
def ramp_crossing(time, above, rise, stop, conversion):
    """First time after the reset rise and before stop at which RAMP rises through VREF."""
    start = at(time, above, rise)
    if start >= 0:
        raise ValueError(f"RAMP is already {start * 1e3:.3f} mV above VREF when RST_B rises at "
                         f"{rise * 1e9:.3f} ns (conversion {conversion})")
    found = first_after(crossings(time, above, 0, rising=True), rise, stop)
    if found is None:
        before = f" and before RST_B falls again at {stop * 1e9:.3f} ns" if math.isfinite(stop) else ""
        raise ValueError(f"RAMP never crosses VREF after RST_B rises at {rise * 1e9:.3f} ns{before} "
                         f"(conversion {conversion})")
    return float(found)


def kick(path):
    time, signals = read(path, KICK_SIGNALS, label)
    vdd = measured_supply(signals, path)
    falls, rises = resets(time, signals["reset_b"], vdd, KICK_RESETS, path)
    stops = [*falls[1:], math.inf]
    moved = float(np.ptp(signals["level"]))
    if moved > STILL:
        raise ValueError(f"the undisturbed Vref in {path} moves by {moved * 1e3:.4f} mV over the run, more than "
                         f"{STILL * 1e3:g} mV, so it is no reference")
    difference = signals["vref"] - signals["level"]
    above = signals["ramp"] - signals["vref"]

    # DECISIONS BEFORE THE JUDGED CROSSINGS
    for conversion in range(1, KICK_RESETS):
        output_fall(time, signals["out"], vdd, rises[conversion - 1], stops[conversion - 1], label("out"),
                    conversion)

    # ERROR AT EACH CROSSING
    errors = {}
    for conversion in JUDGED:
        cross = ramp_crossing(time, above, rises[conversion - 1], stops[conversion - 1], conversion)
        errors[conversion] = abs(at(time, difference, cross))

    # PEAK
    moments = time >= falls[JUDGED[0] - 1]
    peak = float(np.max(np.abs(difference[moments])))

    figures = {"kick_error_mv": max(errors.values()) * 1e3, "kick_peak_mv": peak * 1e3}
    figures.update({f"kick_error_{conversion}_mv": error * 1e3 for conversion, error in errors.items()})
    return figures


# COMMAND LINE
def form(name, value):
    if isinstance(value, int):
        return f"{value}"
    return f"{value:.6f}" if name.startswith("ratio_") else f"{value:.4f}"


def main(argv=None):
    parser = Parser(prog="python3 -m gibladder.benches.offset_trim",
                    description="Vref, steps, power and comparator kickback of offset_trim from ngspice wrdata files.")
    benches = parser.add_subparsers(dest="bench", required=True, parser_class=Parser)
    for name, text in (("sweep", "Vref ratio of every OFFSET word, smallest and largest step, headroom and power"),
                       ("steps", "Vref step between every pair of neighbouring OFFSET words")):
        bench = benches.add_parser(name, help=text)
        bench.add_argument("file", nargs="?", help=f"operating point file, by default $SIGNOFF_DIR/{SWEEP_FILE}")
    kick_bench = benches.add_parser("kick", help="Vref error at the ramp crossings of five conversions")
    kick_bench.add_argument("file", nargs="?", help=f"waveform file, by default $SIGNOFF_DIR/{KICK_FILE}")

    def measured():
        arguments = parser.parse_args(argv)
        if arguments.bench == "kick":
            return kick(arguments.file or run_folder() / KICK_FILE)
        vdd, vref, current = table(arguments.file or run_folder() / SWEEP_FILE)
        if arguments.bench == "steps":
            return step_figures(vref)
        note = reversal_note(vref)
        if note:
            print(note)
        return sweep_figures(vdd, vref, current)

    return report("offset_trim", measured, form)


if __name__ == "__main__":
    sys.exit(main())
