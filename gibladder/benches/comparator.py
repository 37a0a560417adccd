import math
import sys

import numpy as np

from .waveforms import (RESTORED, Parser, at, constant, crossings, first_after, measured_supply, output_fall, read,
                        report, resets, run_folder, until)

DELAY_FILE = "comparator_delay.txt"
KICKBACK_FILE = "comparator_kickback.txt"
SIDES = ("hi", "lo")
DELAY_SIGNALS = ("supply", "reset_b", *(f"{kind}_{side}" for side in SIDES
                                        for kind in ("ramp", "out", "x", "level", "i")))
KICKBACK_SIGNALS = ("supply", "reset_b", "ramp_a", "out_a", "level_a", "ramp_b", "vref_b", "out_b", "level_b")
DELAY_RESETS = 10               # eight crossings, a saturated conversion and a far one
SATURATED = 9                   # the conversion whose ramps start 30 mV above the level
FAR = 10                        # the conversion whose lo ramp starts 0.3 V above the level
FAR_SIDE = "lo"
FAR_ABOVE = 0.25                # V, the least the far ramp must stand above its level at the reset rise
KICKBACK_RESETS = 2
POWER_PERIOD = 5                # from the fifth reset fall to the sixth
SLOPE_STEP = 0.1e-9             # s either side of the crossing over which the slope is read
FIT_START = 0.2e-9              # s after the reset rise
FIT_END = 0.3e-9                # s before the crossing of ramp_b
FIT_SPAN = 0.3e-9               # s, the shortest fit allowed
EARLY = 0.3e-9                  # s, how far ahead of the undisturbed crossing OUT_B may fall
SETTLE = 0.5e-9                 # s after the OUT_B fall over which the ramp kick is read
NAMES = {"supply": "the supply", "reset_b": "RST_B"}


def label(signal):
    return NAMES.get(signal, signal.upper())


def stretch(time, values, start, stop):
    """Samples from start to stop with the values at both ends interpolated."""
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    return moments, np.interp(moments, time, values)


# ONE CONVERSION
def crossing(time, ramp, level, rise, stop, name, conversion):
    """First rise of the ramp through the level after the reset rise and before stop."""
    start = at(time, ramp, rise)
    if start >= level:
        raise ValueError(f"{label(name)} is already at {start:.4f} V, above the level of {level:.4f} V, when RST_B "
                         f"rises at {rise * 1e9:.3f} ns (conversion {conversion})")
    found = first_after(crossings(time, ramp, level, rising=True), rise, stop)
    if found is None:
        raise ValueError(f"{label(name)} never crosses {level:.4f} V after RST_B rises at {rise * 1e9:.3f} ns"
                         f"{until(stop)} (conversion {conversion})")
    return float(found)


def decision(time, ramp, level, out, vdd, rise, stop, conversion):
    """The ramp's crossing and OUT's fall after the reset rise, each a (values, name) pair; OUT must fall after
    the crossing."""
    cross = crossing(time, ramp[0], level, rise, stop, ramp[1], conversion)
    edge = output_fall(time, out[0], vdd, rise, stop, label(out[1]), conversion)
    if edge <= cross:
        raise ValueError(f"{label(out[1])} falls {(cross - edge) * 1e12:.3f} ps before {label(ramp[1])} crosses "
                         f"the level in conversion {conversion}")
    return cross, edge


def restored(time, values, threshold, fall, rise, name, conversion):
    """First time after the reset fall at which the node is at or above the threshold."""
    if at(time, values, fall) >= threshold:
        return fall
    found = first_after(crossings(time, values, threshold, rising=True), fall, rise)
    if found is None:
        raise ValueError(f"{label(name)} does not reach {RESTORED:.0%} of the supply during the reset of "
                         f"conversion {conversion} ({fall * 1e9:.3f} to {rise * 1e9:.3f} ns)")
    return float(found)


def mean(time, values, start, stop):
    moments, samples = stretch(time, values, start, stop)
    return float(np.trapezoid(samples, moments)) / (stop - start)


