import math

import pytest

from gibladder import sim
from gibladder.primitives.inverter_tap import InverterTap


def hand_tap_delay(c_node, vdd, currents):
    """Two ladder stages from C·V/I, with the input slope of a like stage folded in.

    A step into the gate moves the node by VDD/2 in C·VDD/(2·I). The real input is the previous
    node ramping over about twice that time, which adds in quadrature (sqrt(step² + (ramp/2)²)).
    """
    drive_n = (currents["in_full"] + currents["in_half"]) / 2
    drive_p = (currents["ip_full"] + currents["ip_half"]) / 2
    step_n = c_node * vdd / 2 / drive_n
    step_p = c_node * vdd / 2 / drive_p
    return 2 * math.hypot(step_n, step_p)


def test_hand_formula_on_round_numbers():
    currents = {"in_full": 100e-6, "in_half": 100e-6, "ip_full": 100e-6, "ip_half": 100e-6}
    assert hand_tap_delay(10e-15, 1.0, currents) == pytest.approx(2 * math.sqrt(2) * 50e-12)


def test_tap_delay_against_hand_estimate(root, tmp_path):
    netlist = [InverterTap().spice()]
    vdd = sim.corners()["tt"]["vdd"]

    currents = sim.run((root / "tests/cases/tap_hand_current.sp").read_text(), netlist, tmp_path / "current")
    charge = sim.run((root / "tests/cases/tap_hand_charge.sp").read_text(), netlist, tmp_path / "charge")
    bench = sim.run((root / "benches/inverter_tap_delay.sp").read_text(), netlist, tmp_path / "bench")
    sim.need(currents, "in_full", "in_half", "ip_full", "ip_half")
    (c_node,) = sim.need(charge, "c_node")
    (measured,) = sim.need(bench, "tap_delay_ps")

    # about 0.85 at tt; a factor of 2 either way falls outside
    estimate = hand_tap_delay(c_node, vdd, currents) * 1e12
    assert 0.7 < estimate / measured < 1.3, f"hand estimate {estimate:.1f} ps, bench {measured:.1f} ps"
