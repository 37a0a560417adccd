import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import decoder

RECORDS = Path(__file__).resolve().parent / "records"
CORNERS = ("tt", "ss", "ff")
TAPS = tuple(range(15, -1, -1))         # REF[15] fires first
WORDS = range(16)
LATCHES = 16
RANGE = (0.02, 0.36)                    # V, the input range
CLIP_RANGE = (0.0, 0.66)                # V, the clipping ramp
RAMP_STEP = 1e-4                        # V between conversions of the slow ramp
BISECTIONS = 16                         # halvings of a ramp step for each transition
SHORTEST_RAMP_PS = 300.0                # the highest input's ramp before its crossing, at least
LIMIT_TAPS = 5.4                        # (t_d + 0.3 ns) / T_tap at most
FFT_POINTS = 128
FFT_CYCLES = 3
FFT_BACKOFF_DB = 0.5
NO_TRANSITION = 32.0                    # dnl_lsb and inl_lsb when code 1 or code 31 is never seen
SLOPE_RAMP_NS = 0.6                     # the VTC bench reads a slope over 0.3 ns once its ramp is this long


def fail(message):
    raise ValueError(" ".join(message.split()))


# RECORD
@dataclass(frozen=True)
class Source:
    bench: str
    corner: str
    commit: str


@dataclass(frozen=True)
class Ladder:
    starts_ps: tuple            # REF[15] to REF[0], after the CLK_REF rise
    widths_ps: tuple
    source: Source


@dataclass(frozen=True)
class Latches:
    latches: tuple              # the tested latches, in the bench's order
    delta_start_ps: tuple       # the input pulse's fall over the REF rise
    delta_end_ps: tuple         # the input pulse's rise over the REF fall
    source: Source


@dataclass(frozen=True)
class Ramp:
    word: int                   # GAIN word of the input runs
    level_v: float              # the fixed level that stands in for Vref
    vin_v: tuple
    sampled_v: tuple            # node at the gate opening
    delay_ns: tuple             # crossing of the level after the gate opening
    slope_mv_ns: tuple          # slope before the crossing
    slope_words: tuple          # GAIN words of the slope runs, at the mid input
    slope_words_mv_ns: tuple
    sampled_words_v: tuple
    source: Source


@dataclass(frozen=True)
class Gain:
    current_ua: tuple           # ramp current of GAIN 0 to 15
    source: Source


@dataclass(frozen=True)
class Memory:
    input_low_v: float
    input_high_v: float
    far_low_v: float            # the input converted before input_low_v
    far_high_v: float
    shift_low_mv: float         # later crossing after the far input, in node volts
    shift_high_mv: float
    source: Source


@dataclass(frozen=True)
class Comparator:
    levels_v: tuple             # Vref of each comparator of the bench
    lengths_ns: tuple           # ramp before the crossing, one tuple per level
    delays_ps: tuple            # crossing to the OUT fall, one tuple per level
    overdrive_mv: tuple         # input above Vref when the reset ends
    saturated_ps: tuple         # OUT fall after the reset ends, one tuple per level, None where not measured
    source: Source


@dataclass(frozen=True)
class Offset:
    ratios: tuple               # Vref / VDD of OFFSET 0 to 15
    source: Source


@dataclass(frozen=True)
class Timing:
    period_ns: float
    window_ns: float            # sampling window
    pulse_path_taps: float      # comparator edge to the input pulse at the latches
    enable_fraction: float      # EN's place in code 31's window
    input_width_taps: float     # W_in - 2 delta
    source: Source


@dataclass(frozen=True)
class Record:
    corner: str
    vdd: float
    sample: int | None
    ladder: Ladder
    latches: Latches
    ramp: Ramp
    gain: Gain
    memory: Memory
    comparator: Comparator
    offset: Offset
    timing: Timing
    checks: dict                # transistor words of the latch bank's benches, by bench


SECTIONS = {"ladder": Ladder, "latches": Latches, "ramp": Ramp, "gain": Gain, "memory": Memory,
            "comparator": Comparator, "offset": Offset, "timing": Timing}


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{name} must be a finite number, not {value!r}")
    return float(value)


