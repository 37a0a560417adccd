from pathlib import Path

import pytest

from gibladder.primitives.diff_pair import DiffPair
from gibladder.primitives.guard_ring import GuardRing
from gibladder.primitives.matched import Group, centroid_grid
from gibladder.primitives.mirror_array import MirrorArray

CASES = Path(__file__).parent / "cases"


def centroids(grid):
    """Centroid of each label's positions, as (row, column)."""
    found = {}
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            found.setdefault(label, []).append((row, column))
    return {label: (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))
            for label, places in found.items()}


# OUTPUT LISTS
@pytest.mark.parametrize("outputs, words", [
    ((7, 0, 2), "outputs[1] = 0 is below its limit of 1"),
    ((7, 33), "outputs[1] = 33 is above its limit of 32"),
    ((), "outputs is empty"),
    ((1,) * 9, "outputs has 9 entries, above its limit of 8"),
    ("7,1,2,4,8", "outputs must be a list of whole numbers"),
    ((7, 1.5), "outputs[1] must be a whole number"),
    ((7, True), "outputs[1] must be a whole number"),
    ((7, None), "outputs[1] must be a whole number"),
    (None, "outputs must be a list of whole numbers"),
])
def test_garbled_outputs_fail(outputs, words):
    with pytest.raises(ValueError) as error:
        MirrorArray(outputs=outputs)
    assert words in str(error.value)


def test_outputs_at_limits():
    assert MirrorArray(outputs=(1, 32)).outputs == (1, 32)
    assert MirrorArray(outputs=(1,) * 8).ports[-2] == "OUT7"


@pytest.mark.parametrize("device", ["cmos", "", None, "PMOS"])
def test_unknown_device_fails(device):
    with pytest.raises(ValueError, match="device .* is not one of pmos, nmos"):
        MirrorArray(device=device)


@pytest.mark.parametrize("tie", ["nwell", "", None, "PTAP"])
def test_unknown_tie_fails(tie):
    with pytest.raises(ValueError, match="tie .* is not one of ptap, ntap"):
        GuardRing(tie=tie)


def test_ring_port_follows_tie():
    assert GuardRing(tie="ptap").ports == ("VSS",) and GuardRing(tie="ntap").ports == ("VDD",)


def test_ports_follow_device():
    assert MirrorArray().ports == ("REF", "OUT0", "OUT1", "OUT2", "OUT3", "OUT4", "VDD")
    assert MirrorArray(device="nmos", outputs=(2,)).ports == ("REF", "OUT0", "VSS")


# COMMON CENTROID
def test_ramp_mirror_placement():
    expected = (CASES / "mirror_ramp_placement.txt").read_text().split("\n")
    grid = MirrorArray(reference=5, outputs=(7, 1, 2, 4, 8), rows=4).grid()
    drawn = [" ".join(label or "--" for label in row) for row in reversed(grid)]
    assert drawn == [line for line in expected if line]


@pytest.mark.parametrize("cell", [MirrorArray(), MirrorArray(rows=1), MirrorArray(rows=3), MirrorArray(rows=6),
                                  MirrorArray(reference=1, outputs=(1,), rows=1),
                                  MirrorArray(reference=3, outputs=(5, 2), rows=3),
                                  DiffPair(), DiffPair(units=3, rows=4)])
def test_every_group_shares_the_centre(cell):
    grid = cell.grid()
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    found = centroids(grid)
    for group in cell.groups():
        assert sum(row.count(group.label) for row in grid) == 2 * group.units
        assert found[group.label] == pytest.approx(centre), group.label
    labels = {label for row in grid for label in row}
    assert labels <= {group.label for group in cell.groups()} | {None}


def test_pair_is_cross_coupled():
    assert DiffPair().grid() == [["DP", "DN"], ["DN", "DP"]]


def test_unequal_groups_in_both_orders():
    small, large = Group("A", 1, "G", "A"), Group("B", 3, "G", "B")
    for groups in ([small, large], [large, small]):
        grid = centroid_grid(groups, 2)
        assert sum(row.count("A") for row in grid) == 2
        assert sum(row.count("B") for row in grid) == 6
        centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
        assert all(place == pytest.approx(centre) for place in centroids(grid).values())


def test_odd_grid_keeps_the_centre_free():
    grid = centroid_grid([Group("A", 2, "G", "A")], 1)
    assert grid == [["A", "A", "A", "A"]]
    grid = centroid_grid([Group("A", 2, "G", "A"), Group("B", 2, "G", "B")], 3)
    assert len(grid[0]) == 3 and grid[1][1] is None
