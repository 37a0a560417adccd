import math

import numpy as np
import pytest

from gibladder.converter import calibration, model
from model_records import CURRENT, SLOPE, TAP, ideal_text

LSB_PS = TAP / 2


@pytest.fixture(scope="module")
def ideal():
    record = model.parse(ideal_text())
    lead = model.lead_ps([record], "tt")
    return record, lead


def slope_at(gain):
    return SLOPE * CURRENT[gain] / CURRENT[7]


# IDEAL RECORD
def test_ideal_record_gives_every_code_and_no_error(ideal):
    record, lead = ideal
    figures = model.figures(record, 8, 9, lead)
    assert figures["codes_reached"] == 32 and figures["missing_codes"] == 0
    assert figures["dnl_lsb"] < 0.01 and figures["inl_lsb"] < 0.01
    assert figures["flagged_words"] == 0 and figures["clip_errors"] == 0
    # the designed full scale: 32 half taps at the word's slope, with a follower gain of one
    assert figures["full_scale_mv"] == pytest.approx(32 * LSB_PS * 1e-3 * slope_at(8), rel=1e-4)


def test_lead_by_hand(ideal):
    record, lead = ideal
    width = 0.6 * TAP + 2 * 0.2 * TAP
    pulse_start = 500 + TAP + 0.2 * TAP - width             # REF[14] start, plus delta, less W_in
    assert lead == pytest.approx(300 + 1000 + TAP - pulse_start)
    assert model.timing_figures(record, lead)["x31_ns"] == pytest.approx(0.3, abs=1e-6)


def test_enable_sits_inside_code_31(ideal):
    record, lead = ideal
    # an input far above the range gives its pulse at EN and reads 31
    _, codes, _ = model.convert(record, 8, 9, [0.6, 0.66], [0.6, 0.66], lead)
    assert codes.tolist() == [31, 31]
    assert model.enable_ps(record) == pytest.approx(500 + 0.2 * TAP - (0.6 + 0.4) * TAP + 0.5 * TAP)


def test_ideal_sndr_against_the_quantisation_formula(ideal):
    # A 128-point record of 3 cycles samples its quantisation error at 128 phases, not as white noise: for
    # independent uniform errors the mean square spreads by about 8 % rms (0.35 dB), so 1 dB is about three
    # times that. The sine is 0.5 dB below full scale.
    record, lead = ideal
    figures = model.figures(record, 8, 9, lead)
    assert figures["sndr_db"] == pytest.approx(6.02 * 5 + 1.76 - 0.5, abs=1.0)


# HAND CASES
@pytest.mark.parametrize("moved", [0.2, -0.3])
def test_one_reference_pulse_moved_later(moved):
    latch = 7
    starts = 500.0 + TAP * np.arange(16)
    starts[15 - latch] += moved * LSB_PS
    record = model.parse(ideal_text(starts=starts))
    lead = model.lead_ps([model.parse(ideal_text())], "tt")
    dnl = model.linearity(model.transitions(record, 8, 9, lead)[0])["dnl"]
    # The REF start sets the transition into code 2k and its end the one into code 2k+3; both come at a
    # later pulse, so a lower input.
    expected = np.zeros(30)
    for code, sign in ((2 * latch - 1, -1), (2 * latch, 1), (2 * latch + 2, -1), (2 * latch + 3, 1)):
        expected[code - 1] = sign * moved
    assert dnl == pytest.approx(expected, abs=0.01)


def test_memory_moves_the_crossing_by_the_shift_over_the_slope():
    shift = 5.0
    record = model.parse(ideal_text(shifts=(shift, 0.0)))
    lead = model.lead_ps([record], "tt")
    after_same = model.pulse_starts(record, 7, 9, [0.02], [0.02], lead)[0]
    after_far = model.pulse_starts(record, 7, 9, [0.02], [0.36], lead)[0]
    assert after_far - after_same == pytest.approx(shift * 1e-3 / (SLOPE * 1e-6))
    # half the distance, half the shift
    halfway = model.pulse_starts(record, 7, 9, [0.02], [0.19], lead)[0]
    assert halfway - after_same == pytest.approx(shift / 2 * 1e-3 / (SLOPE * 1e-6))