# DELAY BENCH
def comparator(time, signals, side, vdd, falls, rises, path):
    """Crossing times after the reset rise, delays and slopes of the eight crossing conversions, the saturated
    delay, the far delay (None but on the lo side), the restore times of conversions 2 to 9 and the power over
    the fifth period of one comparator, in seconds, V/s and W."""
    ramp_name, out_name, x_name, current_name = (f"{kind}_{side}" for kind in ("ramp", "out", "x", "i"))
    ramp, out, node, current = (signals[name] for name in (ramp_name, out_name, x_name, current_name))
    level = constant(signals[f"level_{side}"], f"level_{side}", path)
    stops = [*falls[1:], math.inf]

    lengths, delays, slopes, restores = [], [], [], []
    saturated = far = None
    for conversion, (fall, rise, stop) in enumerate(zip(falls, rises, stops), 1):
        # RESTORE
        # The far input holds X below 90% of the supply through the tenth reset, on both sides, so that reset
        # is left out of the restore times.
        if 1 < conversion < FAR:
            moments = [restored(time, values, RESTORED * vdd, fall, rise, name, conversion)
                       for values, name in ((out, out_name), (node, x_name))]
            restores.append(max(moments) - fall)

        # SATURATED
        if conversion == SATURATED:
            start = at(time, ramp, rise)
            if start <= level:
                raise ValueError(f"{label(ramp_name)} is at {start:.4f} V when RST_B rises at {rise * 1e9:.3f} ns "
                                 f"in the saturated conversion ({conversion}), not above the level of "
                                 f"{level:.4f} V")
            saturated = output_fall(time, out, vdd, rise, stop, label(out_name), conversion) - rise
            continue

        # FAR ABOVE THE LEVEL
        if conversion == FAR:
            if side == FAR_SIDE:
                start = at(time, ramp, rise)
                if start < level + FAR_ABOVE:
                    raise ValueError(f"{label(ramp_name)} is at {start:.4f} V when RST_B rises at "
                                     f"{rise * 1e9:.3f} ns in conversion {conversion}, less than "
                                     f"{FAR_ABOVE * 1e3:.0f} mV above the level of {level:.4f} V")
                far = output_fall(time, out, vdd, rise, stop, label(out_name), conversion) - rise
            continue

        # DELAY AND SLOPE
        cross, edge = decision(time, (ramp, ramp_name), level, (out, out_name), vdd, rise, stop, conversion)
        lengths.append(cross - rise)
        delays.append(edge - cross)
        if cross + SLOPE_STEP > time[-1]:
            raise ValueError(f"the data end less than {SLOPE_STEP * 1e9:g} ns after {label(ramp_name)} crosses "
                             f"the level in conversion {conversion}")
        rate = (at(time, ramp, cross + SLOPE_STEP) - at(time, ramp, cross - SLOPE_STEP)) / (2 * SLOPE_STEP)
        if rate <= 0:
            raise ValueError(f"{label(ramp_name)} does not rise through the level in conversion {conversion} "
                             f"(slope {rate * 1e-6:.3f} mV/ns)")
        slopes.append(rate)

    # POWER
    start, stop = falls[POWER_PERIOD - 1], falls[POWER_PERIOD]
    drawn = mean(time, current, start, stop)
    if drawn <= 0:
        raise ValueError(f"{label(current_name)} averages {drawn * 1e6:.3f} uA over period {POWER_PERIOD}; the "
                         f"supply current must be positive")
    return {"lengths": np.array(lengths), "delays": np.array(delays), "slopes": np.array(slopes),
            "saturated": saturated, "far": far, "restores": np.array(restores), "power": drawn * vdd}


def delay(path):
    time, signals = read(path, DELAY_SIGNALS, label)
    vdd = measured_supply(signals, path)
    falls, rises = resets(time, signals["reset_b"], vdd, DELAY_RESETS, path)
    found = {side: comparator(time, signals, side, vdd, falls, rises, path) for side in SIDES}
    windows = rises - falls

    figures = {f"delay_{side}_ps": np.mean(found[side]["delays"]) * 1e12 for side in SIDES}
    every = np.concatenate([found[side]["delays"] for side in SIDES])
    figures.update(delay_min_ps=every.min() * 1e12, delay_max_ps=every.max() * 1e12)
    spreads = {side: np.ptp(found[side]["delays"]) for side in SIDES}
    figures.update({f"spread_{side}_ps": spreads[side] * 1e12 for side in SIDES})
    figures["delay_spread_ps"] = max(spreads.values()) * 1e12
    figures["delay_spread_mv"] = max(spreads[side] * np.mean(found[side]["slopes"]) for side in SIDES) * 1e3
    figures["slope_mv_per_ns"] = np.mean(found["hi"]["slopes"]) * 1e-6
    figures.update({f"saturated_delay_{side}_ps": found[side]["saturated"] * 1e12 for side in SIDES})
    figures["saturated_delay_ps"] = min(found[side]["saturated"] for side in SIDES) * 1e12
    figures[f"saturated_far_delay_{FAR_SIDE}_ps"] = found[FAR_SIDE]["far"] * 1e12
    figures["restore_ps"] = max(found[side]["restores"].max() for side in SIDES) * 1e12
    figures["window_ps"] = windows.min() * 1e12
    figures["reset_margin_ps"] = min((windows[1:FAR - 1] - found[side]["restores"]).min() for side in SIDES) * 1e12
    figures.update({f"power_{side}_uw": found[side]["power"] * 1e6 for side in SIDES})
    figures["power_uw"] = max(found[side]["power"] for side in SIDES) * 1e6

    # every crossing conversion
    for side in SIDES:
        for conversion, (length, lag) in enumerate(zip(found[side]["lengths"], found[side]["delays"]), 1):
            figures[f"length_{side}_{conversion}_ns"] = length * 1e9
            figures[f"delay_{side}_{conversion}_ps"] = lag * 1e12
    return {name: float(value) for name, value in figures.items()}


