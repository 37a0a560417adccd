import pytest

from gibladder.library import lookup
from gibladder.primitives.cmim_array import CmimArray
from gibladder.primitives.rppd_string import RppdString


# CMIM_ARRAY PARAMETERS
def test_unit_below_the_minimum_area_fails():
    with pytest.raises(ValueError, match=r"1\.2996 um2 of MIM, below the kit's minimum of 1\.3 um2"):
        CmimArray(width=1.14, length=1.14)


def test_unit_just_above_the_minimum_area():
    assert CmimArray(width=1.14, length=1.145, groups=(1,), rows=1).width == 1.14


@pytest.mark.parametrize("groups", [(3, 4), (4, 5), (2, 2, 1)])
def test_odd_group_in_a_matched_array_fails(groups):
    with pytest.raises(ValueError, match="even"):
        CmimArray(groups=groups, rows=1)


def test_one_odd_group_is_allowed():
    assert CmimArray(groups=(3,), rows=1).ports == ("TOP", "BOT")


@pytest.mark.parametrize("groups", [(), (0,), (4, 0), (2,) * 9, (257,)])
def test_group_counts_past_their_limits_fail(groups):
    with pytest.raises(ValueError, match="groups"):
        CmimArray(groups=groups)


@pytest.mark.parametrize("groups", ["4", 4, (4.0,), (True,), None])
def test_garbled_groups_fail(groups):
    with pytest.raises(ValueError, match="groups"):
        CmimArray(groups=groups)


def test_fewer_units_than_rows_fails():
    with pytest.raises(ValueError, match="3 units cannot fill 4 rows"):
        CmimArray(groups=(3,), rows=4)


@pytest.mark.parametrize("edge", ["rings", "", None, 1])
def test_garbled_edge_fails(edge):
    with pytest.raises(ValueError, match="edge"):
        CmimArray(edge=edge)


# CMIM_ARRAY PLACEMENT
def centroid(grid, net):
    places = [(row, column) for row, labels in enumerate(grid) for column, label in enumerate(labels)
              if label == net]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


@pytest.mark.parametrize("groups, rows", [((4, 4), 2), ((2, 6), 2), ((4, 2, 2), 2), ((8, 8), 4)])
def test_groups_share_the_array_centre(groups, rows):
    cell = CmimArray(groups=groups, rows=rows)
    grid = cell.grid()
    middle = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    for net, units in zip(cell.top_nets, groups):
        assert sum(label == net for labels in grid for label in labels) == units
        assert centroid(grid, net) == pytest.approx(middle)


def test_ring_puts_dummies_only_on_the_edge():
    cell = CmimArray(groups=(4, 4), rows=2, edge="ring")
    grid = cell.grid()
    assert len(grid) == 4 and len(grid[0]) == 6
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            edge = row in (0, len(grid) - 1) or column in (0, len(labels) - 1)
            assert (label is None) == edge


def test_one_group_fills_rows_and_pads_with_dummies():
    grid = CmimArray(groups=(5,), rows=2).grid()
    assert grid == [["TOP", "TOP", "TOP"], ["TOP", "TOP", None]]


def test_schematic_lists_every_unit_but_no_dummy():
    text = CmimArray(groups=(4, 4), rows=2, edge="ring").spice()
    assert text.startswith(".subckt cmim_array TOP0 TOP1 BOT\n")
    assert text.count(" TOP0 BOT cap_cmim ") == 4
    assert text.count(" TOP1 BOT cap_cmim ") == 4
    assert text.count("cap_cmim") == 8


def test_unit_capacitance_by_hand():
    # 8.12 um square: 1.5 fF/um2 x 65.9344 um2 plus 0.04 fF/um x 32.48 um
    assert lookup("cmim_array").unit_ff() == pytest.approx(98.9016 + 1.2992)


def test_registered_configurations():
    assert 4 * lookup("cmim_array").unit_ff() == pytest.approx(400.0, rel=0.01)
    assert 9 * lookup("cmim_decoupler").unit_ff(area_ff=0.9 * 1.5) >= 2000


# RPPD_STRING PARAMETERS
def test_zero_taps_fails():
    with pytest.raises(ValueError, match="taps = 0 is below its limit of 1"):
        RppdString(taps=0)


@pytest.mark.parametrize("ends", [{"bottom": 0, "top": 1}, {"bottom": 1, "top": 0}])
def test_string_of_one_segment_fails(ends):
    name = next(key for key, value in ends.items() if value == 0)
    with pytest.raises(ValueError, match=f"{name} = 0 is below its limit of 1"):
        RppdString(taps=1, **ends)


def test_shortest_string_has_two_segments():
    cell = RppdString(taps=1, bottom=1, top=1, stack=1)
    assert cell.segments == 2
    assert cell.ratio(0) == 0.5


def test_even_stack_fails():
    with pytest.raises(ValueError, match="stack = 14 must be odd"):
        RppdString(stack=14)


@pytest.mark.parametrize("bottom, taps", [(44, 16), (46, 16), (1, 16), (45, 17)])
def test_taps_across_two_stacks_fail(bottom, taps):
    with pytest.raises(ValueError, match="do not lie in one stack of 15"):
        RppdString(bottom=bottom, taps=taps)


@pytest.mark.parametrize("bottom, taps", [(45, 16), (46, 15), (30, 1), (1, 15)])
def test_taps_inside_one_stack(bottom, taps):
    assert RppdString(bottom=bottom, taps=taps).taps == taps


def test_ratios_follow_the_segment_counts():
    cell = lookup("rppd_string")
    assert cell.segments == 75
    assert [cell.ratio(tap) for tap in (0, 15)] == [pytest.approx(0.6), pytest.approx(0.8)]


def test_schematic_nodes():
    cell = RppdString(taps=2, bottom=1, top=1, stack=3)
    assert cell.spice() == "\n".join([
        ".subckt rppd_string TOP TAP0 TAP1 BOT VSS",
        "XR0 BOT TAP0 VSS rppd w=1u l=2.8u b=0",
        "XR1 TAP0 TAP1 VSS rppd w=1u l=2.8u b=0",
        "XR2 TAP1 TOP VSS rppd w=1u l=2.8u b=0",
        ".ends", ""])
