import sys

import numpy as np

from . import waveforms
from .waveforms import Parser, arrays, crossings, report, run_folder, supply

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


def read(path):
    return waveforms.read(path, SIGNALS, label)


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


# FIGURES
def measure(time, signals, vdd):
    """The figures of the reference pulses in ps, in the order of FIGURES."""
    time_ps, waves = arrays(time, signals, SIGNALS, vdd, label)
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
def main(argv=None):
    parser = Parser(prog="python3 -m gibladder.benches.reference_time_generator",
                    description="Tap times and pulse widths of the reference ladder from an ngspice wrdata file.")
    parser.add_argument("file", nargs="?", help=f"waveform file, by default $SIGNOFF_DIR/{FILE_NAME}")
    parser.add_argument("--vdd", help="supply in volts, by default $SIGNOFF_VDD")

    def measured():
        arguments = parser.parse_args(argv)
        path = arguments.file or run_folder() / FILE_NAME
        return measure(*read(path), supply(arguments.vdd))

    return report("reference_time_generator", measured)


if __name__ == "__main__":
    sys.exit(main())