# KICKBACK BENCH
def kickback(path):
    time, signals = read(path, KICKBACK_SIGNALS, label)
    vdd = measured_supply(signals, path)
    level_a, level_b = (constant(signals[name], name, path) for name in ("level_a", "level_b"))
    falls, rises = resets(time, signals["reset_b"], vdd, KICKBACK_RESETS, path)
    fall, rise = falls[-1], rises[-1]
    conversion = KICKBACK_RESETS
    ramp_b, vref_b = signals["ramp_b"], signals["vref_b"]

    # IDEAL SOURCES
    cross_a, edge_a = decision(time, (signals["ramp_a"], "ramp_a"), level_a, (signals["out_a"], "out_a"), vdd,
                               rise, math.inf, conversion)
    delay_a = edge_a - cross_a

    # UNDISTURBED RAMP
    cross_b = crossing(time, ramp_b, level_b, rise, math.inf, "ramp_b", conversion)
    start, stop = rise + FIT_START, cross_b - FIT_END
    if stop - start < FIT_SPAN:
        raise ValueError(f"RAMP_B crosses the level {(cross_b - rise) * 1e9:.3f} ns after RST_B rises, which "
                         f"leaves {(stop - start) * 1e9:.3f} ns to fit its slope, less than {FIT_SPAN * 1e9:g} ns")
    moments, samples = stretch(time, ramp_b, start, stop)
    rate, offset = np.polyfit(moments - start, samples, 1)
    if rate <= 0:
        raise ValueError(f"RAMP_B does not rise before it crosses the level (slope {rate * 1e-6:.3f} mV/ns)")
    undisturbed = start + (level_b - offset) / rate

    # DELAY OF B
    edge_b = output_fall(time, signals["out_b"], vdd, rise, math.inf, label("out_b"), conversion)
    if edge_b <= undisturbed - EARLY:
        raise ValueError(f"OUT_B falls {(undisturbed - edge_b) * 1e12:.3f} ps before the undisturbed crossing of "
                         f"RAMP_B, more than {EARLY * 1e12:.0f} ps early")
    delay_b = edge_b - undisturbed

    # KICKS
    after = time >= fall
    moments, samples = stretch(time, ramp_b, undisturbed - EARLY, min(edge_b + SETTLE, time[-1]))
    kick = samples - (offset + rate * (moments - start))
    shift = delay_b - delay_a
    return {
        "vref_kick_mv": float(np.max(np.abs(vref_b[after] - level_b))) * 1e3,
        "vref_kick_at_crossing_mv": abs(at(time, vref_b, undisturbed) - level_b) * 1e3,
        "ramp_kick_mv": float(np.max(np.abs(kick))) * 1e3,
        "kick_shift_ps": shift * 1e12,
        "kick_shift_mv": shift * rate * 1e3,
        "delay_a_ps": delay_a * 1e12,
        "delay_b_ps": delay_b * 1e12,
    }


# COMMAND LINE
def main(argv=None):
    parser = Parser(prog="python3 -m gibladder.benches.comparator",
                    description="Delay, reset, power and kickback of the comparator from ngspice wrdata files.")
    benches = parser.add_subparsers(dest="bench", required=True, parser_class=Parser)
    delay_bench = benches.add_parser("delay", help="delay, saturated delay, restore and power of two comparators")
    delay_bench.add_argument("file", nargs="?", help=f"waveform file, by default $SIGNOFF_DIR/{DELAY_FILE}")
    kickback_bench = benches.add_parser("kickback", help="kick on Vref and on the ramp and the delay it costs")
    kickback_bench.add_argument("file", nargs="?", help=f"waveform file, by default $SIGNOFF_DIR/{KICKBACK_FILE}")

    def measured():
        arguments = parser.parse_args(argv)
        if arguments.bench == "delay":
            return delay(arguments.file or run_folder() / DELAY_FILE)
        return kickback(arguments.file or run_folder() / KICKBACK_FILE)

    return report("comparator", measured, lambda name, value: f"{value:.3f}")


if __name__ == "__main__":
    sys.exit(main())