def test_comparator_delay_interpolates_length_and_level():
    record = model.parse(ideal_text())
    comparator = record.comparator
    record = model.replace(record, comparator=model.replace(comparator, delays_ps=((1000.0, 2000.0),
                                                                                 (3000.0, 5000.0))))
    # lengths 0.3 and 5 ns, levels 0.90 and 0.75 V
    assert model.crossing_delay_ps(record, 2650.0, 0.90) == pytest.approx(1500.0)
    assert model.crossing_delay_ps(record, 2650.0, 0.75) == pytest.approx(4000.0)
    assert model.crossing_delay_ps(record, 2650.0, 0.825) == pytest.approx(2750.0)
    assert model.crossing_delay_ps(record, 100.0, 0.95) == pytest.approx(1000.0)


def test_saturated_delay_between_overdrives():
    record = model.parse(ideal_text())
    comparator = record.comparator
    record = model.replace(record, comparator=model.replace(comparator, saturated_ps=((800.0, None),
                                                                                      (900.0, 400.0))))
    assert model.saturated_delay_ps(record, 0.030, 0.75) == pytest.approx(900.0)
    assert model.saturated_delay_ps(record, 0.300, 0.90) == pytest.approx(400.0)
    middle = math.sqrt(0.03 * 0.3)
    assert model.saturated_delay_ps(record, middle, 0.75) == pytest.approx(650.0)
    assert model.saturated_delay_ps(record, 0.015, 0.90) == pytest.approx(900.0)


def test_a_run_too_short_for_a_slope_takes_its_neighbours():
    record = model.parse(ideal_text())
    ramp = record.ramp
    delays = list(ramp.delay_ns)
    slopes = list(ramp.slope_mv_ns)
    delays[-1], slopes[-1] = 0.005, 760.0
    record = model.replace(record, ramp=model.replace(ramp, delay_ns=tuple(delays), slope_mv_ns=tuple(slopes)))
    assert model.measured_slopes(record).tolist() == [SLOPE] * 9
    delays = [0.1] * 9
    record = model.replace(record, ramp=model.replace(ramp, delay_ns=tuple(delays)))
    with pytest.raises(ValueError, match="none gives a slope"):
        model.measured_slopes(record)


# LARGEST ERRORS
@pytest.mark.parametrize("order", [1, -1])
def test_largest_dnl_and_inl_in_both_orders(order):
    widths = np.ones(30)
    widths[[4, 20][::order]] = [1.3, 0.5]
    points = np.concatenate([[0.0], np.cumsum(widths)])
    found = model.linearity(points)
    lsb = points[-1] / 30
    assert found["dnl_lsb"] == pytest.approx(max(abs(1.3 / lsb - 1), abs(0.5 / lsb - 1)))
    inl = points / lsb - np.arange(31)
    assert found["inl_lsb"] == pytest.approx(np.max(np.abs(inl)))


def test_missing_top_code_prints_32():
    points = np.arange(31, dtype=float)
    points[-1] = np.nan
    found = model.linearity(points)
    assert found["dnl_lsb"] == 32 and found["inl_lsb"] == 32 and found["full_scale_mv"] == 0


# SPECTRUM
def test_sndr_against_a_sine_fit(ideal):
    record = model.parse(ideal_text(shifts=(8.0, -3.0)))
    lead = model.lead_ps([record], "tt")
    starts = 500.0 + TAP * np.arange(16)
    starts[5] += 40
    record = model.replace(record, ladder=model.replace(record.ladder, starts_ps=tuple(starts)))
    found = model.figures(record, 8, 9, lead)
    assert found["sndr_db"] == pytest.approx(model.sine_fit_sndr(found["sine_codes"]), abs=0.01)
    assert found["sndr_db"] < model.figures(ideal[0], 8, 9, ideal[1])["sndr_db"] - 0.1


def test_sfdr_of_one_harmonic_by_hand():
    phase = 2 * np.pi * 3 * np.arange(128) / 128
    codes = 10 * np.sin(phase) + 0.5 * np.sin(3 * phase) + 3
    found = model.spectrum_figures(codes)
    assert found["sfdr_db"] == pytest.approx(20 * math.log10(10 / 0.5))
    assert found["sndr_db"] == pytest.approx(20 * math.log10(10 / 0.5))


# RECORD ERRORS
def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read the record"):
        model.load(tmp_path / "tt.toml")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[offset]", "[offsets]"), "no \\[offset\\] section"),
    (lambda text: text.replace("window_ns = 2.0", "window_ns = fast"), "is not TOML"),
    (lambda text: text.replace('corner = "tt"\nvdd', 'corner = "nokit"\nvdd'), "names corner 'nokit'"),
    (lambda text: text.replace("input_low_v = 0.02\n", ""), "has no input_low_v"),
    (lambda text: text.replace('commit = "0000000"\nratios', 'ratios'), "names no commit"),
    (lambda text: text.replace("shift_low_mv = 0.0", "shift_low_mv = nan"), "finite number"),
])
def test_garbled_record_fails(change, message):
    with pytest.raises(ValueError, match=message):
        model.parse(change(ideal_text()))


