import argparse
import math
import re
import sys

import numpy as np

from .waveforms import RESTORED, Parser, arrays, crossings, first_after, read, report, run_folder, supply

LATCHES = tuple(range(15, -1, -1))      # D[15] is the most significant bit of a word
CODES = (0, 11, 14, 11, 1, 31)          # the words bench's conversions, in order
WORDS_FILE = "latch_words.txt"
WORDS_SIGNALS = ("clk_ref", "clk_smpl", "ref15", "pre_b", *(f"l{latch}" for latch in LATCHES),
                 *(f"d{latch}" for latch in LATCHES), *(f"x{latch}" for latch in LATCHES))
DELTA_LATCHES = (15, 8, 0)
DELTA_EDGES = ("end", "start")
DELTA_FILES = "latch_delta_*.txt"
DELTA_SIGNALS = ("clk_ref", "clk_smpl", "in_pulse", "tap", *(f"ref{latch}" for latch in DELTA_LATCHES),
                 *(f"l{latch}" for latch in DELTA_LATCHES), *(f"d{latch}" for latch in DELTA_LATCHES))
READ_DELAY_PS = 1000                    # D is read this long after each CLK_SMPL rise
RAIL_BAND = 0.1                         # of vdd, the band at each rail that counts as settled
STEP_PS = 5
NAMES = {"clk_ref": "CLK_REF", "clk_smpl": "CLK_SMPL", "in_pulse": "IN_PULSE", "pre_b": "PRE_B",
         "tap": "the tap delay"}
EDGE_NAMES = {"end": "the IN rise over the REF fall", "start": "the IN fall over the REF rise"}


def label(signal):
    if signal in NAMES:
        return NAMES[signal]
    kind, latch = re.fullmatch(r"([a-z]+)(\d+)", signal).groups()
    return {"ref": f"REF[{latch}]", "d": f"D[{latch}]", "l": f"l{latch}", "x": f"x of latch {latch}"}[kind]


