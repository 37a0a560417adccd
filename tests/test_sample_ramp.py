import json
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from gibladder import kit, layout_check
from gibladder.blocks.sample_ramp import SampleRamp
from gibladder.lef import pins
from gibladder.library import lookup
from gibladder.primitives.diff_pair import DiffPair
from gibladder.primitives.matched import farthest
from gibladder.primitives.source_follower import SourceFollower

from built_cell import Built

LATCHUP = 20.0                  # LU.a, um
WELL_SPACE = 1.8                # NW.b1, between n-wells on different nets


def placements(layout, top, name):
    return [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == name]


# FOLLOWER PARAMETERS
def test_follower_body_is_its_source():
    assert "XM D G S S sg13_lv_pmos w=40u l=0.5u ng=8" in SourceFollower().spice()


@pytest.mark.parametrize("arguments, words", [
    ({"width": 40.005}, "width = 40.005 um is above its limit of 40.0 um"),
    ({"width": 0.295}, "width = 0.295 um is below its limit of 0.3 um"),
    ({"length": 0.125}, "length = 0.125 um is below its limit"),
    ({"fingers": 17}, "fingers = 17 is above its limit of 16"),
    ({"width": 1.0, "fingers": 8}, "below the finger limit"),
    ({"width": 1.0, "fingers": 4}, "below the 0.3 um finger"),
])
def test_follower_outside_its_limits(arguments, words):
    with pytest.raises(ValueError, match=words):
        SourceFollower(**arguments)


# TIE BANDS OF A MATCHED ARRAY
@pytest.mark.parametrize("low, high, ties, distance", [
    (1.0, 3.0, [(-1.0, 0.0), (10.0, 11.0)], 3.0),
    (4.0, 6.0, [(-1.0, 0.0), (10.0, 11.0)], 5.0),
    (4.0, 6.0, [(-1.0, 0.0), (4.5, 5.5), (10.0, 11.0)], 0.5),
])
def test_farthest_point_from_the_ties(low, high, ties, distance):
    assert farthest(low, high, ties) == pytest.approx(distance)


@pytest.mark.parametrize("cell", ["ramp_mirror", "sample_ramp", "source_follower"])
def test_every_pmos_is_near_a_well_tie(built, cell):
    cell = Built(built(f"build/gds/{cell}.gds"))
    activ, psd, nwell = (cell.region(spec) for spec in (kit.ACTIV, kit.PSD, kit.NWELL))
    ties = (activ & nwell) - psd
    far = ((activ & psd & nwell) - ties.sized(int(LATCHUP * 1000), 2)).merged()
    assert far.is_empty(), f"P+ Activ more than {LATCHUP} um from an n-well tie at {far.bbox()}"


# BLOCK
def test_every_instance_is_placed(built):
    block = Built(built("build/gds/sample_ramp.gds"))
    layout, top = block.layout, block.top
    wanted = Counter(cell for _, cell, _ in SampleRamp().netlist())
    found = Counter(name for name in (layout.cell(instance.cell_index).name for instance in top.each_inst())
                    if name in wanted)
    assert found == wanted


def test_pins_sit_on_the_edges(built):
    block = Built(built("build/gds/sample_ramp.gds"))
    top, boundary = block.top, block.boundary
    found = pins(top)
    assert sorted(found) == sorted(SampleRamp.ports)
    for net, boxes in found.items():
        assert len(boxes) == 1, net
        (metal, area), = boxes
        assert metal in ("Metal2", "Metal3"), net
        assert area.left == boundary.left or area.right == boundary.right or \
            area.bottom == boundary.bottom or area.top == boundary.top, f"{net} pin {area} is off the edge"


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_supplies_are_straps_across_the_block(built, net):
    block = Built(built("build/gds/sample_ramp.gds"))
    top, boundary = block.top, block.boundary
    (_, area), = pins(top)[net]
    assert area.width() == boundary.width()
    assert area.height() >= 1000


def test_follower_has_a_well_of_its_own(built):
    block = Built(built("build/gds/sample_ramp.gds"))
    layout, top = block.layout, block.top
    (follower,) = placements(layout, top, "source_follower")
    frame = follower.bbox()
    wells = block.region(kit.NWELL)
    own = wells.interacting(db.Region(frame))
    assert own.count() == 1
    assert (own - db.Region(frame)).is_empty(), "the follower's n-well runs out of its cell"
    others = wells - own
    assert others.separation_check(own, int(WELL_SPACE * 1000)).is_empty()


def test_ramp_mirror_record(built):
    path = built("build/gds/sample_ramp.gds")
    record = json.loads(path.with_suffix(".matched.json").read_text())
    assert [entry["path"] for entry in record["instances"]] == ["sample_ramp/ramp_mirror"]
    assert set(record["cells"]) == {"ramp_mirror"}
    assert layout_check.check(path) == []


def test_mirror_record_follows_the_placement(built):
    block = Built(built("build/gds/sample_ramp.gds"))
    layout, top = block.layout, block.top
    (mirror,) = placements(layout, top, "ramp_mirror")
    record = json.loads(built("build/gds/sample_ramp.matched.json").read_text())
    (entry,) = record["instances"]
    assert (entry["x"], entry["y"]) == pytest.approx((mirror.trans.disp.x * layout.dbu,
                                                      mirror.trans.disp.y * layout.dbu))


def test_ramp_mirror_keeps_its_sizes():
    mirror = lookup("ramp_mirror")
    assert (mirror.reference, tuple(mirror.outputs), mirror.rows) == (3, (12, 1, 2, 4, 8, 24, 24), 8)


# GATE TRACK SHIELD
def test_ramp_mirror_gate_track_is_shielded():
    mirror = lookup("ramp_mirror")
    nets = mirror.bundle_nets()
    assert nets[:2] == ["REF", "VDD"]
    assert [net for net in nets if net != "VDD"] == mirror.track_nets()
    assert mirror.strap_nets()[:2] == ["REF", "VDD"]


def test_default_mirror_has_no_shield():
    mirror = lookup("mirror_array")
    assert not mirror.shield
    assert mirror.bundle_nets() == mirror.track_nets()
    assert "VDD" not in mirror.strap_nets()


def test_shield_on_both_sides_of_an_inner_gate_track():
    nets = DiffPair(shield=True).bundle_nets()
    for index, net in enumerate(nets):
        if net in ("INP", "INN"):
            assert set(nets[max(index - 1, 0):index] + nets[index + 1:index + 2]) == {"VSS"}, nets


# PLANTED FAULT
def test_half_width_fault_halves_the_ramp_mirror_ratio(tmp_path):
    root = Path(__file__).resolve().parent.parent
    shutil.copytree(root / "gibladder", tmp_path / "gibladder")
    patched = subprocess.run(["patch", "-p1", "-i", str(root / "tests/faults/ramp_mirror_half_width.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    script = "from gibladder import library; print(library.lookup('ramp_mirror').spice())"
    faulty = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert faulty.returncode == 0, faulty.stderr
    good = lookup("ramp_mirror").spice()
    for text, units in ((good, 3), (faulty.stdout, 6)):
        assert text.count("XMREF_") == 2 * units
        assert text.count("XMOUT0_") == 2 * 12
