import numpy as np
import pytest

from gibladder.converter import characterise, model


def outputs(corner="tt"):
    """Summary figures of every bench, as an ideal converter would print them."""
    tap = 280.0
    ladder = {f"ref{tap_index}_start_ps": 500 + (15 - tap_index) * tap for tap_index in model.TAPS}
    ladder.update({f"ref{tap_index}_width_ps": (0.4 if tap_index == 0 else 0.9) * tap for tap_index in model.TAPS})
    delta = {f"delta_{edge}_{latch}_ps": 56.0 + latch / 10 for edge in ("start", "end") for latch in (15, 8, 0)}
    vtc = {"gain_word": 7, "level_v": 1.02}
    for k, vin in enumerate(np.linspace(0.02, 0.36, 9)):
        vtc.update({f"vin_{k}_v": vin, f"vsr_{k}_v": 0.5 + vin, f"delay_{k}_ns": (0.52 - vin) / 0.07,
                    f"slope_{k}_mv_ns": 70.0})
    for gain, slope in ((0, 41.2), (7, 70.0), (15, 103.0)):
        vtc.update({f"slope_gain{gain}_mv_ns": slope, f"vsr_gain{gain}_v": 0.69})
    gain = {f"current_gain{word}_ua": 40 + 4 * word for word in model.WORDS}
    memory = {"input_low_v": 0.02, "input_high_v": 0.36, "far_low_v": 0.36, "far_high_v": 0.02,
              "shift_low_mv": 9.4, "shift_high_mv": 0.44}
    comparator = {f"{kind}_{side}_{k}_{unit}": value for side in ("hi", "lo") for k in range(1, 9)
                  for kind, unit, value in (("length", "ns", 0.3 * k), ("delay", "ps", 2500 + k))}
    comparator.update(saturated_delay_hi_ps=2190, saturated_delay_lo_ps=2210, saturated_far_delay_lo_ps=1900)
    offset = {f"ratio_{word}": 0.608 + 0.0135 * word for word in model.WORDS}
    words = {f"word_{k}": value for k, value in enumerate((65535, 65503, 65343, 65503, 65534, 32767))}
    return {"ref_pulses": ladder, "latch_delta": delta, "vtc_linearity": vtc, "gain_range": gain,
            "ramp_memory": memory, "comparator_delay": comparator, "offset_sweep": offset, "latch_words": words}


def post(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_figures_of_a_post_output():
    assert characterise.figures_of("a_ua = 1.5000\n\nb = -2\n", "x") == {"a_ua": 1.5, "b": -2.0}


@pytest.mark.parametrize("text, message", [
    ("a = 1\nrow x, met\n", "line 2 of x is not 'name = number'"),
    ("a = 1\na = 2\n", "appears twice"),
    ("a = fast\n", "has no number"),
    ("a = inf\n", "not finite"),
    ("\n", "holds no figures"),
])
def test_figures_of_a_garbled_output_fail(text, message):
    with pytest.raises(ValueError, match=message):
        characterise.figures_of(text, "x")


def test_record_reads_back_with_every_figure():
    found = outputs()
    record = model.parse(characterise.record_text(found, "tt", "abc1234"))
    assert record.ladder.starts_ps[0] == 500 and record.ladder.widths_ps[-1] == pytest.approx(112)
    assert record.latches.delta_end_ps == (57.5, 56.8, 56.0)
    assert record.comparator.saturated_ps == ((2190.0, None), (2210.0, 1900.0))
    assert record.memory.shift_low_mv == 9.4 and record.ramp.word == 7
    assert record.checks["latch_words"]["words"][1] == 65503
    assert {getattr(record, key).source.commit for key in model.SECTIONS} == {"abc1234", "none"}
    assert record.ramp.source.bench == "vtc_linearity" and record.ramp.source.corner == "tt"


def test_record_refuses_a_missing_figure():
    found = outputs()
    del found["ref_pulses"]["ref7_width_ps"]
    with pytest.raises(ValueError, match="ref_pulses output lacks ref7_width_ps"):
        characterise.record_text(found, "tt", "abc1234")


def test_record_refuses_a_reversed_ladder():
    found = outputs()
    for tap in model.TAPS:
        found["ref_pulses"][f"ref{tap}_start_ps"] = 500 + tap * 280.0
    with pytest.raises(ValueError, match="reversed"):
        characterise.record_text(found, "tt", "abc1234")


def test_command_writes_the_records(tmp_path):
    for corner in model.CORNERS:
        for bench, figures in outputs(corner).items():
            (tmp_path / f"{bench}-{corner}.post").write_text(post(figures))
    assert characterise.main(["--figures", str(tmp_path), "--commit", "abc1234", "--output",
                              str(tmp_path / "records")]) == 0
    assert model.load(tmp_path / "records" / "ss.toml").vdd == 1.08


def test_command_fails_on_a_missing_output(tmp_path, capsys):
    assert characterise.main(["--figures", str(tmp_path), "--commit", "abc1234", "tt"]) == 1
    assert "no figures of the ref_pulses bench at tt" in capsys.readouterr().err