def numbers(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        fail(f"{name} must be a list of numbers, not {values!r}")
    if length is not None and len(values) != length:
        fail(f"{name} holds {len(values)} numbers, not {length}")
    return tuple(finite(value, f"{name}[{index}]") for index, value in enumerate(values))


def source(table, section):
    found = []
    for key in ("bench", "corner", "commit"):
        value = table.get(key)
        if not isinstance(value, str) or not value.strip():
            fail(f"section [{section}] names no {key}")
        found.append(value)
    return Source(*found)


def section(table, name, kind):
    """One section of a record, with every field of the kind present, numbers checked and lists made tuples."""
    part = table.get(name)
    if not isinstance(part, dict):
        fail(f"the record has no [{name}] section")
    fields = [field for field in kind.__dataclass_fields__ if field != "source"]
    missing = [field for field in fields if field not in part]
    if missing:
        fail(f"section [{name}] has no {', '.join(missing)}")
    unknown = sorted(set(part) - set(fields) - {"bench", "corner", "commit"})
    if unknown:
        fail(f"section [{name}] has unknown keys {', '.join(unknown)}")
    values = {}
    for field in fields:
        value = part[field]
        label = f"[{name}] {field}"
        if field == "word":
            if isinstance(value, bool) or not isinstance(value, int) or value not in WORDS:
                fail(f"{label} must be a GAIN word from 0 to 15, not {value!r}")
            values[field] = value
        elif field in ("latches", "slope_words"):
            if not isinstance(value, list) or not all(isinstance(item, int) and not isinstance(item, bool)
                                                      for item in value):
                fail(f"{label} must be a list of whole numbers, not {value!r}")
            values[field] = tuple(value)
        elif field in ("lengths_ns", "delays_ps"):
            if not isinstance(value, list):
                fail(f"{label} must be a list of lists, one for each level")
            values[field] = tuple(numbers(item, f"{label}[{index}]") for index, item in enumerate(value))
        elif field == "saturated_ps":
            if not isinstance(value, list):
                fail(f"{label} must be a list of lists, one for each level")
            rows = []
            for index, row in enumerate(value):
                if not isinstance(row, list):
                    fail(f"{label}[{index}] must be a list")
                rows.append(tuple(None if item == "none" else finite(item, f"{label}[{index}]") for item in row))
            values[field] = tuple(rows)
        elif isinstance(value, list):
            values[field] = numbers(value, label)
        else:
            values[field] = finite(value, label)
    return kind(**values, source=source(part, name))


def increasing(values, name):
    steps = np.diff(values)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        fail(f"{name} does not rise from entry {index} ({values[index]:g}) to entry {index + 1} "
             f"({values[index + 1]:g})")


def check(record):
    """Checks of a record's content beyond its form; returns the record."""
    ladder = record.ladder
    if len(ladder.starts_ps) != LATCHES or len(ladder.widths_ps) != LATCHES:
        fail(f"[ladder] must hold {LATCHES} starts and {LATCHES} widths")
    if ladder.starts_ps[-1] <= ladder.starts_ps[0]:
        fail(f"[ladder] REF[0] starts at {ladder.starts_ps[-1]:g} ps, not after REF[15] at "
             f"{ladder.starts_ps[0]:g} ps: the ladder's order is reversed")
    increasing(ladder.starts_ps, "[ladder] starts_ps, REF[15] first,")
    if min(ladder.widths_ps) <= 0:
        fail("[ladder] a reference pulse width is not positive")

    latches = record.latches
    if sorted(latches.latches) != sorted(set(latches.latches)) or not set(latches.latches) <= set(range(LATCHES)):
        fail(f"[latches] latches must be distinct latch numbers from 0 to 15, not {list(latches.latches)}")
    if not {0, 15} <= set(latches.latches):
        fail("[latches] must hold latch 0 and latch 15")
    for name in ("delta_start_ps", "delta_end_ps"):
        values = getattr(latches, name)
        if len(values) != len(latches.latches) or min(values) <= 0:
            fail(f"[latches] {name} must hold one positive overlap for each tested latch")

    ramp = record.ramp
    points = len(ramp.vin_v)
    if points < 3 or any(len(getattr(ramp, name)) != points for name in ("sampled_v", "delay_ns", "slope_mv_ns")):
        fail("[ramp] needs at least three inputs, each with a node, a delay and a slope")
    increasing(ramp.vin_v, "[ramp] vin_v")
    if min(ramp.slope_mv_ns) <= 0 or min(ramp.slope_words_mv_ns) <= 0:
        fail("[ramp] a slope is not positive")
    if len(ramp.slope_words) != len(ramp.slope_words_mv_ns) or len(ramp.slope_words) != len(ramp.sampled_words_v):
        fail("[ramp] slope_words, slope_words_mv_ns and sampled_words_v must be of one length")
    if len(ramp.slope_words) < 2 or not set(ramp.slope_words) <= set(WORDS):
        fail("[ramp] needs slope runs at two GAIN words or more from 0 to 15")
    increasing(ramp.slope_words, "[ramp] slope_words")

    gain = record.gain
    if len(gain.current_ua) != len(WORDS):
        fail(f"[gain] must hold the current of every GAIN word from 0 to 15, not {len(gain.current_ua)}")
    increasing(gain.current_ua, "[gain] current_ua")
    if gain.current_ua[0] <= 0:
        fail("[gain] the current of GAIN 0 is not positive")

    memory = record.memory
    if memory.input_high_v <= memory.input_low_v:
        fail("[memory] input_high_v must lie above input_low_v")
    if memory.far_low_v == memory.input_low_v or memory.far_high_v == memory.input_high_v:
        fail("[memory] a far input equals the input it precedes")

    comparator = record.comparator
    levels = len(comparator.levels_v)
    if levels < 1 or any(len(getattr(comparator, name)) != levels
                         for name in ("lengths_ns", "delays_ps", "saturated_ps")):
        fail("[comparator] needs lengths, delays and saturated delays for each level")
    for index in range(levels):
        if len(comparator.lengths_ns[index]) != len(comparator.delays_ps[index]) or not comparator.lengths_ns[index]:
            fail(f"[comparator] level {index} needs one delay for each ramp length")
        if min(comparator.lengths_ns[index]) < 0 or min(comparator.delays_ps[index]) <= 0:
            fail(f"[comparator] level {index} has a negative length or a delay that is not positive")
        if len(comparator.saturated_ps[index]) != len(comparator.overdrive_mv):
            fail(f"[comparator] level {index} needs one saturated delay, or none, for each overdrive")
    increasing(comparator.overdrive_mv, "[comparator] overdrive_mv")
    if comparator.overdrive_mv[0] <= 0:
        fail("[comparator] overdrives must be positive")
    for position in range(len(comparator.overdrive_mv)):
        if all(row[position] is None for row in comparator.saturated_ps):
            fail(f"[comparator] no level has a saturated delay at {comparator.overdrive_mv[position]:g} mV")
    if len(set(comparator.levels_v)) != levels:
        fail("[comparator] two levels are equal")

    offset = record.offset
    if len(offset.ratios) != len(WORDS):
        fail(f"[offset] must hold the Vref ratio of every OFFSET word from 0 to 15, not {len(offset.ratios)}")
    increasing(offset.ratios, "[offset] ratios")
    if not (0 < offset.ratios[0] and offset.ratios[-1] < 1):
        fail("[offset] ratios must lie between 0 and 1")

    timing = record.timing
    if not 0 < timing.window_ns < timing.period_ns:
        fail("[timing] the sampling window must be positive and shorter than the period")
    if not 0 <= timing.enable_fraction <= 1:
        fail("[timing] enable_fraction must lie from 0 to 1")
    if timing.input_width_taps <= 0 or timing.pulse_path_taps < 0:
        fail("[timing] input_width_taps must be positive and pulse_path_taps not negative")
    return record


def parse(text, name="record"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        fail(f"{name} is not TOML: {error}")
    corner = table.get("corner")
    if corner not in CORNERS:
        fail(f"{name} names corner {corner!r}, not one of {', '.join(CORNERS)}")
    sample = table.get("sample")
    if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int) or sample < 1):
        fail(f"{name} names sample {sample!r}, not a whole number from 1")
    checks = table.get("checks", {})
    if not isinstance(checks, dict):
        fail(f"[checks] of {name} must be a table")
    found = {}
    for bench, entry in checks.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("words"), list) \
                or not all(isinstance(word, int) for word in entry["words"]):
            fail(f"[checks.{bench}] of {name} must hold a list of whole-number words")
        found[bench] = {"words": tuple(entry["words"]), "source": source(entry, f"checks.{bench}")}
    record = Record(corner=corner, vdd=finite(table.get("vdd"), "vdd"), sample=sample,
                    **{key: section(table, key, kind) for key, kind in SECTIONS.items()}, checks=found)
    if record.vdd <= 0:
        fail(f"{name} has vdd {record.vdd:g}, which is not positive")
    return check(record)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read the record {path}: {getattr(error, 'strerror', None) or error}")
    return parse(text, str(path))


