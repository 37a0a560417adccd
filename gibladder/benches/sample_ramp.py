import math
import sys
from pathlib import Path

import numpy as np

from .waveforms import CONSTANT, Parser, check_supply, constant, crossings, read, report, run_folder, supply

SETTLING_FILES = "settling_[0-9]*.txt"
HELD_FILE = "settling_held.txt"
STEP_FILE = "settling_held_step.txt"
VTC_FILES = "vtc_[0-9]*.txt"
SLOPE_FILES = "vtc_slope_*.txt"
VTC_GAIN_FILE = "vtc_gain.txt"
MEMORY_FILE = "ramp_memory.txt"
GAIN_FILE = "gain_range.txt"
TOP_HELD_FILE = "top_held.txt"
TOP_RAMP_FILE = "top_ramp.txt"
WORDS = range(16)
SLOPE_GAINS = (0, 7, 15)
SCALE_GAIN = 7                  # the slope run whose slope, scaled by current, gives every word's full scale
TAIL = 50e-12                   # s before the gate opens over which the node's direction is read
SLOPE_SPAN = 0.3e-9             # s before the crossing over which the ramp slope is read, at most
SCALE_TAPS = 16                 # full scale is the slope over 16 tap delays
SAME_INPUT = 1e-3               # V, inputs closer than this count as the same
FAR_INPUT = 0.1                 # V, a previous input at least this far away counts as far


def label(signal):
    return {"time_window": "the gate", "vin": "VIN", "ramp": "RAMP", "vref": "VREF"}.get(signal, signal)


def openings(time, gate, vdd, path):
    """Times at which the sampling gate opens: the falls of the gate signal through vdd/2."""
    found = crossings(time, gate, vdd / 2, rising=False)
    if not found.size:
        raise ValueError(f"the gate never opens in {path}")
    return found


def only_opening(time, gate, vdd, path):
    found = openings(time, gate, vdd, path)
    if found.size != 1:
        raise ValueError(f"the gate opens {found.size} times in {path}, not once")
    return float(found[0])


def crossing(time, ramp, level, opening, path, stop=math.inf):
    """Time after the opening at which the ramp first rises through the level, before stop."""
    start = float(np.interp(opening, time, ramp))
    if start >= level:
        raise ValueError(f"RAMP is already at {start:.4f} V, above the level of {level:.4f} V, when the gate "
                         f"opens at {opening * 1e9:.3f} ns in {path}")
    found = crossings(time, ramp, level, rising=True)
    found = found[(found > opening) & (found < stop)]
    if not found.size:
        raise ValueError(f"RAMP never crosses {level:.4f} V after the gate opens at {opening * 1e9:.3f} ns "
                         f"in {path}")
    return float(found[0])


def slope(time, ramp, level, opening, cross):
    """Ramp slope in V/s just before the crossing, over SLOPE_SPAN or half the ramp if that is shorter."""
    span = min(SLOPE_SPAN, (cross - opening) / 2)
    return (level - float(np.interp(cross - span, time, ramp))) / span