def expected_word(code):
    """D[15:0] for a code: a zero at latch k for 2k+1, zeros at latches k and k-1 for 2k, none for 0."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
        raise ValueError(f"code must be a whole number from 0 to 31, not {code!r}")
    word = (1 << len(LATCHES)) - 1
    if code:
        latch = code // 2
        word &= ~(1 << latch)
        if code % 2 == 0:
            word &= ~(1 << (latch - 1))
    return word


# CONVERSIONS
def conversions(time_ps, waves, vdd):
    """CLK_REF and CLK_SMPL rise of every conversion, one for each CLK_SMPL rise, with the last CLK_REF rise
    before it; and every CLK_REF rise."""
    captures = crossings(time_ps, waves["clk_smpl"], vdd / 2, rising=True)
    if not captures.size:
        raise ValueError("CLK_SMPL never rises through vdd/2")
    clocks = crossings(time_ps, waves["clk_ref"], vdd / 2, rising=True)
    found = []
    previous = -math.inf
    for index, capture in enumerate(captures):
        before = clocks[(clocks > previous) & (clocks < capture)]
        if not before.size:
            raise ValueError(f"conversion {index} has no CLK_REF rise before its CLK_SMPL rise at {capture:.1f} ps")
        found.append((before[-1], capture))
        previous = capture
    return found, clocks


def read_time(time_ps, capture, index):
    moment = capture + READ_DELAY_PS
    if moment > time_ps[-1]:
        raise ValueError(f"the data end at {time_ps[-1]:.1f} ps, before D of conversion {index} is read at "
                         f"{moment:.1f} ps")
    return moment


def settle_margin(time_ps, values, vdd, edge):
    """Time that a latch output has stayed within RAIL_BAND of one rail at the edge; if it is in neither band
    there, minus the time until it enters one, or until the data end."""
    low, high = RAIL_BAND * vdd, (1 - RAIL_BAND) * vdd
    level = np.interp(edge, time_ps, values)
    if level < low:
        entries = crossings(time_ps, values, low, rising=False)
    elif level >= high:
        entries = crossings(time_ps, values, high, rising=True)
    else:
        later = np.concatenate([crossings(time_ps, values, low, rising=False),
                                crossings(time_ps, values, high, rising=True)])
        later = later[later > edge]
        return edge - (later.min() if later.size else time_ps[-1])
    entries = entries[entries <= edge]
    return edge - (entries[-1] if entries.size else time_ps[0])


# WORDS BENCH
def words(time, signals, vdd, codes=CODES):
    """Words, wrong words and the precharge, settle and restore margins in ps of back-to-back conversions."""
    time_ps, waves = arrays(time, signals, WORDS_SIGNALS, vdd, label)
    expected = [expected_word(code) for code in codes]
    found, clocks = conversions(time_ps, waves, vdd)
    if len(found) != len(codes):
        raise ValueError(f"CLK_SMPL rises {len(found)} times, but the bench converts {len(codes)} codes")
    half = vdd / 2
    low, high = RAIL_BAND * vdd, (1 - RAIL_BAND) * vdd
    ref_rises = crossings(time_ps, waves["ref15"], half, rising=True)
    precharged = crossings(time_ps, waves["pre_b"], RESTORED * vdd, rising=True)
    released = crossings(time_ps, waves["pre_b"], half, rising=True)

    figures = {}
    wrong = 0
    precharge = settle = restore = math.inf
    restores = 0
    for index, (clock, capture) in enumerate(found):
        # WORD
        moment = read_time(time_ps, capture, index)
        levels = [np.interp(moment, time_ps, waves[f"d{latch}"]) for latch in LATCHES]
        word = int("".join("1" if level >= half else "0" for level in levels), 2)
        if word != expected[index] or any(low <= level < high for level in levels):
            wrong += 1
        figures[f"word_{index}"] = word

        # PRECHARGE
        ref_rise = first_after(ref_rises, clock, capture)
        if ref_rise is None:
            raise ValueError(f"REF[15] does not rise between the CLK_REF rise at {clock:.1f} ps and the CLK_SMPL "
                             f"rise at {capture:.1f} ps (conversion {index})")
        ready = first_after(precharged, clock, capture)
        if ready is None:
            raise ValueError(f"PRE_B does not rise through {RESTORED:.0%} of vdd between the CLK_REF rise at "
                             f"{clock:.1f} ps and the CLK_SMPL rise at {capture:.1f} ps (conversion {index})")
        precharge = min(precharge, ref_rise - ready)

        # SETTLING
        for latch in LATCHES:
            settle = min(settle, settle_margin(time_ps, waves[f"l{latch}"], vdd, capture))

        # RESTORE IN THE NEXT CONVERSION
        discharged = [latch for latch in LATCHES if np.interp(capture, time_ps, waves[f"x{latch}"]) < half]
        following = first_after(clocks, capture)
        if not discharged or following is None:
            continue
        release = first_after(released, following)
        if release is None:
            raise ValueError(f"PRE_B does not rise after the CLK_REF rise at {following:.1f} ps, so the restore "
                             f"of latch {discharged[0]} after conversion {index} cannot be measured")
        for latch in discharged:
            values = waves[f"x{latch}"]
            rises = crossings(time_ps, values, RESTORED * vdd, rising=True)
            if np.interp(release, time_ps, values) >= RESTORED * vdd:
                restored = rises[(rises > capture) & (rises <= release)][-1]
            else:
                later = rises[rises > release]
                restored = later[0] if later.size else time_ps[-1]
            restore = min(restore, release - restored)
            restores += 1

    if not restores:
        raise ValueError("no latch discharged in one conversion is precharged again in the data, so there is no "
                         "restore to measure")
    return {"wrong_words": wrong, **figures, "precharge_margin_ps": float(precharge),
            "settle_margin_ps": float(settle), "restore_margin_ps": float(restore)}


# DELTA BENCH
def pulses_between(time_ps, values, vdd, start, stop, signal):
    """Start and end of every pulse that rises through vdd/2 between start and stop."""
    if np.interp(start, time_ps, values) >= vdd / 2:
        raise ValueError(f"{label(signal)} is already high at the CLK_REF rise at {start:.1f} ps")
    rises = crossings(time_ps, values, vdd / 2, rising=True)
    falls = crossings(time_ps, values, vdd / 2, rising=False)
    found = []
    for rise in rises[(rises > start) & (rises < stop)]:
        ends = falls[falls >= rise]
        if not ends.size:
            raise ValueError(f"the {label(signal)} pulse that starts at {rise:.1f} ps does not end before the data end")
        found.append((rise, ends[0]))
    return found


def trials(time, signals, vdd):
    """Latch, edge, overlap in ps, whether the latch discharged and the settle margin of its output at the
    capture, for every tested latch in every conversion of one run; and the tap delay in ps that the run placed
    its pulses by."""
    time_ps, waves = arrays(time, signals, DELTA_SIGNALS, vdd, label)
    tap = waves["tap"] * 1e12
    if not (np.all(np.isfinite(tap)) and tap[0] > 0 and np.ptp(tap) <= 1e-6 * tap[0]):
        raise ValueError("the tap column is not one positive tap delay throughout")

    found = []
    low, high = RAIL_BAND * vdd, (1 - RAIL_BAND) * vdd
    for index, (clock, capture) in enumerate(conversions(time_ps, waves, vdd)[0]):
        inputs = pulses_between(time_ps, waves["in_pulse"], vdd, clock, capture, "in_pulse")
        if not inputs:
            raise ValueError(f"IN_PULSE does not pulse in conversion {index}")
        moment = read_time(time_ps, capture, index)
        for latch in DELTA_LATCHES:
            references = pulses_between(time_ps, waves[f"ref{latch}"], vdd, clock, capture, f"ref{latch}")
            if len(references) != 1:
                raise ValueError(f"REF[{latch}] pulses {len(references)} times in conversion {index}, not once")
            ref_start, ref_end = references[0]
            in_start, in_end = max(inputs, key=lambda pulse: min(pulse[1], ref_end) - max(pulse[0], ref_start))
            if in_start > ref_start and in_end > ref_end:
                edge, overlap = "end", ref_end - in_start
            elif in_start < ref_start and in_end < ref_end:
                edge, overlap = "start", in_end - ref_start
            else:
                raise ValueError(f"in conversion {index} the input pulse ({in_start:.1f} to {in_end:.1f} ps) covers "
                                 f"REF[{latch}] or lies within it, so no single edge is tested")
            level = np.interp(moment, time_ps, waves[f"d{latch}"])
            if low <= level < high:
                raise ValueError(f"D[{latch}] is {level:.3f} V in conversion {index}, not within "
                                 f"{RAIL_BAND:.0%} of a rail")
            settled = settle_margin(time_ps, waves[f"l{latch}"], vdd, capture)
            found.append((latch, edge, float(overlap), bool(level < low), float(settled)))
    return found, float(tap[0])


def deltas(found, tap_ps, step=STEP_PS):
    """The smallest overlap that discharges each tested latch at each edge, their largest and its ratio to the
    tap delay, and the least settle margin of a tested latch output at its capture over every overlap."""
    figures = {}
    for latch in DELTA_LATCHES:
        for edge in DELTA_EDGES:
            name = f"latch {latch} ({EDGE_NAMES[edge]})"
            points = sorted((overlap, fired) for tested, tested_edge, overlap, fired, _ in found
                            if tested == latch and tested_edge == edge)
            if not points:
                raise ValueError(f"{name} is not tested in the data")
            if not any(fired for _, fired in points):
                raise ValueError(f"{name} never discharges from {points[0][0]:.1f} to {points[-1][0]:.1f} ps of "
                                 f"overlap")
            if points[0][1]:
                raise ValueError(f"{name} discharges already at the smallest overlap, {points[0][0]:.1f} ps")
            first = next(index for index, (_, fired) in enumerate(points) if fired)
            held = [overlap for overlap, fired in points[first:] if not fired]
            if held:
                raise ValueError(f"{name} is not monotonic: it discharges at {points[first][0]:.1f} ps of overlap "
                                 f"but not at {held[0]:.1f} ps")
            gap = points[first][0] - points[first - 1][0]
            if gap > step + 0.05:
                raise ValueError(f"{name} is bracketed only to {gap:.1f} ps ({points[first - 1][0]:.1f} to "
                                 f"{points[first][0]:.1f} ps), more than the {step} ps step")
            figures[f"delta_{edge}_{latch}_ps"] = points[first][0]
    figures["delta_ps"] = max(figures.values())
    figures["delta_ratio"] = figures["delta_ps"] / tap_ps
    figures["settle_margin_ps"] = min(settled for *_, settled in found)
    return figures


def delta(paths, vdd):
    if not paths:
        raise ValueError("no delta run files to read")
    found, taps = [], []
    for path in paths:
        run_trials, tap = trials(*read(path, DELTA_SIGNALS, label), vdd)
        found += run_trials
        taps.append(tap)
    if max(taps) - min(taps) > 1e-6 * taps[0]:
        raise ValueError(f"the runs place their pulses by different tap delays, {min(taps):.2f} to "
                         f"{max(taps):.2f} ps")
    return deltas(found, taps[0])


# HAND ESTIMATE
def delta_hand(c_x, vdd, i_stack, edge=0.0):
    """Overlap in seconds for the series pair to pull node x from VDD to VDD/2: C_X VDD/2 / I_stack.

    With edge, the 0 to 100% time of the input and reference ramps, it is taken between their 50% points. Both
    gates are fully on for one edge time less than that overlap.
    """
    for name, value in (("c_x", c_x), ("vdd", vdd), ("i_stack", i_stack)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    if not (isinstance(edge, (int, float)) and math.isfinite(edge) and edge >= 0):
        raise ValueError(f"edge must be zero or a positive number, not {edge!r}")
    return c_x * vdd / 2 / i_stack + edge


# COMMAND LINE
def codes_list(text):
    """Codes from a comma-separated list such as 1,31,0."""
    found = []
    for item in text.split(","):
        if not re.fullmatch(r"\d+", item.strip()) or int(item) > 31:
            raise argparse.ArgumentTypeError(f"{item!r} in --codes is not a code from 0 to 31")
        found.append(int(item))
    return tuple(found)


def main(argv=None):
    parser = Parser(prog="python3 -m gibladder.benches.latch_bank",
                    description="Words, margins and minimum overlap of the latch bank from ngspice wrdata files.")
    benches = parser.add_subparsers(dest="bench", required=True, parser_class=Parser)
    words_bench = benches.add_parser("words", help="words and margins of back-to-back conversions")
    words_bench.add_argument("file", nargs="?", help=f"waveform file, by default $SIGNOFF_DIR/{WORDS_FILE}")
    words_bench.add_argument("--codes", type=codes_list, default=CODES,
                             help="the deck's codes in order, comma-separated (default: %(default)s)")
    delta_bench = benches.add_parser("delta", help="minimum overlap of latches 15, 8 and 0")
    delta_bench.add_argument("files", nargs="*", help=f"one file per run, by default $SIGNOFF_DIR/{DELTA_FILES}")
    for bench in (words_bench, delta_bench):
        bench.add_argument("--vdd", help="supply in volts, by default $SIGNOFF_VDD")

    def measured():
        arguments = parser.parse_args(argv)
        vdd = supply(arguments.vdd)
        if arguments.bench == "words":
            return words(*read(arguments.file or run_folder() / WORDS_FILE, WORDS_SIGNALS, label), vdd,
                         arguments.codes)
        return delta(arguments.files or sorted(run_folder().glob(DELTA_FILES)), vdd)

    return report("latch_bank", measured, form)


def form(name, value):
    if isinstance(value, int):
        return f"{value}"
    return f"{value:.1f}" if name.endswith("_ps") else f"{value:.4f}"


if __name__ == "__main__":
    sys.exit(main())
