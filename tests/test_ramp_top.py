import re
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "sample_ramp_top.txt"
RAMP_TIME_NS = 0.3              # the 30/31 transition's ramp before its crossing, from the period budget
MISSED = pytest.mark.xfail(strict=True, raises=AssertionError,
                           reason="listed in signoff/pending as miss:sample_ramp_top_ramp_time")


def figures():
    """ramp_top's figures on the extracted blocks, keyed by the run as signoff sim named it."""
    found = {}
    for line in CASE.read_text().splitlines():
        match = re.match(r"ramp_top ([^:]+): (.*)", line)
        if match:
            found[match.group(1)] = {name: float(value) for name, value in
                                     (item.split("=") for item in match.group(2).split(", "))}
    return found


def test_case_holds_every_run():
    assert sorted(figures()) == ["ff", "ss", "ss temp=-40.0 window=2.57e-09", "tt"]


@pytest.mark.parametrize("run", ["tt", "ss", "ff", "ss temp=-40.0 window=2.57e-09"])
def test_top_input_settles_below_the_top_word(run):
    found = figures()[run]
    assert found["settled_margin_mv"] > 0
    margin = (found["vref_top_v"] - found["settled_high_v"]) * 1e3
    assert found["settled_margin_mv"] == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("run", ["tt", "ff", pytest.param("ss", marks=MISSED),
                                 pytest.param("ss temp=-40.0 window=2.57e-09", marks=MISSED)])
def test_top_input_ramps_before_its_crossing(run):
    assert figures()[run]["top_ramp_ns"] >= RAMP_TIME_NS
