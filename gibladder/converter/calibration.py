from dataclasses import dataclass

import numpy as np

from . import model

FULL_SCALE_MIN_MV = 305.0
MARGIN_LSB = 0.25                       # T_1 and T_31 at least this far inside the input range
RESET_WORDS = (2, 15)                   # GAIN and OFFSET that calibration picks at tt
SEARCH_STEP = 2.5e-4                    # V, the slow ramp of the search; bisection refines each transition


@dataclass(frozen=True)
class Trim:
    gain: int
    offset: int
    trim_in_range: int
    t1_v: float
    t31_v: float
    full_scale_mv: float
    low_margin_lsb: float               # T_1 above the bottom of the range
    high_margin_lsb: float              # T_31 below the top of the range


def judged(gain, offset, t1, t31):
    """A pair's full scale, margins and shortfall: the volts by which it misses its three targets."""
    if not (np.isfinite(t1) and np.isfinite(t31)) or t31 <= t1:
        return Trim(gain, offset, 0, t1, t31, 0.0, -np.inf, -np.inf), np.inf
    lsb = (t31 - t1) / 30
    low = (t1 - model.RANGE[0]) / lsb
    high = (model.RANGE[1] - t31) / lsb
    full_scale = 32 * lsb * 1e3
    shortfall = (max(0.0, (MARGIN_LSB - low) * lsb) + max(0.0, (MARGIN_LSB - high) * lsb)
                 + max(0.0, FULL_SCALE_MIN_MV - full_scale) * 1e-3)
    return Trim(gain, offset, int(shortfall == 0), t1, t31, full_scale, low, high), shortfall


def choose(table):
    """The pair with the largest full scale among those that meet every target; with none, the pair that
    misses by the fewest volts, its larger full scale breaking a tie, with trim_in_range 0.

    table holds (gain, offset, T_1, T_31) rows in V, NaN for a transition that is never seen.
    """
    if not table:
        model.fail("calibration has no trim pairs to choose from")
    rows = [judged(*row) for row in table]
    met = [trim for trim, shortfall in rows if shortfall == 0]
    if met:
        return max(met, key=lambda trim: (trim.full_scale_mv, -trim.gain, -trim.offset))
    nearest = min(rows, key=lambda row: (row[1], -row[0].full_scale_mv, row[0].gain, row[0].offset))
    return nearest[0]


def pair_table(record, lead_ps, gains=model.WORDS, offsets=model.WORDS):
    """T_1 and T_31 of every pair. One that the slow ramp does not see, or sees already at its first input, is
    continued along a line through the transitions that it does see, so that a pair far out of range still
    has a distance to its targets."""
    table = []
    for gain in gains:
        for offset in offsets:
            points, vin, codes, _ = model.transitions(record, gain, offset, lead_ps, step=SEARCH_STEP,
                                                      wanted=(1, 31))
            ends = [points[0], points[-1]]
            if not all(np.isfinite(end) and end > vin[0] for end in ends):
                seen = [(k, vin[np.flatnonzero(codes >= k)[0]]) for k in range(1, 32) if np.any(codes >= k)]
                seen = [(k, value) for k, value in seen if value > vin[0]]
                if len(seen) >= 2:
                    slope, intercept = np.polyfit(*zip(*seen), 1)
                    ends = [end if np.isfinite(end) and end > vin[0] else slope * k + intercept
                            for end, k in zip(ends, (1, 31))]
                else:
                    ends = [np.nan, np.nan]
            table.append((gain, offset, *ends))
    return table


def calibrate(record, lead_ps):
    return choose(pair_table(record, lead_ps))
