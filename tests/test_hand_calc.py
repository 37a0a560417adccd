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


def charge_deck(bench):
    """The tap-delay bench with stage 5 on its own supply, measuring the charge it draws over one period."""
    stage = "X5 s4 s5 vdd 0 inverter_tap"
    if stage not in bench or "\n.tran" not in bench:
        raise ValueError(f"the tap-delay bench has no line {stage!r} or no .tran")
    deck = bench.replace(stage, "X5 s4 s5 vdut 0 inverter_tap")
    deck = deck.replace("VDD vdd 0 {vdd}", "VDD vdd 0 {vdd}\nVDUT vdut 0 {vdd}")
    deck = deck[:deck.index("\n.tran")]
    return deck + ("\n.tran 2p 11n\n"
                   ".meas tran charge integ i(VDUT) from=0.5n to=10.5n\n"
                   ".meas tran c_node param='abs(charge) / vdd'\n.end\n")


def test_charge_deck_needs_its_stage():
    with pytest.raises(ValueError, match="X5"):
        charge_deck("* bench\nX1 a b vdd 0 inverter_tap\n.tran 2p 8n\n.end\n")


def test_tap_delay_against_hand_estimate(root, tmp_path):
    netlist = [InverterTap().spice()]
    vdd = sim.corners()["tt"]["vdd"]

    currents = sim.run((root / "tests/cases/tap_hand_current.sp").read_text(), netlist, tmp_path / "current")
    bench_deck = (root / "benches/inverter_tap_delay.sp").read_text()
    charge = sim.run(charge_deck(bench_deck), netlist, tmp_path / "charge")
    bench = sim.run(bench_deck, netlist, tmp_path / "bench")
    sim.need(currents, "in_full", "in_half", "ip_full", "ip_half")
    (c_node,) = sim.need(charge, "c_node")
    (measured,) = sim.need(bench, "tap_delay_ps")

    # about 0.85 at tt; a factor of 2 either way falls outside
    estimate = hand_tap_delay(c_node, vdd, currents) * 1e12
    assert 0.7 < estimate / measured < 1.3, f"hand estimate {estimate:.1f} ps, bench {measured:.1f} ps"
