from pathlib import Path

import pytest

from gibladder import sim
from gibladder.benches import sample_ramp
from gibladder.cell import hierarchy
from gibladder.library import lookup

ROOT = Path(__file__).resolve().parent.parent
CELLS = hierarchy("sample_ramp")
VDD = 1.2


def run(name, folder):
    """One sample_ramp bench on the schematic at tt; signoff voids a run with any ngspice error, so must this."""
    printed = sim.run((ROOT / "benches" / f"sample_ramp_{name}.sp").read_text(),
                      [lookup(cell).spice() for cell in CELLS], folder, corner="tt")
    errors = [line for line in (folder / "ngspice.out").read_text().splitlines() if "error" in line.lower()]
    assert not errors, errors[:3]
    return printed


# The benches are not run by signoff until their targets become rows, so their decks are run here on the
# schematic, where they take about two and a half minutes in all.
def test_gain_bench(tmp_path):
    printed = run("gain", tmp_path)
    figures = sample_ramp.gain_range(tmp_path / sample_ramp.GAIN_FILE)
    assert figures["step_max_pct"] == pytest.approx(100 / 12, abs=0.3)
    assert figures["range_ratio"] == pytest.approx(27 / 12, rel=0.02)
    assert 500 < printed["ramp_capacitance_ff"] < 800


def test_settling_bench(tmp_path):
    run("settling", tmp_path)
    figures = sample_ramp.settling(sorted(tmp_path.glob(sample_ramp.SETTLING_FILES)), tmp_path / sample_ramp.HELD_FILE,
                             tmp_path / sample_ramp.STEP_FILE, VDD)
    assert 30 < figures["residue_mean_mv"] < 200
    assert figures["vsr_low_v"] < figures["vsr_high_v"]


def test_vtc_bench(tmp_path):
    run("vtc", tmp_path)
    figures = sample_ramp.vtc(sorted(tmp_path.glob(sample_ramp.VTC_FILES)), sorted(tmp_path.glob(sample_ramp.SLOPE_FILES)),
                        tmp_path / sample_ramp.VTC_GAIN_FILE, VDD)
    assert 280 < figures["full_scale_mv"] < 360
    assert figures["slope_gain0_mv_ns"] < figures["slope_gain7_mv_ns"] < figures["slope_gain15_mv_ns"]


def test_memory_bench(tmp_path):
    run("memory", tmp_path)
    figures = sample_ramp.memory(tmp_path / sample_ramp.MEMORY_FILE, VDD)
    assert abs(figures["shift_mv"]) < 50
