import re

import pytest

from gibladder.blocks.latch_bank import LatchBank
from gibladder.cell import lookup

PITCH = 19.42                   # the ladder's slot


def lef_pins(path):
    """Centre of the first rectangle of every pin, as {name: (x, y)}."""
    pins, name = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r"\s*PIN (\S+)", line)
        if match:
            name = match.group(1)
            continue
        match = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
        if match and name and name not in pins:
            x0, y0, x1, y1 = (float(value) for value in match.groups())
            pins[name] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return pins


# PARAMETERS
@pytest.mark.parametrize("taps", [2, 4, 8, 16])
def test_taps_that_make_a_binary_tree(taps):
    assert len([name for name, _, _ in LatchBank(taps=taps).netlist() if name.startswith("XL")]) == taps


@pytest.mark.parametrize("taps", [3, 6, 12])
def test_taps_that_do_not(taps):
    with pytest.raises(ValueError, match="not a power of two"):
        LatchBank(taps=taps)


@pytest.mark.parametrize("delay", [2, 4])
def test_even_precharge_delay(delay):
    with pytest.raises(ValueError, match="is even"):
        LatchBank(precharge_delay=delay)


@pytest.mark.parametrize("taps, delay", [(1, 3), (17, 3), (16, 0), (16, 9)])
def test_counts_past_their_limits(taps, delay):
    with pytest.raises(ValueError, match="limit"):
        LatchBank(taps=taps, precharge_delay=delay)


def test_precharge_nand_takes_clk_ref_on_its_fast_input():
    found = [nets for name, _, nets in lookup("latch_bank").netlist() if name.startswith("XPN")]
    assert found and all(nets == ("PD3", "CLK_REF", "PN") for nets in found)


@pytest.mark.parametrize("delay", [1, 3, 5])
def test_only_the_last_precharge_delay_stage_has_the_long_channel(delay):
    stages = [cell for name, cell, _ in LatchBank(precharge_delay=delay).netlist() if name.startswith("XPD")]
    assert stages == ["pulse_inverter"] * (delay - 1) + ["inverter_tap"]


# LAYOUT
def test_references_line_up_with_the_ladder(built):
    bank = lef_pins(built("build/lef/latch_bank.lef"))
    ladder = lef_pins(built("build/lef/reference_time_generator.lef"))
    offsets = [bank[f"REF[{index}]"][0] - ladder[f"REF[{index}]"][0] for index in range(16)]
    assert max(offsets) - min(offsets) < 1e-6, offsets
    spacings = [bank[f"REF[{index}]"][0] - bank[f"REF[{index + 1}]"][0] for index in range(15)]
    assert all(abs(spacing - PITCH) < 1e-6 for spacing in spacings), spacings


def test_every_output_sits_over_its_own_slot(built):
    bank = lef_pins(built("build/lef/latch_bank.lef"))
    for index in range(16):
        offset = bank[f"D[{index}]"][0] - bank[f"REF[{index}]"][0]
        assert 0 < offset < PITCH, (index, offset)
