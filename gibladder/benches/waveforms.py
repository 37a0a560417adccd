import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

RESTORED = 0.9                  # of the supply, the level at which a precharged node counts as restored
CONSTANT = 1e-6                 # V, spread allowed in a source that must be constant over a run


def signal_name(column):
    name = column.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].strip()
    return name


def number(field):
    try:
        value = float(field)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# READING
def read(path, signals, label, scale="time"):
    """Time in seconds and the waveforms of an ngspice wrdata file written with wr_vecnames and wr_singlescale,
    keyed by signal name; label names a signal in messages. A DC sweep's file is read with the sweep's scale name
    (v-sweep) in place of time."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the waveform file {path}: {getattr(error, 'strerror', None) or error}") from None
    lines = [(index, line.split()) for index, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"waveform file {path} is empty")

    # HEADER
    _, columns = lines[0]
    if all(number(field) is not None for field in columns):
        raise ValueError(f"waveform file {path} has no header line of vector names (wr_vecnames not set?)")
    names = [signal_name(column) for column in columns]
    times = [index for index, name in enumerate(names) if name == scale]
    if len(times) != 1:
        raise ValueError(f"waveform file {path} has {len(times)} {scale} columns, not exactly one "
                         f"(wr_singlescale not set?)")
    positions = {}
    for index, name in enumerate(names):
        if name in signals:
            if name in positions:
                raise ValueError(f"waveform file {path} has {label(name)} twice, as {columns[positions[name]]} "
                                 f"and {columns[index]}")
            positions[name] = index
    missing = [label(name) for name in signals if name not in positions]
    if missing:
        raise ValueError(f"waveform file {path} has no column for {', '.join(missing)}")

    # ROWS
    rows = []
    for line_number, fields in lines[1:]:
        if len(fields) != len(columns):
            raise ValueError(f"line {line_number} of {path} has {len(fields)} fields, not {len(columns)}")
        row = [number(field) for field in fields]
        if None in row:
            bad = fields[row.index(None)]
            raise ValueError(f"line {line_number} of {path} has {bad!r}, which is not a finite number")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"waveform file {path} has {len(rows)} rows of samples, fewer than two")

    table = np.array(rows)
    time = table[:, times[0]]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        line_number = lines[steps[0] + 2][0]
        raise ValueError(f"{scale} does not increase at line {line_number} of {path} "
                         f"({time[steps[0]]:g}, then {time[steps[0] + 1]:g})")
    return time, {name: table[:, index] for name, index in positions.items()}


def check_supply(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be a positive number of volts, not {vdd!r}")


def arrays(time, signals, names, vdd, label):
    """Time in ps and the named waveforms as arrays of the same length; vdd must be a positive number."""
    check_supply(vdd)
    time_ps = np.asarray(time, dtype=float) * 1e12
    waves = {}
    for name in names:
        if name not in signals:
            raise ValueError(f"no waveform for {label(name)}")
        waves[name] = np.asarray(signals[name], dtype=float)
        if waves[name].shape != time_ps.shape:
            raise ValueError(f"{label(name)} has {waves[name].size} samples, not {time_ps.size}")
    return time_ps, waves


def constant(values, name, path):
    """Mean of a source that must stay within CONSTANT over the run; name is the source as messages print it."""
    spread = float(np.max(values) - np.min(values))
    if spread > CONSTANT:
        raise ValueError(f"{name} in {path} moves by {spread * 1e3:.3f} mV over the run, which it must not")
    return float(np.mean(values))


def measured_supply(signals, path):
    """The supply from the file's own supply column, which must be constant and positive."""
    vdd = constant(signals["supply"], "supply", path)
    check_supply(vdd)
    return vdd


# CROSSINGS
def crossings(time, values, threshold, rising):
    """Times at which values cross threshold, by linear interpolation; a sample at the threshold counts as high."""
    high = values >= threshold
    if rising:
        edges = np.flatnonzero(~high[:-1] & high[1:])
    else:
        edges = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = values[edges], values[edges + 1]
    return time[edges] + (threshold - before) / (after - before) * (time[edges + 1] - time[edges])


def first_after(times, start, stop=math.inf):
    inside = times[(times > start) & (times < stop)]
    return inside[0] if inside.size else None


def at(time, values, moment):
    return float(np.interp(moment, time, values))


# RESETS
def resets(time, reset_b, vdd, count, path):
    """Falls and rises of RST_B through half the supply, exactly count of each, every fall before its rise."""
    falls = crossings(time, reset_b, vdd / 2, rising=False)
    rises = crossings(time, reset_b, vdd / 2, rising=True)
    if falls.size != count:
        raise ValueError(f"RST_B falls {falls.size} times in {path}, not {count}")
    if rises.size != count or np.any(rises <= falls) or np.any(falls[1:] <= rises[:-1]):
        raise ValueError(f"RST_B in {path} does not rise once after each of its {count} falls "
                         f"({rises.size} rises)")
    return falls, rises


def until(stop):
    return f" and before it falls again at {stop * 1e9:.3f} ns" if math.isfinite(stop) else ""


def output_fall(time, out, vdd, rise, stop, name, conversion):
    """First fall of a comparator output through half the supply after the reset rise; the output must be restored
    at the rise. name is the output as messages print it."""
    start = at(time, out, rise)
    if start < RESTORED * vdd:
        raise ValueError(f"{name} is not restored when RST_B rises at {rise * 1e9:.3f} ns (conversion "
                         f"{conversion}): it is at {start:.4f} V, below {RESTORED:.0%} of the supply")
    found = first_after(crossings(time, out, vdd / 2, rising=False), rise, stop)
    if found is None:
        raise ValueError(f"{name} never falls after RST_B rises at {rise * 1e9:.3f} ns{until(stop)} "
                         f"(conversion {conversion})")
    return float(found)


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def supply(given):
    """The supply in volts from --vdd, or from $SIGNOFF_VDD when it is not given."""
    text = given if given is not None else os.environ.get("SIGNOFF_VDD")
    if not text:
        raise ValueError("no --vdd given and SIGNOFF_VDD is not set")
    vdd = number(text)
    if vdd is None:
        raise ValueError(f"vdd {text!r} is not a number")
    return vdd


def run_folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise ValueError("no waveform file given and SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"])


def report(program, measure, form=lambda name, value: f"{value:.4f}"):
    """Prints the figures that measure() returns as name = value lines and returns 0; a ValueError from it is
    printed as one line on stderr and returns 1."""
    try:
        figures = measure()
    except ValueError as error:
        print(f"{program}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {form(name, value)}")
    return 0