def test_reversed_ladder_fails():
    starts = (500.0 + TAP * np.arange(16))[::-1]
    with pytest.raises(ValueError, match="ladder's order is reversed"):
        model.parse(ideal_text(starts=starts))


@pytest.mark.parametrize("gain, offset", [(16, 9), (-1, 9), (8, 16), (8, -1), (8.0, 9)])
def test_trim_word_outside_the_range_fails(ideal, gain, offset):
    record, lead = ideal
    with pytest.raises(ValueError, match="outside 0 to 15"):
        model.convert(record, gain, offset, [0.1], [0.1], lead)


# CALIBRATION
def pair(gain, offset, full_scale_mv, low_margin, high_margin=1.0):
    lsb = full_scale_mv / 32 * 1e-3
    t1 = model.RANGE[0] + low_margin * lsb
    return gain, offset, t1, t1 + 30 * lsb


def test_calibration_takes_the_largest_full_scale_in_range():
    table = [pair(3, 4, 320, 1.0), pair(4, 4, 330, 0.5), pair(5, 4, 350, 0.25, 0.1)]
    trim = calibration.choose(table)
    assert (trim.gain, trim.offset, trim.trim_in_range) == (4, 4, 1)
    trim = calibration.choose(table[::-1])
    assert (trim.gain, trim.offset) == (4, 4)


def test_calibration_full_scale_just_past_its_limit():
    assert calibration.choose([pair(2, 3, 305.001, 1.0)]).trim_in_range == 1
    assert calibration.choose([pair(2, 3, 304, 1.0)]).trim_in_range == 0
    trim = calibration.choose([pair(2, 3, 304, 1.0), pair(1, 3, 305.001, 1.0)])
    assert (trim.gain, trim.trim_in_range) == (1, 1)


def test_calibration_margin_just_past_its_limit():
    assert calibration.choose([pair(2, 3, 320, 0.25001)]).trim_in_range == 1
    assert calibration.choose([pair(2, 3, 320, 0.24)]).trim_in_range == 0
    high = pair(2, 3, 320, 1.0)
    lsb = 0.32 / 32
    shifted = (2, 3, model.RANGE[1] - 0.24 * lsb - 30 * lsb, model.RANGE[1] - 0.24 * lsb)
    assert calibration.choose([shifted]).trim_in_range == 0
    assert calibration.choose([high]).trim_in_range == 1


def test_calibration_without_a_pair_returns_the_nearest():
    near = pair(15, 8, 300, 0.5)            # 5 mV of full scale short
    far = pair(15, 2, 300, -2.0)            # also below the range
    trim = calibration.choose([far, near])
    assert (trim.gain, trim.offset, trim.trim_in_range) == (15, 8, 0)
    assert calibration.choose([(15, 0, np.nan, np.nan), near]).offset == 8


def test_calibration_of_a_corner_without_a_pair_prints_its_figures():
    # a slope three times the ideal one gives a full scale near 1 V at every word
    record = model.parse(ideal_text(slope=3 * SLOPE))
    lead = model.lead_ps([record], "tt")
    trim = calibration.calibrate(record, lead)
    assert trim.trim_in_range == 0 and trim.gain == 0 and trim.full_scale_mv > 500
    figures = model.figures(record, trim.gain, trim.offset, lead)
    assert figures["codes_reached"] < 32 and figures["inl_lsb"] > 0


def test_calibration_of_the_ideal_record(ideal):
    record, lead = ideal
    trim = calibration.calibrate(record, lead)
    assert trim.trim_in_range == 1 and trim.full_scale_mv >= calibration.FULL_SCALE_MIN_MV
    assert trim.low_margin_lsb >= calibration.MARGIN_LSB and trim.high_margin_lsb >= calibration.MARGIN_LSB
    # no higher word fits: its full scale pushes T_1 or T_31 out at every offset
    table = calibration.pair_table(record, lead, gains=[trim.gain + 1])
    assert all(calibration.judged(*row)[1] > 0 or calibration.judged(*row)[0].full_scale_mv <= trim.full_scale_mv
               for row in table)