def endpoint_deviation(inputs, values):
    """Deviations of values from the straight line through the first and last point, by input."""
    inputs, values = np.asarray(inputs, dtype=float), np.asarray(values, dtype=float)
    order = np.argsort(inputs)
    inputs, values = inputs[order], values[order]
    if inputs.size < 3:
        raise ValueError(f"{inputs.size} inputs cannot show a bow; at least three are needed")
    if np.any(np.diff(inputs) < SAME_INPUT):
        raise ValueError("two runs have the same input")
    line = values[0] + (values[-1] - values[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return inputs, values, values - line


def largest(deviations):
    """The deviation of largest magnitude, with its sign."""
    return float(deviations[np.argmax(np.abs(deviations))])


# SETTLING
def held_values(path):
    """Settled node of each input, from a DC sweep of VIN with the gate closed and the boost off."""
    _, signals = read(path, ("vin", "settled"), label, scale="v-sweep")
    return dict(zip(np.round(signals["vin"], 6).tolist(), signals["settled"].tolist()))


def decay(run, vdd, settled):
    """Time constant of the residue over the last quarter of the window, after the boost has ended."""
    time, gate, ramp, opening, path = run["time"], run["gate"], run["ramp"], run["opening"], run["path"]
    starts = crossings(time, gate, vdd / 2, rising=True)
    starts = starts[starts < opening]
    if not starts.size:
        raise ValueError(f"the window never starts before the gate opens in {path}")
    quarter = (opening - starts[-1]) / 4
    early, late = (float(np.interp(moment, time, ramp)) - settled for moment in (opening - quarter, opening))
    if not early > late > 0:
        raise ValueError(f"the residue in {path} does not decay over the last quarter of the window "
                         f"({early * 1e3:.3f} mV, then {late * 1e3:.3f} mV)")
    return quarter / math.log(early / late)


def sampled(path, vdd, held):
    """Input, node at the gate opening, residue and waveform of one settling run."""
    time, signals = read(path, ("vin", "time_window", "ramp"), label)
    vin = constant(signals["vin"], label("vin"), path)
    settled = held.get(round(vin, 6))
    if settled is None:
        raise ValueError(f"no settled value for the input of {path} ({vin:g} V)")
    opening = only_opening(time, signals["time_window"], vdd, path)
    ramp = signals["ramp"]
    if opening - TAIL < time[0]:
        raise ValueError(f"the gate opens at {opening * 1e12:.0f} ps in {path}, too soon to read the node")
    node = float(np.interp(opening, time, ramp))
    residue = node - settled
    moved = node - float(np.interp(opening - TAIL, time, ramp))
    if residue * moved > 0:
        raise ValueError(f"RAMP is still moving away from its settled value of {settled:.4f} V when the gate "
                         f"opens in {path}: {moved * 1e3:+.3f} mV over the last {TAIL * 1e12:.0f} ps at a residue "
                         f"of {residue * 1e3:+.3f} mV")
    return {"vin": vin, "node": node, "residue": residue, "time": time, "gate": signals["time_window"],
            "ramp": ramp, "opening": opening, "path": path}


def settling(paths, held_path, step_path, vdd):
    check_supply(vdd)
    if not paths:
        raise ValueError("no settling runs")
    held = held_values(held_path)
    stepped = held_values(step_path)
    runs = {run["vin"]: run for run in (sampled(path, vdd, held) for path in paths)}
    if len(runs) < len(paths):
        raise ValueError("two runs have the same input")
    inputs, residues, deviations = endpoint_deviation(list(runs), [run["residue"] for run in runs.values()])
    low, high = runs[inputs[0]]["node"], runs[inputs[-1]]["node"]
    middle = inputs[len(inputs) // 2]
    key = round(float(middle), 6)
    if key not in stepped:
        raise ValueError(f"{step_path} has no settled value at the middle input, {middle:g} V")
    tau = decay(runs[middle], vdd, held[key])
    return {
        "residue_bow_mv": abs(largest(deviations)) * 1e3,
        "residue_mean_mv": float(np.mean(residues)) * 1e3,
        "residue_low_mv": float(residues[0]) * 1e3,
        "residue_high_mv": float(residues[-1]) * 1e3,
        "vsr_low_v": low,
        "vsr_high_v": high,
        "vsr_low_vdd": low / vdd,
        "vsr_high_vdd": high / vdd,
        "tail_tau_ns": tau * 1e9,
        "held_step_mv": (stepped[key] - held[key]) * 1e3,
    }


# VOLTAGE-TO-TIME
def ramp_run(path, vdd):
    """Input, GAIN word, node at the gate opening, crossing time after it, slope and level of one run."""
    time, signals = read(path, ("vin", "word", "time_window", "ramp", "level", "tap"), label)
    vin = constant(signals["vin"], label("vin"), path)
    word = constant(signals["word"], "word", path)
    if abs(word - round(word)) > 1e-3 or round(word) not in WORDS:
        raise ValueError(f"GAIN word {word:g} in {path} is not a whole number from 0 to 15")
    level = constant(signals["level"], "level", path)
    tap = constant(signals["tap"], "tap", path) * 1e-9
    if not tap > 0:
        raise ValueError(f"the tap delay in {path} is {tap:g} s; it must be positive")
    opening = only_opening(time, signals["time_window"], vdd, path)
    ramp = signals["ramp"]
    cross = crossing(time, ramp, level, opening, path)
    return {"vin": vin, "word": int(round(word)), "sampled": float(np.interp(opening, time, ramp)),
            "delay": cross - opening, "slope": slope(time, ramp, level, opening, cross), "level": level, "tap": tap}


def currents(path):
    """Ramp current of every GAIN word from a DC sweep of the word, in A, indexed by word."""
    _, signals = read(path, ("word", "current"), label, scale="v-sweep")
    words = np.round(signals["word"]).astype(int)
    if np.any(np.abs(signals["word"] - words) > 1e-3) or sorted(words.tolist()) != list(WORDS):
        raise ValueError(f"{path} must hold every GAIN word from 0 to 15 once, not {signals['word'].tolist()}")
    found = np.empty(len(WORDS))
    found[words] = signals["current"]
    if np.any(found <= 0):
        raise ValueError(f"{path} has a ramp current at or below zero, at GAIN {int(np.argmin(found))}")
    return found


def nearest_word(current, slope_at, word_at, tap, target=0.32):
    """GAIN word whose full scale, the slope scaled by current times 16 taps, is nearest the target in V."""
    scales = slope_at * current / current[word_at] * SCALE_TAPS * tap
    return int(np.argmin(np.abs(scales - target))), scales


def vtc(paths, slope_paths, gain_path, vdd):
    check_supply(vdd)
    if not paths:
        raise ValueError("no input runs")
    runs = [ramp_run(path, vdd) for path in paths]
    words = {run["word"] for run in runs}
    if len(words) != 1:
        raise ValueError(f"the input runs were taken at GAIN words {sorted(words)}, not at one")
    word = words.pop()

    # slope runs at the mid input
    slopes = {}
    for path in slope_paths:
        run = ramp_run(path, vdd)
        if run["word"] in slopes:
            raise ValueError(f"two slope runs at GAIN {run['word']}")
        slopes[run["word"]] = run
    missing = [gain for gain in SLOPE_GAINS if gain not in slopes]
    if missing:
        raise ValueError(f"no slope run at GAIN {', '.join(map(str, missing))}")

    # the word must be the one nearest the full scale
    current = currents(gain_path)
    tap = runs[0]["tap"]
    chosen, scales = nearest_word(current, slopes[SCALE_GAIN]["slope"], SCALE_GAIN, tap)
    if chosen != word:
        raise ValueError(f"the input runs were taken at GAIN {word}, but GAIN {chosen} is nearest the full scale")

    levels = [run["level"] for run in runs]
    if max(levels) - min(levels) > CONSTANT:
        raise ValueError(f"the input runs were taken at levels from {min(levels):.6f} V to {max(levels):.6f} V, "
                         f"not at one")

    inputs, delays, deviations = endpoint_deviation([run["vin"] for run in runs], [run["delay"] for run in runs])
    per_volt = (delays[-1] - delays[0]) / (inputs[-1] - inputs[0])
    if per_volt >= 0:
        raise ValueError("the crossing does not come earlier for a higher input")
    figures = {
        "gain_word": word,
        "full_scale_mv": float(scales[word]) * 1e3,
        "input_full_scale_mv": SCALE_TAPS * tap / abs(per_volt) * 1e3,
        "bow_mv": abs(largest(deviations) / per_volt) * 1e3,
        "delay_low_ns": float(delays[0]) * 1e9,
        "delay_high_ns": float(delays[-1]) * 1e9,
    }
    for gain in SLOPE_GAINS:
        figures[f"slope_gain{gain}_mv_ns"] = slopes[gain]["slope"] * 1e-6
        figures[f"vsr_gain{gain}_v"] = slopes[gain]["sampled"]

    # every input, lowest first
    for index, run in enumerate(sorted(runs, key=lambda run: run["vin"])):
        figures[f"vin_{index}_v"] = run["vin"]
        figures[f"vsr_{index}_v"] = run["sampled"]
        figures[f"delay_{index}_ns"] = run["delay"] * 1e9
        figures[f"slope_{index}_mv_ns"] = run["slope"] * 1e-6
    figures["level_v"] = float(np.mean(levels))
    return figures


# MEMORY
def memory(path, vdd):
    """Shift of the crossing time, input-referred, between a conversion after a far input and one after the same,
    at the lowest and highest input, with those inputs and the far inputs that preceded them."""
    check_supply(vdd)
    time, signals = read(path, ("vin", "time_window", "ramp", "level"), label)
    level = constant(signals["level"], "level", path)
    ramp = signals["ramp"]
    opened = openings(time, signals["time_window"], vdd, path)
    if opened.size < 3:
        raise ValueError(f"{path} has {opened.size} conversions; at least three are needed")
    conversions = []
    for index, opening in enumerate(opened):
        stop = opened[index + 1] if index + 1 < opened.size else math.inf
        cross = crossing(time, ramp, level, opening, path, stop)
        conversions.append((float(np.interp(opening, time, signals["vin"])), cross - opening,
                            slope(time, ramp, level, opening, cross)))

    after_same, after_far = {}, {}
    for previous, (vin, delay, rate) in zip(conversions, conversions[1:]):
        step = abs(vin - previous[0])
        if step < SAME_INPUT:
            after_same.setdefault(round(vin, 4), (delay, rate))
        elif step >= FAR_INPUT:
            after_far.setdefault(round(vin, 4), (delay, rate, previous[0]))
    inputs = sorted(set(after_same) | set(after_far))
    unpaired = [vin for vin in inputs if vin not in after_same or vin not in after_far]
    if len(inputs) < 2 or unpaired:
        raise ValueError(f"{path} must convert two inputs each after the same input and after a far one; "
                         f"unpaired: {', '.join(f'{vin:g} V' for vin in unpaired) or 'none'}")
    shifts = [(after_far[vin][0] - after_same[vin][0]) * after_same[vin][1] for vin in inputs]
    low, high = inputs[0], inputs[-1]
    return {"shift_low_mv": shifts[0] * 1e3, "shift_high_mv": shifts[-1] * 1e3,
            "shift_mv": abs(largest(np.array(shifts))) * 1e3,
            "input_low_v": low, "input_high_v": high, "far_low_v": after_far[low][2], "far_high_v": after_far[high][2]}


# TOP OF THE RANGE
def top_held(path):
    """Settled node of each input, lowest first, and Vref, from a DC sweep of VIN with the gate closed and the
    boost off; read() refuses a sweep that does not rise."""
    _, signals = read(path, ("vin", "settled", "vref"), label, scale="v-sweep")
    vref = constant(signals["vref"], label("vref"), path)
    return list(zip(signals["vin"].tolist(), signals["settled"].tolist())), vref


def top(held_path, ramp_path, vdd):
    """The highest input's node against Vref at the top OFFSET word: settled, at the gate opening, and the time
    from the opening to the crossing.

    The switches kick the node up as the gate opens, so a ramp still below Vref SLOPE_SPAN after the opening is
    timed to its crossing, and any other is timed to where the line through the ramp at SLOPE_SPAN and twice that
    after the opening meets Vref, which is negative for a ramp that starts above it."""
    check_supply(vdd)
    held, held_vref = top_held(held_path)
    time, signals = read(ramp_path, ("vin", "time_window", "ramp", "vref"), label)
    vin = constant(signals["vin"], label("vin"), ramp_path)
    if abs(vin - held[-1][0]) > SAME_INPUT:
        raise ValueError(f"the run of {ramp_path} samples {vin:g} V, not the highest input of {held_path} "
                         f"({held[-1][0]:g} V)")
    opening = only_opening(time, signals["time_window"], vdd, ramp_path)
    if opening + 2 * SLOPE_SPAN > time[-1]:
        raise ValueError(f"{ramp_path} ends {(time[-1] - opening) * 1e9:.3f} ns after the gate opens, too soon to "
                         "read the ramp")
    ramp, vref = signals["ramp"], signals["vref"]
    above = ramp - vref
    early, late = (float(np.interp(opening + span, time, above)) for span in (SLOPE_SPAN, 2 * SLOPE_SPAN))
    if early < 0:
        found = crossings(time, above, 0.0, rising=True)
        found = found[found > opening + SLOPE_SPAN]
        if not found.size:
            raise ValueError(f"RAMP never crosses VREF after the gate opens at {opening * 1e9:.3f} ns in {ramp_path}")
        ramp_time = float(found[0]) - opening
    else:
        if not late > early:
            raise ValueError(f"RAMP does not rise after the gate opens in {ramp_path}")
        ramp_time = SLOPE_SPAN - early * SLOPE_SPAN / (late - early)
    level = float(np.interp(opening, time, vref))
    node = float(np.interp(opening, time, ramp))
    (_, settled_low), (_, settled_high) = held[0], held[-1]
    return {
        "vref_top_v": held_vref,
        "vref_top_vdd": held_vref / vdd,
        "settled_low_v": settled_low,
        "settled_high_v": settled_high,
        "settled_margin_mv": (held_vref - settled_high) * 1e3,
        "open_high_v": node,
        "open_margin_mv": (level - node) * 1e3,
        "residue_high_mv": (node - settled_high) * 1e3,
        "top_ramp_ns": ramp_time * 1e9,
    }


# GAIN RANGE
def gain_range(path):
    current = currents(path)
    steps = np.diff(current) / current[:-1]
    figures = {f"current_gain{word}_ua": float(current[word]) * 1e6 for word in WORDS}
    figures["step_max_pct"] = float(np.max(steps)) * 100
    figures["step_min_pct"] = float(np.min(steps)) * 100
    figures["range_ratio"] = float(current[-1] / current[0])
    return figures


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="python3 -m gibladder.benches.sample_ramp",
                    description="Settling, voltage-to-time linearity, memory, top of the range and gain range of "
                                "sample_ramp from ngspice wrdata files.")
    benches = parser.add_subparsers(dest="bench", required=True, parser_class=Parser)
    settling_bench = benches.add_parser("settling", help="residue at the gate opening across the input range")
    settling_bench.add_argument("--folder", help="folder of the settling files, by default $SIGNOFF_DIR")
    vtc_bench = benches.add_parser("vtc", help="crossing-time bow, slopes and full scale")
    vtc_bench.add_argument("--folder", help="folder of the vtc files, by default $SIGNOFF_DIR")
    memory_bench = benches.add_parser("memory", help="crossing shift after a far input")
    memory_bench.add_argument("file", nargs="?", help=f"waveform file, by default $SIGNOFF_DIR/{MEMORY_FILE}")
    top_bench = benches.add_parser("top", help="the highest input's node and ramp time against the top Vref word")
    top_bench.add_argument("--folder", help="folder of the top files, by default $SIGNOFF_DIR")
    gain_bench = benches.add_parser("gain", help="ramp current of every GAIN word")
    gain_bench.add_argument("file", nargs="?", help=f"DC sweep file, by default $SIGNOFF_DIR/{GAIN_FILE}")
    for bench in (settling_bench, vtc_bench, memory_bench, top_bench):
        bench.add_argument("--vdd", help="supply in volts, by default $SIGNOFF_VDD")

    def measured():
        arguments = parser.parse_args(argv)
        if arguments.bench == "settling":
            folder = Path(arguments.folder) if arguments.folder else run_folder()
            return settling(sorted(folder.glob(SETTLING_FILES)), folder / HELD_FILE, folder / STEP_FILE,
                            supply(arguments.vdd))
        if arguments.bench == "vtc":
            folder = Path(arguments.folder) if arguments.folder else run_folder()
            return vtc(sorted(folder.glob(VTC_FILES)), sorted(folder.glob(SLOPE_FILES)), folder / VTC_GAIN_FILE,
                       supply(arguments.vdd))
        if arguments.bench == "top":
            folder = Path(arguments.folder) if arguments.folder else run_folder()
            return top(folder / TOP_HELD_FILE, folder / TOP_RAMP_FILE, supply(arguments.vdd))
        if arguments.bench == "memory":
            return memory(arguments.file or run_folder() / MEMORY_FILE, supply(arguments.vdd))
        return gain_range(arguments.file or run_folder() / GAIN_FILE)

    return report("sample_ramp", measured, lambda name, value: f"{value}" if isinstance(value, int) else f"{value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
