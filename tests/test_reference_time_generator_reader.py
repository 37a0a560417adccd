import math
import os
import statistics
import subprocess
import sys

import numpy as np
import pytest

from gibladder.benches import reference_time_generator

VDD = 1.2
EDGE_PS = 20
STEP_PS = 4
TAPS = range(15, -1, -1)
NAMES = ([f"ref{tap}_start_ps" for tap in TAPS] + [f"ref{tap}_width_ps" for tap in TAPS]
         + ["tap_delay_ps", "tap_delay_spread_ps", "tap_spacing_sd_ps", "ref_width_min_ps", "ref_width_max_ps",
            "ref_width_sd_ps", "ref_ratio_min", "ref_ratio_max", "ref0_ratio"])


# SYNTHETIC LADDER
def trapezoid(time_ps, start, end):
    rise = (time_ps - start) / EDGE_PS + 0.5
    fall = (end - time_ps) / EDGE_PS + 0.5
    return VDD * np.clip(np.minimum(rise, fall), 0, 1)


def ladder(spacings=(250,) * 15, widths=(190,) * 15 + (62.5,), first=300, clock=110, periods=1, period=5000):
    """Trapezoid pulses with 20 ps edges, sampled every 4 ps off the crossings, times in seconds."""
    starts = clock + first + np.concatenate([[0], np.cumsum(spacings)])
    stop = (periods - 1) * period + max(starts + widths) + 100
    time_ps = np.arange(1.0, stop, STEP_PS)
    signals = {"clk_ref": sum(trapezoid(time_ps, clock + n * period, clock + n * period + period / 2)
                              for n in range(periods))}
    for tap, start, width in zip(TAPS, starts, widths):
        signals[f"ref{tap}"] = sum(trapezoid(time_ps, start + n * period, start + n * period + width)
                                   for n in range(periods))
    return time_ps * 1e-12, signals


