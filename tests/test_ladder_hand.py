from pathlib import Path

import numpy as np
import pytest

from gibladder import sim
from gibladder.benches import reference_time_generator
from gibladder.library import lookup

ROOT = Path(__file__).resolve().parent.parent
BLOCK_BENCH = "benches/reference_time_generator_pulses.sp"
TAP_BENCH = "benches/inverter_tap_delay.sp"
CELLS = ("inverter_tap", "pulse_inverter", "pulse_nand", "reference_time_generator")
START_MEASURES = """let half = v(vdd)[0] / 2
meas tran t_clock when v(clk_ref)=$&half rise=1
meas tran t_ref15 when v(ref15)=$&half rise=1
meas tran t_ref0 when v(ref0)=$&half rise=1
"""


def measured_deck(bench):
    """The pulse bench with ngspice's own start-time measures after its run, so one run gives both readings.

    The measures go inside the control section because ngspice -b runs the transient a second time when a
    deck with a control section also holds .meas lines.
    """
    if bench.count("\n.endc") != 1:
        raise ValueError("the pulse bench has no single control section to put the measures in")
    head, _, tail = bench.partition("\n.endc")
    return f"{head}\n{START_MEASURES}.endc{tail}"


def test_measured_deck_needs_a_control_section():
    with pytest.raises(ValueError, match="control section"):
        measured_deck("* bench\n.tran 1p 9.5n\n.end\n")


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    """The schematic pulse bench at tt, run once: its printed measures, the wrdata file and its figures."""
    folder = tmp_path_factory.mktemp("ladder")
    printed = sim.run(measured_deck((ROOT / BLOCK_BENCH).read_text()), [lookup(name).spice() for name in CELLS],
                      folder, corner="tt")
    vdd = sim.corners()["tt"]["vdd"]
    time, signals = reference_time_generator.read(folder / reference_time_generator.FILE_NAME)
    return {"printed": printed, "time": time, "signals": signals, "vdd": vdd,
            "figures": reference_time_generator.measure(time, signals, vdd)}


def widths_ps(time, signals, vdd):
    """Widths of REF[15] ... REF[0] in ps, taken with the pulse finder that the figures use."""
    time_ps = time * 1e12
    clock_edge = reference_time_generator.crossings(time_ps, signals[reference_time_generator.CLOCK], vdd / 2, rising=True)[0]
    edges = [reference_time_generator.pulse(time_ps, signals[f"ref{tap}"], vdd / 2, clock_edge, f"ref{tap}") for tap in reference_time_generator.TAPS]
    return np.array([end - start for start, end in edges])


# TAP DELAY
def test_tap_delay_matches_the_cell_bench(tmp_path, ladder):
    cell = sim.run((ROOT / TAP_BENCH).read_text(), [lookup("inverter_tap").spice()], tmp_path, corner="tt")
    (expected,) = sim.need(cell, "tap_delay_ps")
    found = ladder["figures"]["tap_delay_ps"]

    # both benches load every stage with the next stage and two more inverter_tap inputs
    assert found == pytest.approx(expected, rel=0.05), f"block {found:.1f} ps, cell bench {expected:.1f} ps"


# PULSE WIDTHS
@pytest.mark.parametrize("name", ["ref_ratio_min", "ref_ratio_max"])
@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as miss:ref_pulse_widths")
def test_reference_width_is_one_and_a_half_inverters(ladder, name):
    assert ladder["figures"][name] == pytest.approx(0.75, abs=0.08)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as miss:ref_pulse_widths")
def test_ref0_width_is_half_an_inverter(ladder):
    assert ladder["figures"]["ref0_ratio"] == pytest.approx(0.25, abs=0.06)


def test_ref0_ends_half_a_tap_early(ladder):
    widths = widths_ps(ladder["time"], ladder["signals"], ladder["vdd"])
    figures = ladder["figures"]
    assert widths[-1] == pytest.approx(figures["ref0_width_ps"])

    # two end-path stages fewer
    shortfall = (widths[:-1].mean() - widths[-1]) / figures["tap_delay_ps"]
    assert shortfall == pytest.approx(0.5, abs=0.08)


# START TIMES
@pytest.mark.parametrize("tap", [15, 0])
def test_start_time_matches_the_ngspice_measure(ladder, tap):
    clock, start = sim.need(ladder["printed"], "t_clock", f"t_ref{tap}")
    expected = (start - clock) * 1e12
    assert ladder["figures"][f"ref{tap}_start_ps"] == pytest.approx(expected, abs=1)
