import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

TAPS = tuple(range(15, -1, -1))         # REF[15] fires first
CLOCK = "clk_ref"
SIGNALS = (CLOCK, *(f"ref{tap}" for tap in TAPS))
FILE_NAME = "ref_pulses.txt"
FIGURES = (
    *(f"ref{tap}_start_ps" for tap in TAPS),
    *(f"ref{tap}_width_ps" for tap in TAPS),
    "tap_delay_ps", "tap_delay_spread_ps", "tap_spacing_sd_ps",
    "ref_width_min_ps", "ref_width_max_ps", "ref_width_sd_ps",
    "ref_ratio_min", "ref_ratio_max", "ref0_ratio",
)


def label(signal):
    return "CLK_REF" if signal == CLOCK else f"REF[{signal[3:]}]"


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
def read(path, signals=SIGNALS, label=label, scale="time"):
    """Time in seconds and the waveforms of an ngspice wrdata file written with wr_vecnames and wr_singlescale,
    keyed by signal name (by default clk_ref, ref15 ... ref0); label names a signal in messages. A DC sweep's
    file is read with the sweep's scale name (v-sweep) in place of time."""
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


def pulse(time, values, threshold, clock_edge, signal):
    """Start and end of the first pulse of one REF after the CLK_REF edge."""
    if np.interp(clock_edge, time, values) >= threshold:
        raise ValueError(f"{label(signal)} is already above vdd/2 when CLK_REF rises")
    starts = crossings(time, values, threshold, rising=True)
    starts = starts[starts > clock_edge]
    if not starts.size:
        raise ValueError(f"{label(signal)} never rises after CLK_REF")

    # a pulse that touches the threshold at one sample ends at that sample, so the end may equal the start
    ends = crossings(time, values, threshold, rising=False)
    ends = ends[ends >= starts[0]]
    if not ends.size:
        raise ValueError(f"the {label(signal)} pulse does not end before the data ends")
    return starts[0], ends[0]


def check_supply(vdd):
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be a positive number of volts, not {vdd!r}")


def waveforms(time, signals, names, vdd, label=label):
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


# FIGURES
def measure(time, signals, vdd):
    """The figures of the reference pulses in ps, in the order of FIGURES."""
    time_ps, waves = waveforms(time, signals, SIGNALS, vdd)
    threshold = vdd / 2

    clock_edges = crossings(time_ps, waves[CLOCK], threshold, rising=True)
    if not clock_edges.size:
        raise ValueError("CLK_REF never rises through vdd/2")
    clock_edge = clock_edges[0]

    edges = [pulse(time_ps, waves[f"ref{tap}"], threshold, clock_edge, f"ref{tap}") for tap in TAPS]
    starts = np.array([start for start, _ in edges])
    widths = np.array([end - start for start, end in edges])
    spacings = np.diff(starts)
    tap_delay = (starts[-1] - starts[0]) / (len(starts) - 1)
    if tap_delay <= 0:
        raise ValueError(f"tap_delay_ps is {tap_delay:.4f}, so REF[0] does not start after REF[15] "
                         f"and the ladder order is broken")

    figures = {f"ref{tap}_start_ps": start - clock_edge for tap, start in zip(TAPS, starts)}
    figures.update({f"ref{tap}_width_ps": width for tap, width in zip(TAPS, widths)})
    inner = widths[:-1]
    figures.update(
        tap_delay_ps=tap_delay,
        tap_delay_spread_ps=spacings.max() - spacings.min(),
        tap_spacing_sd_ps=spacings.std(ddof=1),
        ref_width_min_ps=inner.min(),
        ref_width_max_ps=inner.max(),
        ref_width_sd_ps=inner.std(ddof=1),
        ref_ratio_min=inner.min() / tap_delay,
        ref_ratio_max=inner.max() / tap_delay,
        ref0_ratio=widths[-1] / tap_delay,
    )
    return {name: float(figures[name]) for name in FIGURES}


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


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


def main(argv=None):
    parser = Parser(prog="python3 -m gibladder.pulses",
                    description="Tap times and pulse widths of the reference ladder from an ngspice wrdata file.")
    parser.add_argument("file", nargs="?", help=f"waveform file, by default $SIGNOFF_DIR/{FILE_NAME}")
    parser.add_argument("--vdd", help="supply in volts, by default $SIGNOFF_VDD")

    def measured():
        arguments = parser.parse_args(argv)
        path = arguments.file
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ValueError("no waveform file given and SIGNOFF_DIR is not set")
            path = Path(os.environ["SIGNOFF_DIR"]) / FILE_NAME
        supply = arguments.vdd
        if supply is None:
            supply = os.environ.get("SIGNOFF_VDD")
            if not supply:
                raise ValueError("no --vdd given and SIGNOFF_VDD is not set")
        vdd = number(supply)
        if vdd is None:
            raise ValueError(f"vdd {supply!r} is not a number")
        return measure(*read(path), vdd)

    return report("pulses", measured)


if __name__ == "__main__":
    sys.exit(main())