def load_corner(corner, folder=RECORDS):
    if corner not in CORNERS:
        fail(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return load(Path(folder) / f"{corner}.toml")


# DERIVED TIMING
def word(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value not in WORDS:
        fail(f"{name} word {value!r} is outside 0 to 15; a trim word is never clipped")
    return int(value)


def tap_ps(record):
    starts = record.ladder.starts_ps
    return (starts[-1] - starts[0]) / (LATCHES - 1)


def deltas(record):
    """Minimum overlaps of latch 0 to 15 at the start and the end of a REF pulse, in ps.

    Latches 8 to 15 are interpolated between the tested ones, the untested latches 1 to 7 take the nearest tested
    latch above them, and latch 0 its own figure.
    """
    latches = record.latches
    order = np.argsort(latches.latches)
    tested = np.array(latches.latches)[order]
    found = []
    for values in (latches.delta_start_ps, latches.delta_end_ps):
        values = np.array(values)[order]
        inner = tested[tested > 0]
        row = np.interp(np.arange(LATCHES), inner, values[tested > 0])
        row[0] = values[tested == 0][0]
        found.append(row)
    return found[0], found[1]


def delta_ps(record):
    """The latch bank's minimum overlap: the largest tested."""
    return max(*record.latches.delta_start_ps, *record.latches.delta_end_ps)


def input_width_ps(record):
    return record.timing.input_width_taps * tap_ps(record) + 2 * delta_ps(record)


def comparator_curves(record):
    """Ramp lengths in ps (sorted, repeats averaged) and delays in ps at each level of the comparator bench."""
    curves = []
    for lengths, delays in zip(record.comparator.lengths_ns, record.comparator.delays_ps):
        lengths = np.round(np.array(lengths) * 1e3, 3)
        unique = np.unique(lengths)
        curves.append((unique, np.array([np.mean(np.array(delays)[lengths == length]) for length in unique])))
    return curves


def level_weights(record, vref):
    """Weights of the comparator bench's levels for each Vref: linear between the two nearest, held outside."""
    levels = np.array(record.comparator.levels_v)
    vref = np.asarray(vref, dtype=float)
    if levels.size == 1:
        return np.ones(vref.shape + (1,))
    order = np.argsort(levels)
    weights = []
    for index in range(levels.size):
        corner = (order == index).astype(float)
        weights.append(np.interp(vref, levels[order], corner))
    return np.stack(weights, axis=-1)


def crossing_delay_ps(record, length_ps, vref):
    """Comparator delay after a crossing, against the ramp's length before it, held beyond the measured
    lengths."""
    length_ps = np.asarray(length_ps, dtype=float)
    at_levels = np.stack([np.interp(length_ps, lengths, delays) for lengths, delays in comparator_curves(record)],
                         axis=-1)
    return np.sum(level_weights(record, np.broadcast_to(vref, length_ps.shape)) * at_levels, axis=-1)


def saturated_delay_ps(record, overdrive_v, vref):
    """OUT fall after the reset ends for a node already above Vref: from the shortest ramp's crossing delay at
    no overdrive, linear to the first measured overdrive, then linear in its logarithm, held beyond the last.
    A level without a figure at some overdrive takes the nearest level that has one."""
    comparator = record.comparator
    overdrive_mv = np.asarray(overdrive_v, dtype=float) * 1e3
    measured = np.array(comparator.overdrive_mv)
    levels = np.array(comparator.levels_v)
    rows = []
    for index, (row, (lengths, delays)) in enumerate(zip(comparator.saturated_ps, comparator_curves(record))):
        filled = []
        for position, value in enumerate(row):
            if value is None:
                having = [other for other in range(levels.size) if comparator.saturated_ps[other][position] is not None]
                nearest = min(having, key=lambda other: abs(levels[other] - levels[index]))
                value = comparator.saturated_ps[nearest][position]
            filled.append(value)
        filled = np.array(filled)
        start = delays[0]
        low = np.interp(overdrive_mv, [0, measured[0]], [start, filled[0]])
        if measured.size > 1:
            high = np.interp(np.log(np.maximum(overdrive_mv, measured[0])), np.log(measured), filled)
        else:
            high = np.full(overdrive_mv.shape, filled[0])
        rows.append(np.where(overdrive_mv <= measured[0], low, high))
    at_levels = np.stack(rows, axis=-1)
    return np.sum(level_weights(record, np.broadcast_to(vref, overdrive_mv.shape)) * at_levels, axis=-1)


def lead_taps(records):
    """The one ladder-type lead, in taps, that gives the 30/31 transition's input a ramp of at least
    SHORTEST_RAMP_PS at every corner, with the slower of the comparator's levels."""
    needed = []
    for record in records:
        tap = tap_ps(record)
        start, _ = deltas(record)
        pulse_start = record.ladder.starts_ps[1] + start[14] - input_width_ps(record)
        slowest = max(np.interp(SHORTEST_RAMP_PS, lengths, delays) for lengths, delays in comparator_curves(record))
        edge = SHORTEST_RAMP_PS + slowest + record.timing.pulse_path_taps * tap
        needed.append((edge - pulse_start) / tap)
    return max(needed)


def enable_ps(record):
    """EN at the latches after the CLK_REF rise: inside code 31's window of input pulse starts."""
    start, _ = deltas(record)
    width = input_width_ps(record)
    opens = record.ladder.starts_ps[0] + start[15] - width
    closes = record.ladder.starts_ps[1] + start[14] - width
    return opens + record.timing.enable_fraction * (closes - opens)


# RAMP
def ramp_at(record, gain):
    """Inputs, effective starts and nodes at the gate opening in V, and slopes in V/ps, at one GAIN word.

    The effective start is where a straight ramp at the crossing's slope would have begun, so the measured
    crossing of the level is kept whatever the node did right after the gate opened. Slope and node move
    with GAIN as the slope runs at the mid input do, interpolated in ramp current.
    """
    ramp = record.ramp
    current = np.array(record.gain.current_ua)
    runs = current[list(ramp.slope_words)]
    slope_at = lambda value: np.interp(current[value], runs, ramp.slope_words_mv_ns)
    node_at = lambda value: np.interp(current[value], runs, ramp.sampled_words_v)
    ratio = slope_at(gain) / slope_at(ramp.word)
    moved = node_at(gain) - node_at(ramp.word)
    slopes = measured_slopes(record) * 1e-6
    starts = ramp.level_v - slopes * np.array(ramp.delay_ns) * 1e3 + moved
    return np.array(ramp.vin_v), starts, np.array(ramp.sampled_v) + moved, slopes * ratio


def measured_slopes(record):
    """Slopes of the VTC runs in mV/ns; a run that crosses too soon after the gate opening to give a slope takes
    that of the nearest run that does."""
    ramp = record.ramp
    slopes = np.array(ramp.slope_mv_ns)
    full = np.array(ramp.delay_ns) >= SLOPE_RAMP_NS
    if not full.any():
        fail(f"no VTC run ramps for {SLOPE_RAMP_NS} ns before its crossing, so none gives a slope")
    inputs = np.array(ramp.vin_v)
    for index in np.flatnonzero(~full):
        nearest = np.flatnonzero(full)[np.argmin(np.abs(inputs[full] - inputs[index]))]
        slopes[index] = slopes[nearest]
    return slopes


def extend(x, points, values):
    """Piecewise-linear through the points, continued along the end segments."""
    x = np.asarray(x, dtype=float)
    found = np.interp(x, points, values)
    below, above = x < points[0], x > points[-1]
    found[below] = values[0] + (x[below] - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    found[above] = values[-1] + (x[above] - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return found


def memory_shift_v(record, vin, previous):
    """Later crossing, in node volts, after the previous input: the far-input shift at each end, scaled by the
    previous input's signed distance, with the coefficient linear between the ends."""
    memory = record.memory
    coefficients = [memory.shift_low_mv / (memory.far_low_v - memory.input_low_v),
                    memory.shift_high_mv / (memory.far_high_v - memory.input_high_v)]
    coefficient = np.interp(vin, [memory.input_low_v, memory.input_high_v], coefficients)
    return coefficient * (np.asarray(previous) - np.asarray(vin)) * 1e-3


# CONVERSION
def pulse_starts(record, gain, offset, vin, previous, lead_ps):
    """Input pulse start after the CLK_REF rise in ps, NaN where no pulse comes before the next sampling window."""
    gain, offset = word(gain, "GAIN"), word(offset, "OFFSET")
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    previous = np.broadcast_to(np.asarray(previous, dtype=float), vin.shape)
    inputs, starts, nodes, slopes = ramp_at(record, gain)
    vref = record.offset.ratios[offset] * record.vdd

    start = extend(vin, inputs, starts) - memory_shift_v(record, vin, previous)
    node = extend(vin, inputs, nodes)
    slope = np.interp(vin, inputs, slopes)
    length = np.maximum((vref - start) / slope, 0)
    edge = np.where(node >= vref, saturated_delay_ps(record, np.maximum(node - vref, 0), vref),
                    length + crossing_delay_ps(record, length, vref))

    timing = record.timing
    tap = tap_ps(record)
    pulse = np.maximum(edge + timing.pulse_path_taps * tap, lead_ps + enable_ps(record))
    ramp_end = (timing.period_ns - timing.window_ns) * 1e3
    return np.where((edge < ramp_end) & (pulse < ramp_end), pulse - lead_ps, np.nan)


def fired(record, pulse_start_ps, pulse_width_ps=None):
    """Which latches discharge, shape (inputs, 16) with column k for latch k, for input pulses at the given
    starts after the CLK_REF rise; a NaN start is no pulse."""
    width = input_width_ps(record) if pulse_width_ps is None else pulse_width_ps
    begin = np.asarray(pulse_start_ps, dtype=float)[:, None]
    end = begin + width
    starts = np.array(record.ladder.starts_ps)[::-1][None, :]      # column k is REF[k]
    stops = starts + np.array(record.ladder.widths_ps)[::-1][None, :]
    at_start, at_end = deltas(record)
    overlap = np.minimum(end, stops) - np.maximum(begin, starts)
    inside_start = begin > starts                       # the overlap begins at the input's rise
    inside_end = end < stops                            # the overlap ends at the input's fall
    needed = np.where(inside_start & ~inside_end, at_end[None, :],
                      np.where(~inside_start & inside_end, at_start[None, :],
                               np.maximum(at_start, at_end)[None, :]))
    return np.nan_to_num(overlap, nan=-1.0) >= needed


def words_of(discharged):
    bits = np.where(discharged, 0, 1).astype(np.int64)
    return np.sum(bits << np.arange(LATCHES, dtype=np.int64)[None, :], axis=1)


def convert(record, gain, offset, vin, previous, lead_ps):
    """Latch words, codes and flags for inputs that follow the given previous inputs."""
    words = words_of(fired(record, pulse_starts(record, gain, offset, vin, previous, lead_ps)))
    codes, flags = decoder.decode_words(words)
    return words, codes.astype(int), flags


# SLOW RAMP
def ramp_conversions(record, gain, offset, vin, lead_ps, step=RAMP_STEP):
    """Codes and flags of a rising slow ramp, each conversion after the one a step lower."""
    vin = np.asarray(vin, dtype=float)
    return convert(record, gain, offset, vin, vin - step, lead_ps)[1:]


def transitions(record, gain, offset, lead_ps, step=RAMP_STEP, span=CLIP_RANGE, wanted=range(1, 32)):
    """T_1 to T_31 in V, NaN where a code of k or more is never seen, and the inputs, codes and flags of the
    slow ramp.

    Each transition is the first ramp point at which a code of k or more is seen, moved back by bisection
    between it and the point before.
    """
    vin = np.arange(span[0], span[1] + step / 2, step)
    codes, flags = ramp_conversions(record, gain, offset, vin, lead_ps, step)
    found = np.full(31, np.nan)
    for k in wanted:
        seen = np.flatnonzero(codes >= k)
        if not seen.size:
            continue
        index = seen[0]
        if index == 0:
            found[k - 1] = vin[0]
            continue
        low, high = vin[index - 1], vin[index]
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if ramp_conversions(record, gain, offset, [middle], lead_ps, step)[0][0] >= k:
                high = middle
            else:
                low = middle
        found[k - 1] = high
    return found, vin, codes, flags


def linearity(points):
    """LSB, full scale, DNL and INL in LSB from T_1 to T_31; 32 for both when code 1 or 31 is never seen."""
    points = np.asarray(points, dtype=float)
    if points.shape != (31,):
        fail(f"linearity needs T_1 to T_31, not {points.size} transitions")
    if np.isnan(points[0]) or np.isnan(points[-1]) or points[-1] <= points[0]:
        return {"lsb_mv": 0.0, "full_scale_mv": 0.0, "dnl_lsb": NO_TRANSITION, "inl_lsb": NO_TRANSITION,
                "dnl": np.full(30, np.nan), "inl": np.full(31, np.nan)}
    lsb = (points[-1] - points[0]) / 30
    # a code above k that is seen before code k leaves T_k at the higher code's transition
    dnl = np.diff(points) / lsb - 1
    inl = (points - points[0]) / lsb - np.arange(31)
    return {"lsb_mv": lsb * 1e3, "full_scale_mv": 32 * lsb * 1e3, "dnl_lsb": largest(dnl),
            "inl_lsb": largest(inl), "dnl": dnl, "inl": inl}


def largest(values):
    """Largest magnitude, NaN counting as 32."""
    values = np.nan_to_num(np.asarray(values, dtype=float), nan=NO_TRANSITION)
    return float(np.max(np.abs(values)))


def ramp_figures(record, gain, offset, lead_ps):
    points, vin, codes, flags = transitions(record, gain, offset, lead_ps)
    inside = (vin >= RANGE[0]) & (vin <= RANGE[1])
    seen = set(codes[inside & ~flags].tolist())
    below, above = vin < RANGE[0], vin > RANGE[1]
    clip = int(np.count_nonzero(below & ((codes != 0) | flags)) + np.count_nonzero(above & (codes != 31)))
    figures = linearity(points)
    figures.update(transitions_v=points, codes_reached=len(seen), missing_codes=32 - len(seen),
                   flagged_words=int(np.count_nonzero(flags & inside)), clip_errors=clip)
    return figures


# SINE RECORD
def sine_inputs(full_scale_v, points=FFT_POINTS, cycles=FFT_CYCLES, backoff_db=FFT_BACKOFF_DB, centre=None):
    centre = sum(RANGE) / 2 if centre is None else centre
    amplitude = 10 ** (-backoff_db / 20) * full_scale_v / 2
    return centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def spectrum_figures(codes, cycles=FFT_CYCLES):
    """SNDR and SFDR in dB of a coherent record with no window; SNDR excludes DC only."""
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    if points < 8 or not 0 < cycles < points / 2:
        fail(f"a record of {points} points cannot hold {cycles} cycles below half the rate")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    if points % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0:
        fail("the record holds no signal at its input frequency")
    noise = np.sum(rest)
    spur = np.max(rest)
    return {"sndr_db": float(10 * np.log10(signal / noise)) if noise > 0 else math.inf,
            "sfdr_db": float(10 * np.log10(signal / spur)) if spur > 0 else math.inf}


def sine_fit_sndr(codes, cycles=FFT_CYCLES):
    """SNDR in dB from a least-squares fit of a sine at the known frequency, with an offset."""
    codes = np.asarray(codes, dtype=float)
    phase = 2 * np.pi * cycles * np.arange(codes.size) / codes.size
    basis = np.column_stack([np.ones(codes.size), np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residue = codes - basis @ fit
    return float(10 * np.log10((fit[1] ** 2 + fit[2] ** 2) / 2 / np.mean(residue ** 2)))


def sine_figures(record, gain, offset, lead_ps, full_scale_v):
    vin = sine_inputs(full_scale_v)
    _, codes, _ = convert(record, gain, offset, vin, np.roll(vin, 1), lead_ps)
    return {**spectrum_figures(codes), "sine_codes": codes}


# FIGURES OF ONE TRIM
def figures(record, gain, offset, lead_ps):
    """Every figure of the slow ramp and the sine record at one pair of trim words."""
    found = ramp_figures(record, gain, offset, lead_ps)
    full_scale = found["full_scale_mv"] * 1e-3 if found["full_scale_mv"] > 0 else RANGE[1] - RANGE[0]
    found.update(sine_figures(record, gain, offset, lead_ps, full_scale))
    return found


def lead_ps(records, corner):
    """The lead at one corner: the common lead in taps times the corner's tap delay."""
    by_corner = {record.corner: record for record in records}
    if corner not in by_corner:
        fail(f"no record for corner {corner}")
    return lead_taps(records) * tap_ps(by_corner[corner])


# IDEALISED TERMS
def straight_vtc(record):
    """The VTC's bow made straight: starts and nodes on the line through the end inputs, one slope."""
    ramp = record.ramp
    vin = np.array(ramp.vin_v)
    line = lambda values: tuple(values[0] + (values[-1] - values[0]) * (vin - vin[0]) / (vin[-1] - vin[0]))
    slopes = measured_slopes(record)
    starts = ramp.level_v - slopes * np.array(ramp.delay_ns) * 1e3 * 1e-6
    mean_slope = float(np.mean(slopes))
    straight = np.array(line(starts))
    delays = (ramp.level_v - straight) / (mean_slope * 1e-6) / 1e3
    return replace(record, ramp=replace(ramp, delay_ns=tuple(delays), slope_mv_ns=(mean_slope,) * vin.size,
                                        sampled_v=line(np.array(ramp.sampled_v))))


def constant_delay(record):
    """The comparator's crossing delay made constant: the mean over every length and level."""
    comparator = record.comparator
    mean = float(np.mean(np.concatenate([np.array(delays) for delays in comparator.delays_ps])))
    return replace(record, comparator=replace(comparator, delays_ps=tuple((mean,) * len(delays)
                                                                          for delays in comparator.delays_ps)))


def no_memory(record):
    return replace(record, memory=replace(record.memory, shift_low_mv=0.0, shift_high_mv=0.0))


PLAN_REF_TAPS = 0.9                     # REF[15:1] as built, which the design takes
PLAN_REF0_TAPS = 0.4                    # half a tap less, so that code 1 is as wide as the inner codes
PLAN_DELTA_TAPS = 0.2                   # inside the designed 0.175 to 0.23


def plan_widths(record):
    """Reference pulse widths and delta at their plan values."""
    tap = tap_ps(record)
    widths = (PLAN_REF_TAPS * tap,) * 15 + (PLAN_REF0_TAPS * tap,)
    latches = record.latches
    delta = (PLAN_DELTA_TAPS * tap,) * len(latches.latches)
    return replace(record, ladder=replace(record.ladder, widths_ps=widths),
                   latches=replace(latches, delta_start_ps=delta, delta_end_ps=delta))


def limit_delay(record):
    """The comparator at its limit, (t_d + 0.3 ns) / T_tap = 5.4: every crossing delay at that figure and the
    saturated delays scaled with them."""
    comparator = record.comparator
    limit = LIMIT_TAPS * tap_ps(record) - SHORTEST_RAMP_PS
    mean = float(np.mean(np.concatenate([np.array(delays) for delays in comparator.delays_ps])))
    saturated = tuple(tuple(None if value is None else value * limit / mean for value in row)
                      for row in comparator.saturated_ps)
    return replace(record, comparator=replace(comparator, saturated_ps=saturated,
                                              delays_ps=tuple((limit,) * len(delays)
                                                              for delays in comparator.delays_ps)))


IDEALISED = {
    "as built": lambda record: record,
    "VTC bow straight": straight_vtc,
    "comparator delay constant": constant_delay,
    "memory shift zero": no_memory,
    "pulse widths and delta at plan": plan_widths,
    "comparator delay at its limit": limit_delay,
}


# TIMING FIGURES
def timing_figures(record, lead):
    """The highest input's ramp before its crossing (x_31) and the time left, after the lowest input's edge,
    before the next sampling window, both in ns."""
    tap = tap_ps(record)
    start, end = deltas(record)
    width = input_width_ps(record)
    path = record.timing.pulse_path_taps * tap
    top_edge = lead + record.ladder.starts_ps[1] + start[14] - width - path
    bottom_edge = lead + record.ladder.starts_ps[-1] + record.ladder.widths_ps[-1] - end[0] - path

    # the crossing delay depends on the ramp's length, so the length is found by bisection
    slowest = lambda length: max(np.interp(length, lengths, delays) for lengths, delays in comparator_curves(record))
    low, high = 0.0, top_edge
    if high <= slowest(0.0):
        x31 = 0.0
    else:
        for _ in range(50):
            middle = (low + high) / 2
            if middle + slowest(middle) < top_edge:
                low = middle
            else:
                high = middle
        x31 = low
    ramp_end = (record.timing.period_ns - record.timing.window_ns) * 1e3
    return {"lead_ps": lead, "tap_ps": tap, "input_width_ps": width, "enable_ps": enable_ps(record),
            "x31_ns": x31 * 1e-3, "period_margin_ns": (ramp_end - bottom_edge) * 1e-3}
