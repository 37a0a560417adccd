import re
from pathlib import Path

import pytest

from gibladder.library import lookup

CASE = Path(__file__).resolve().parent / "cases" / "sample_ramp_tt.txt"


def figures():
    """The tt figures of the sample_ramp benches, as signoff sim printed them on the extracted block."""
    found = {}
    for line in CASE.read_text().splitlines():
        match = re.match(r"(\w+) tt: (.*)", line)
        if not match:
            continue
        for item in match.group(2).split(", "):
            name, value = item.split("=")
            found[f"{match.group(1)}.{name}"] = float(value)
    return found


def test_case_holds_every_figure_used():
    found = figures()
    for name in ("gain_range.current_gain6_ua", "gain_range.current_gain7_ua", "gain_range.ramp_capacitance_ff",
                 "vtc_linearity.slope_gain7_mv_ns", "settling.held_step_mv", "settling.tail_tau_ns"):
        assert name in found, name


def test_capacitor_is_most_of_the_ramp_node():
    """The sampling capacitor from its unit area and edge, against the node capacitance that the gain bench
    measures at 100 MHz: the rest is the mirror's and the switches' drains and the wiring."""
    capacitor = lookup("cmim_array")
    mim = sum(line.startswith("XC") for line in capacitor.spice().splitlines())
    assert mim == 4
    hand = mim * capacitor.unit_ff()
    assert hand == pytest.approx(400.8, abs=0.1)
    node = figures()["gain_range.ramp_capacitance_ff"]
    assert 0.4 < hand / node < 0.6


def test_slope_is_current_over_capacitance():
    """I_ramp / C at GAIN 7, with the current from the DC sweep and C from the AC run of the gain bench,
    against the slope that the VTC bench reads from its transient just before the crossing. A current or a
    capacitance off by a factor of 2, or a slope read over the wrong span, falls outside 0.85 to 1.18."""
    found = figures()
    hand = found["gain_range.current_gain7_ua"] * 1e-6 / (found["gain_range.ramp_capacitance_ff"] * 1e-15) * 1e-6
    assert 0.85 < found["vtc_linearity.slope_gain7_mv_ns"] / hand < 1.18


def test_settling_time_constant_is_c_over_gm():
    """C / gm of the follower at GAIN 7, with gm from the settled node moving by held_step_mv for one unit less
    of ramp current, against the time constant of the residue over the last quarter of the window. The
    release after the boost is still a large signal, so the measured constant is longer, but within 0.7 to
    1.4 of the estimate."""
    found = figures()
    unit = (found["gain_range.current_gain7_ua"] - found["gain_range.current_gain6_ua"]) * 1e-6
    gm = unit / abs(found["settling.held_step_mv"] * 1e-3)
    hand = found["gain_range.ramp_capacitance_ff"] * 1e-15 / gm * 1e9
    assert 0.7 < found["settling.tail_tau_ns"] / hand < 1.4