def write(path, time, signals, header=None):
    names = header or ["time"] + [f"v({name})" for name in reference_time_generator.SIGNALS]
    rows = np.column_stack([time] + [signals[name] for name in reference_time_generator.SIGNALS])
    lines = [" ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# FIXTURE
def test_fixture_figures(root):
    found = reference_time_generator.measure(*reference_time_generator.read(root / "tests/cases/ref_pulses_pwl.txt"), VDD)
    starts = [300, 550, 780, 1030, 1280, 1530, 1780, 2030, 2280, 2550, 2800, 3050, 3300, 3550, 3800, 4050]
    expected = {f"ref{tap}_start_ps": start for tap, start in zip(TAPS, starts)}
    expected.update({f"ref{tap}_width_ps": {14: 200, 3: 180, 0: 62.5}.get(tap, 190) for tap in TAPS})
    expected.update(tap_delay_ps=250, tap_delay_spread_ps=40, tap_spacing_sd_ps=math.sqrt(2 * 20 ** 2 / 14),
                    ref_width_min_ps=180, ref_width_max_ps=200, ref_width_sd_ps=math.sqrt(2 * 10 ** 2 / 14),
                    ref_ratio_min=0.72, ref_ratio_max=0.8, ref0_ratio=0.25)
    assert list(found) == NAMES
    assert found == pytest.approx(expected, abs=1e-3)


def test_names_are_matched_in_any_case(tmp_path):
    time, signals = ladder()
    header = ["TIME"] + [name.upper() if name.startswith("ref") else f"V({name.upper()})"
                         for name in reference_time_generator.SIGNALS]
    found = reference_time_generator.measure(*reference_time_generator.read(write(tmp_path / "ref_pulses.txt", time, signals, header)), VDD)
    assert found["tap_delay_ps"] == pytest.approx(250) and found["ref0_width_ps"] == pytest.approx(62.5)


# WORST, LEAST AND GREATEST
@pytest.mark.parametrize("order", [1, -1], ids=["largest_first", "largest_last"])
def test_spread_and_width_extremes_in_both_orders(order):
    spacings = [280, 245, 250, 225] + [250] * 11
    widths = [205, 190, 185, 175] + [190] * 11
    spacings, widths = spacings[::order], widths[::order]
    found = reference_time_generator.measure(*ladder(spacings, widths + [62.5]), VDD)
    assert found["tap_delay_ps"] == pytest.approx(250)
    assert found["tap_delay_spread_ps"] == pytest.approx(55)
    assert found["tap_spacing_sd_ps"] == pytest.approx(statistics.stdev(spacings))
    assert (found["ref_width_min_ps"], found["ref_width_max_ps"]) == pytest.approx((175, 205))
    assert found["ref_width_sd_ps"] == pytest.approx(statistics.stdev(widths))
    assert (found["ref_ratio_min"], found["ref_ratio_max"]) == pytest.approx((0.7, 0.82))


def test_width_of_every_tap():
    widths = [150 + 4 * index for index in range(15)] + [62.5]
    found = reference_time_generator.measure(*ladder(widths=widths), VDD)
    assert [found[f"ref{tap}_width_ps"] for tap in TAPS] == pytest.approx(widths, abs=1e-3)
    assert found["ref15_width_ps"] == pytest.approx(150, abs=1e-3)
    assert found["ref1_width_ps"] == pytest.approx(206, abs=1e-3)


def test_swapped_edges_would_show():
    found = reference_time_generator.measure(*ladder(widths=(190,) * 16, periods=3), VDD)
    assert found["ref_width_min_ps"] == pytest.approx(190) and found["ref_width_max_ps"] == pytest.approx(190)
    assert found["ref0_width_ps"] == pytest.approx(190)


def test_single_spacings_may_go_backwards():
    found = reference_time_generator.measure(*ladder([300, -50] + [250] * 13), VDD)
    assert found["tap_delay_ps"] == pytest.approx(3500 / 15)
    assert found["tap_delay_spread_ps"] == pytest.approx(350)


@pytest.mark.parametrize("last", [1, 0])
def test_ladder_order_must_advance(last):
    time, signals = ladder([0] * 14 + [last])
    if last:
        assert reference_time_generator.measure(time, signals, VDD)["tap_delay_ps"] == pytest.approx(1 / 15)
    else:
        with pytest.raises(ValueError, match="ladder order"):
            reference_time_generator.measure(time, signals, VDD)


# MISSING AND BROKEN EDGES
def test_ref_that_never_rises_is_named():
    time, signals = ladder()
    signals["ref7"] = np.zeros_like(time)
    with pytest.raises(ValueError, match=r"REF\[7\] never rises after CLK_REF"):
        reference_time_generator.measure(time, signals, VDD)


def test_ref_that_rises_only_before_clk_ref_is_named():
    time, signals = ladder(clock=1000, first=-900, spacings=(50,) * 15)
    with pytest.raises(ValueError, match=r"REF\[15\]"):
        reference_time_generator.measure(time, signals, VDD)


@pytest.mark.parametrize("cut", [0, 1])
def test_pulse_must_end_before_the_data(cut):
    time, signals = ladder()
    keep = np.flatnonzero(time * 1e12 > 110 + 300 + 3750 + 62.5)[0] + 1 - cut
    time, signals = time[:keep], {name: wave[:keep] for name, wave in signals.items()}
    if cut:
        with pytest.raises(ValueError, match=r"REF\[0\] pulse does not end"):
            reference_time_generator.measure(time, signals, VDD)
    else:
        assert reference_time_generator.measure(time, signals, VDD)["ref0_width_ps"] == pytest.approx(62.5)


# The clipped edges below bend between two samples, so their crossings are good to a sample step only.
@pytest.mark.parametrize("level", [0.51 * VDD, 0.49 * VDD])
def test_clk_ref_must_cross_half_vdd(level):
    time, signals = ladder()
    signals["clk_ref"] = np.minimum(signals["clk_ref"], level)
    if level >= VDD / 2:
        assert reference_time_generator.measure(time, signals, VDD)["ref15_start_ps"] == pytest.approx(300, abs=STEP_PS)
    else:
        with pytest.raises(ValueError, match="CLK_REF never rises"):
            reference_time_generator.measure(time, signals, VDD)


@pytest.mark.parametrize("level", [0.49 * VDD, 0.51 * VDD])
def test_ref_high_at_clk_ref_is_named(level):
    time, signals = ladder()
    signals["ref9"] = np.maximum(signals["ref9"], level)
    if level < VDD / 2:
        assert reference_time_generator.measure(time, signals, VDD)["ref9_start_ps"] == pytest.approx(1800, abs=STEP_PS)
    else:
        with pytest.raises(ValueError, match=r"REF\[9\] is already above vdd/2"):
            reference_time_generator.measure(time, signals, VDD)


@pytest.mark.parametrize("vdd", [0, -1.2, math.nan])
def test_supply_must_be_positive(vdd):
    with pytest.raises(ValueError, match="vdd"):
        reference_time_generator.measure(*ladder(), vdd)


# GARBLED FILES
def garble(root, tmp_path, change):
    lines = (root / "tests/cases/ref_pulses_pwl.txt").read_text().splitlines()
    path = tmp_path / "ref_pulses.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replace(lines, number, text):
    return lines[:number - 1] + [text] + lines[number:]


GARBLED = {
    "empty": (lambda lines: [], "is empty"),
    "no_header": (lambda lines: lines[1:], "no header line"),
    "header_only": (lambda lines: lines[:1], "fewer than two"),
    "no_time": (lambda lines: [lines[0].replace("time", "tim")] + lines[1:], "0 time columns"),
    "two_times": (lambda lines: [lines[0].replace("v(ref5)", "time")] + lines[1:], "2 time columns"),
    "missing_signal": (lambda lines: [lines[0].replace("v(ref4)", "v(ref44)")] + lines[1:], r"REF\[4\]"),
    "repeated_signal": (lambda lines: [lines[0].replace("v(ref2)", "REF3")] + lines[1:], r"REF\[3\] twice"),
    "short_row": (lambda lines: replace(lines, 5, lines[4].rsplit(maxsplit=1)[0]), "line 5 .* 17 fields, not 18"),
    "long_row": (lambda lines: replace(lines, 5, lines[4] + " 0.0"), "line 5 .* 19 fields, not 18"),
    "word": (lambda lines: replace(lines, 7, lines[6].replace("0.0000000e+00", "failed", 1)), "line 7 .*'failed'"),
    "nan": (lambda lines: replace(lines, 7, lines[6].replace("0.0000000e+00", "nan", 1)), "line 7 .*'nan'"),
    "time_repeats": (lambda lines: replace(lines, 6, lines[4]), "time does not increase at line 6"),
    "time_restarts": (lambda lines: lines + lines[1:3], "time does not increase at line 350"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_fails(root, tmp_path, case):
    change, message = GARBLED[case]
    with pytest.raises(ValueError, match=message):
        reference_time_generator.read(garble(root, tmp_path, change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read the waveform file .*nothing.txt"):
        reference_time_generator.read(tmp_path / "nothing.txt")


# COMMAND LINE
def command(root, *arguments, **environment):
    variables = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "gibladder.benches.reference_time_generator", *map(str, arguments)], cwd=root,
                          env=dict(variables, **environment), capture_output=True, text=True)


def test_command_prints_every_figure(root, tmp_path):
    (tmp_path / "ref_pulses.txt").write_bytes((root / "tests/cases/ref_pulses_pwl.txt").read_bytes())
    result = command(root, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    assert "tap_delay_ps = 250.0000" in lines and "ref0_ratio = 0.2500" in lines


@pytest.mark.parametrize("case", ["time_repeats", "no_header"])
def test_command_fails_on_a_bad_file(root, tmp_path, case):
    result = command(root, garble(root, tmp_path, GARBLED[case][0]), "--vdd", "1.2")
    assert result.returncode == 1
    assert result.stdout == "" and len(result.stderr.splitlines()) == 1


def test_command_fails_on_a_pulse_that_does_not_end(tmp_path, root):
    time, signals = ladder()
    signals["ref0"] = np.where(time > 4e-9, VDD, signals["ref0"])
    result = command(root, write(tmp_path / "ref_pulses.txt", time, signals), "--vdd", "1.2")
    assert result.returncode == 1 and result.stdout == ""
    assert "REF[0] pulse does not end" in result.stderr


@pytest.mark.parametrize("arguments, environment, message", [
    ((), {"SIGNOFF_VDD": "1.2"}, "SIGNOFF_DIR"),
    (("tests/cases/ref_pulses_pwl.txt",), {}, "SIGNOFF_VDD"),
    (("tests/cases/ref_pulses_pwl.txt", "--vdd", "high"), {}, "'high' is not a number"),
    (("tests/cases/ref_pulses_pwl.txt", "--vdd", "1.2", "--spare"), {}, "unrecognized"),
])
def test_command_fails_without_its_inputs(root, arguments, environment, message):
    result = command(root, *arguments, **environment)
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr
