import pytest

from gibladder.library import lookup
from gibladder.primitives.device_pair import DevicePair, SplitInverter


# LENGTH STEP
def test_lengths_just_far_enough_apart():
    DevicePair(nmos_length=0.13, pmos_length=0.48)
    DevicePair(nmos_length=0.48, pmos_length=0.13)


@pytest.mark.parametrize("nmos, pmos", [(0.13, 0.475), (0.475, 0.13), (0.5, 0.5)])
def test_lengths_too_close(nmos, pmos):
    with pytest.raises(ValueError, match="below the 0.35 um that keeps the two drain vias apart"):
        DevicePair(nmos_length=nmos, pmos_length=pmos)


def test_split_inverter_takes_equal_lengths():
    SplitInverter(nmos_length=0.13, pmos_length=0.13)


# NETLISTS
def test_pair_keeps_its_drains_apart():
    text = lookup("reset_pair").spice()
    assert ".subckt reset_pair GN DN GP DP VDD VSS" in text
    assert "XMN DN GN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2" in text
    assert "XMP DP GP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2" in text


def test_split_inverter_joins_its_drains():
    text = lookup("threshold_stage").spice()
    assert ".subckt threshold_stage GN GP OUT VDD VSS" in text
    assert "XMN OUT GN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2" in text
    assert "XMP OUT GP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2" in text


def test_finger_below_the_row_template():
    with pytest.raises(ValueError, match="nmos_width"):
        DevicePair(nmos_width=0.5)
