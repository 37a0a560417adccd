import re
import subprocess
import sys

import numpy as np
import pytest

from gibladder.converter import calibration, model, study
from model_records import SLOPE, ideal_text

SUPPLIES = {"ss": 1.08, "tt": 1.2, "ff": 1.32}


@pytest.fixture(scope="module")
def records():
    return study.records()


def deck_parameter(text, name, vdd):
    """A corner parameter of a bench, written as {vdd < 1.14 ? SS : vdd < 1.26 ? TT : FF} in ps."""
    match = re.search(rf"^\.param {name} = \{{vdd < 1\.14 \? ([\d.]+)p : vdd < 1\.26 \? ([\d.]+)p : ([\d.]+)p\}}",
                      text, re.MULTILINE)
    assert match, f"no corner parameter {name} in the bench"
    ss, tt, ff = (float(value) for value in match.groups())
    return ss if vdd < 1.14 else tt if vdd < 1.26 else ff


def bench_pulses(root, corner):
    """Input pulse starts after the CLK_REF rise and the width of the latch bank's word benches: codes none, 11,
    14, 11, 1 and 31 as their decks place them."""
    text = (root / "benches" / "latch_bank_words.sp").read_text()
    tap = deck_parameter(text, "tap", SUPPLIES[corner])
    first = deck_parameter(text, "first", SUPPLIES[corner])
    ref_start = lambda k: first + (15 - k) * tap
    starts = [np.nan, ref_start(5) - 0.05 * tap, ref_start(7) + 0.5 * tap, ref_start(5) - 0.05 * tap,
              ref_start(0) - 0.05 * tap, ref_start(15) - 0.05 * tap]
    return np.array(starts), tap


@pytest.mark.parametrize("corner", model.CORNERS)
@pytest.mark.parametrize("bench", ["latch_words", "latch_ladder"])
def test_model_words_equal_the_transistor_words(records, root, corner, bench):
    record = {record.corner: record for record in records}[corner]
    if bench not in record.checks:
        pytest.fail(f"the {corner} record holds no {bench} words")
    starts, width = bench_pulses(root, corner)
    words = model.words_of(model.fired(record, starts, width))
    assert words.tolist() == list(record.checks[bench]["words"])


def test_records_name_their_runs(records):
    for record in records:
        for key in model.SECTIONS:
            source = getattr(record, key).source
            assert source.corner == record.corner
            assert source.commit == "none" if key == "timing" else re.fullmatch(r"[0-9a-f]{7}", source.commit)


def test_reset_words_are_the_tt_calibration(records):
    tt = {record.corner: record for record in records}["tt"]
    trim = calibration.calibrate(tt, model.lead_ps(records, "tt"))
    assert (trim.gain, trim.offset) == calibration.RESET_WORDS and trim.trim_in_range == 1


def test_command_prints_every_figure(root):
    result = subprocess.run([sys.executable, "-m", "gibladder", "model", "--corner", "tt", "--gain", "2",
                             "--offset", "15"], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    for name in ("gain", "offset", "trim_in_range", "full_scale_mv", "lsb_mv", "inl_lsb", "dnl_lsb",
                 "codes_reached", "missing_codes", "flagged_words", "clip_errors", "sndr_db", "sfdr_db",
                 "untrimmed_inl_lsb", "x31_ns", "period_margin_ns", "t1_mv", "t31_mv"):
        assert name in names


@pytest.mark.parametrize("words", [["--gain", "16", "--offset", "3"], ["--gain", "3", "--offset", "-1"]])
def test_command_refuses_a_word_outside_the_range(root, words):
    result = subprocess.run([sys.executable, "-m", "gibladder", "model", "--corner", "tt", *words], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "outside 0 to 15" in result.stderr


def test_calibration_prints_its_figures_out_of_range(root, tmp_path):
    # a slope three times the ideal one leaves no pair in range at any word
    for corner in model.CORNERS:
        (tmp_path / f"{corner}.toml").write_text(ideal_text(corner=corner, slope=3 * SLOPE, vdd=SUPPLIES[corner]))
    result = subprocess.run([sys.executable, "-m", "gibladder", "calibrate", "--corner", "ss", "--records",
                             str(tmp_path)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "trim_in_range = 0" in result.stdout and "sndr_db = " in result.stdout


def test_command_fails_without_records(root, tmp_path):
    result = subprocess.run([sys.executable, "-m", "gibladder", "calibrate", "--corner", "tt", "--records",
                             str(tmp_path)], cwd=root, capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read the record" in result.stderr


# PREDICTION OF THE BINDING ROWS
BINDING = ("codes_reached", "full_scale", "dnl", "inl", "sndr")


def binding_rows(root):
    import tomllib
    table = tomllib.loads((root / "signoff" / "pulse_adc.limits.toml").read_text())
    rows = {row["name"]: row for row in table["spec"] if row["name"] in BINDING}
    assert sorted(rows) == sorted(BINDING)
    return rows


def misses(rows, result):
    found = []
    for name, row in rows.items():
        value = result[row["figure"].split(".", 1)[1]]
        if "min" in row and value < row["min"] or "max" in row and value > row["max"]:
            found.append(f"{name} {value:.3f}")
    return found


@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ss", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                reason="listed in signoff/pending as miss:model_ss_prediction")),
    "ff",
])
def test_blocks_as_built_are_predicted_to_meet_the_binding_rows(records, root, corner):
    result = study.report(records, corner)
    assert result["trim_in_range"] == 1
    assert misses(binding_rows(root), result) == []


def test_binding_rows_are_judged_just_past_their_limits(root):
    rows = binding_rows(root)
    passing = {"codes_reached": 32, "full_scale_mv": 300.0, "dnl_lsb": 0.9, "inl_lsb": 1.0, "sndr_db": 26.0}
    assert misses(rows, passing) == []
    for name, worse in (("codes_reached", 31), ("full_scale_mv", 299.9), ("dnl_lsb", 0.91), ("inl_lsb", 1.01),
                        ("sndr_db", 25.9)):
        assert len(misses(rows, {**passing, name: worse})) == 1
