import copy
import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gibladder import kit, layout_check
from gibladder.layout_check import Unusable, check

CASES = Path(__file__).parent / "cases"
BUILT = ("mirror_array", "diff_pair")
DBU = 0.001

# SYNTHETIC MIRROR, in um
ROWS = ((1.0, 2.0), (3.0, 4.0))
SLOTS = ((1.0, 1.6, "dummy"), (2.0, 2.6, "REF"), (3.0, 3.6, "OUT"), (4.0, 4.6, "dummy"))
OUTER = (0.0, 0.0, 5.6, 5.0)
WIDTH = 0.4
GATE = (0.2, 0.4)               # gate x range from the slot's left edge


def um_box(x0, y0, x1, y1):
    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def frame(outer=OUTER, width=WIDTH):
    x0, y0, x1, y1 = outer
    return {"left": (x0, y0, x0 + width, y1), "right": (x1 - width, y0, x1, y1),
            "bottom": (x0, y0, x1, y0 + width), "top": (x0, y1 - width, x1, y1)}


def contact(side_box):
    x0, y0, x1, y1 = side_box
    centre_x, centre_y = (x0 + x1) / 2, (y0 + y1) / 2
    return (centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)


class Drawing:
    """A matched cell drawn from boxes: rows of gates and a tie ring made of one box per side."""

    def __init__(self, ring="ptap", name="mirror"):
        self.ring = ring
        self.name = name
        self.devices = [(row, slot) for row in range(len(ROWS)) for slot in range(len(SLOTS))]
        self.ring_boxes = [box for box in frame().values()]
        self.contacts = [contact(box) for box in frame().values()]
        self.extra = []         # (layer, box)

    def draw(self, layout):
        cell = layout.create_cell(self.name)

        def put(spec, box):
            cell.shapes(layout.layer(*spec)).insert(um_box(*box))

        for row, slot in self.devices:
            y0, y1 = ROWS[row]
            x0, x1, _ = SLOTS[slot]
            put(kit.ACTIV, (x0, y0, x1, y1))
            put(kit.GATPOLY, (x0 + GATE[0], y0 - 0.2, x0 + GATE[1], y1 + 0.2))
            if self.ring == "ntap":
                put(kit.PSD, (x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18))
        for box in self.ring_boxes:
            put(kit.ACTIV, box)
            if self.ring == "ptap":
                put(kit.PSD, (box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03))
        for box in self.contacts:
            put(kit.CONT, box)
        if self.ring == "ntap":
            put(kit.NWELL, (-1.5, -1.5, 7.1, 6.5))
        for spec, box in self.extra:
            put(spec, box)
        return cell


def entry(ring="ptap", slots=SLOTS):
    return {"kind": "mirror", "ring": ring,
            "rows": [{"y0": y0, "y1": y1, "slots": [list(slot) for slot in slots]} for y0, y1 in ROWS]}


def lone_record(name="mirror", ring="ptap", slots=SLOTS):
    return {"top": name, "cells": {name: entry(ring, slots)},
            "instances": [placement(name, name)]}


def placement(cell, path, x=0.0, y=0.0, rotation=0, mirror=False):
    return {"cell": cell, "path": path, "x": x, "y": y, "rotation": rotation, "mirror": mirror}


def write(tmp_path, layout, record, name="case"):
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    if record is not None:
        (tmp_path / f"{name}.matched.json").write_text(json.dumps(record))
    return gds


def lone(tmp_path, drawing=None, record=None):
    drawing = drawing or Drawing()
    layout = db.Layout()
    layout.dbu = DBU
    drawing.draw(layout)
    return write(tmp_path, layout, record or lone_record(drawing.name, drawing.ring))


def only(problems, *words):
    assert len(problems) == 1, problems
    for word in words:
        assert word in problems[0], problems[0]
    return problems[0]


# CLEAN CELLS
@pytest.mark.parametrize("ring", ["ptap", "ntap"])
def test_clean_passes(tmp_path, ring):
    assert check(lone(tmp_path, Drawing(ring))) == []


def test_wrong_tie_kind_fails(tmp_path):
    gds = lone(tmp_path, Drawing("ptap"), lone_record(ring="ntap"))
    only(check(gds), "mirror at (0.000, 0.000)", "ntap ring is not closed",
         "left, right, bottom and top sides missing")


def test_placed_rotated_and_mirrored(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    mirror = Drawing().draw(layout)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(mirror.cell_index(), db.Trans(1, True, 10000, 2000)))
    record = {"top": "block", "cells": {"mirror": entry()},
              "instances": [placement("mirror", "block/mirror", 10.0, 2.0, 90, True)]}
    assert check(write(tmp_path, layout, record)) == []


# RING
def test_ring_removed(tmp_path):
    drawing = Drawing()
    drawing.ring_boxes, drawing.contacts = [], []
    only(check(lone(tmp_path, drawing)), "mirror at (0.000, 0.000)", "ptap ring is not closed",
         "left, right, bottom and top sides missing")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_side_missing(tmp_path, side):
    drawing = Drawing()
    drawing.ring_boxes = [box for name, box in frame().items() if name != side]
    only(check(lone(tmp_path, drawing)), "mirror at", f"({side} side missing)")


def test_side_cut(tmp_path):
    drawing = Drawing()
    sides = frame()
    x0, y0, x1, y1 = sides.pop("bottom")
    drawing.ring_boxes = list(sides.values()) + [(x0, y0, 2.5, y1), (3.0, y0, x1, y1)]
    only(check(lone(tmp_path, drawing)), "mirror at", "(bottom side open)")


def test_gap_of_one_unit_is_open(tmp_path):
    drawing = Drawing()
    sides = frame()
    x0, y0, x1, y1 = sides.pop("top")
    drawing.ring_boxes = list(sides.values()) + [(x0, y0, 2.5, y1), (2.501, y0, x1, y1)]
    only(check(lone(tmp_path, drawing)), "(top side open)")


@pytest.mark.parametrize("across, along", [("left", "bottom"), ("right", "bottom"), ("left", "top"),
                                           ("right", "top")])
def test_corner_cut(tmp_path, across, along):
    # both sides end 0.3 um short of the corner
    drawing = Drawing()
    sides = frame()
    x0, y0, x1, y1 = sides.pop(across)
    if along == "bottom":
        y0 += WIDTH + 0.3
    else:
        y1 -= WIDTH + 0.3
    upright = (x0, y0, x1, y1)
    x0, y0, x1, y1 = sides.pop(along)
    if across == "left":
        x0 += WIDTH + 0.3
    else:
        x1 -= WIDTH + 0.3
    drawing.ring_boxes = list(sides.values()) + [upright, (x0, y0, x1, y1)]
    only(check(lone(tmp_path, drawing)), "mirror at", f"open at the {along}-{across} corner)")


@pytest.mark.parametrize("loose", ["left", "right"])
def test_detached_side(tmp_path, loose):
    # the other three sides form the larger polygon, whichever side it is
    drawing = Drawing()
    sides = frame()
    x0, y0, x1, y1 = OUTER
    gap = (x0 + 0.7, x1) if loose == "left" else (x0, x1 - 0.7)
    drawing.ring_boxes = [sides[loose], sides["left" if loose == "right" else "right"],
                          (gap[0], y0, gap[1], y0 + WIDTH), (gap[0], y1 - WIDTH, gap[1], y1)]
    only(check(lone(tmp_path, drawing)), f"({loose} side not joined to the rest)")


@pytest.mark.parametrize("larger", ["left", "right"])
def test_two_halves_larger_is_kept(tmp_path, larger):
    # two L shapes, left with bottom and right with top; the larger one is taken as the ring
    x0, y0, x1, y1 = OUTER
    wide, narrow = 0.6, WIDTH
    first = wide if larger == "left" else narrow
    second = narrow if larger == "left" else wide
    drawing = Drawing()
    drawing.ring_boxes = [(x0, y0, x0 + first, y1 - 0.7), (x0, y0, x1 - 0.7, y0 + first),
                          (x1 - second, y0 + 0.7, x1, y1), (x0 + 0.7, y1 - second, x1, y1)]
    other = "right and top" if larger == "left" else "left and bottom"
    only(check(lone(tmp_path, drawing)), f"({other} sides not joined to the rest)")


@pytest.mark.parametrize("holder", ["left", "right"])
def test_channels_outside_a_ring(tmp_path, holder):
    # two rings side by side; the one holding more channels is reported
    x0, y0, x1, y1 = OUTER
    split = 3.8 if holder == "left" else 1.8
    drawing = Drawing()
    drawing.ring_boxes = list(frame((x0, y0, split, y1), 0.1).values()) + \
        list(frame((split + 0.05, y0, x1, y1), 0.1).values())
    first = "x 4.200" if holder == "left" else "x 1.200"
    only(check(lone(tmp_path, drawing)), "ptap ring leaves 2 device channels outside", f"the first at {first}")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_side_without_contacts(tmp_path, side):
    drawing = Drawing()
    drawing.contacts = [contact(box) for name, box in frame().items() if name != side]
    only(check(lone(tmp_path, drawing)), "mirror at", f"no contacts on its {side} side")


def test_contact_off_the_ring_does_not_count(tmp_path):
    drawing = Drawing()
    sides = frame()
    drawing.contacts = [contact(box) for name, box in sides.items() if name != "left"] + [(0.45, 2.4, 0.61, 2.56)]
    only(check(lone(tmp_path, drawing)), "no contacts on its left side")


@pytest.mark.parametrize("inner_contacts, fails", [(False, True), (True, False)])
def test_innermost_ring_is_judged(tmp_path, inner_contacts, fails):
    drawing = Drawing()
    outer = frame((-1.0, -1.0, 6.6, 6.0))
    drawing.ring_boxes += list(outer.values())
    inner = [contact(box) for box in frame().values()]
    drawing.contacts = (inner if inner_contacts else []) + \
        ([] if inner_contacts else [contact(box) for box in outer.values()])
    problems = check(lone(tmp_path, drawing))
    if fails:
        only(problems, "no contacts on its left, right, bottom and top sides")
    else:
        assert problems == []


def test_ring_without_psd_is_no_ptap(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = Drawing().draw(layout)

    # pSD of the left side cut back to its lower half
    psd = layout.layer(*kit.PSD)
    region = db.Region(cell.shapes(psd)) - db.Region(um_box(-0.1, 2.5, 0.5, 5.1))
    cell.shapes(psd).clear()
    cell.shapes(psd).insert(region)
    only(check(write(tmp_path, layout, lone_record())), "(left side open)")


def test_ring_under_psd_is_no_ntap(tmp_path):
    drawing = Drawing("ntap")
    x0, y0, x1, y1 = frame()["right"]
    drawing.extra = [(kit.PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]
    only(check(lone(tmp_path, drawing)), "ntap ring is not closed (right side missing)")


@pytest.mark.parametrize("well_bottom, words", [
    (0.5, "ntap ring is not closed (bottom side missing)"),
    (0.3, "ntap ring has no contacts on its bottom side"),     # the tie left is above the contact
])
def test_ring_outside_nwell_is_no_ntap(tmp_path, well_bottom, words):
    layout = db.Layout()
    layout.dbu = DBU
    cell = Drawing("ntap").draw(layout)
    nwell = layout.layer(*kit.NWELL)
    cell.shapes(nwell).clear()
    cell.shapes(nwell).insert(um_box(-1.5, well_bottom, 7.1, 6.5))
    only(check(write(tmp_path, layout, lone_record(ring="ntap"))), words)


def test_no_channels(tmp_path):
    drawing = Drawing()
    drawing.devices = []
    problems = check(lone(tmp_path, drawing))
    assert problems[0] == "mirror at (0.000, 0.000): has no device channels"
    assert len(problems) == 5 and all("has lost the dummy" in problem for problem in problems[1:])


# ROWS
@pytest.mark.parametrize("row, slot, end", [(0, 0, "left end"), (1, 3, "right end"), (1, 0, "left end"),
                                            (0, 3, "right end")])
def test_dummy_removed(tmp_path, row, slot, end):
    drawing = Drawing()
    drawing.devices.remove((row, slot))
    y0, y1 = ROWS[row]
    only(check(lone(tmp_path, drawing)), "mirror at (0.000, 0.000)",
         f"row {row} (y {y0:.3f} to {y1:.3f}) has lost the dummy at its {end}")


def test_interior_dummy_removed(tmp_path):
    slots = list(SLOTS)
    slots[2] = (3.0, 3.6, "dummy")
    drawing = Drawing()
    drawing.devices.remove((0, 2))
    only(check(lone(tmp_path, drawing, lone_record(slots=slots))),
         "row 0 (y 1.000 to 2.000) has lost the dummy at its slot 2 (x 3.000 to 3.600)")


@pytest.mark.parametrize("index, end", [(0, "left"), (-1, "right")])
def test_end_not_recorded_as_dummy(tmp_path, index, end):
    slots = list(SLOTS)
    x0, x1, _ = slots[index]
    slots[index] = (x0, x1, "REF")
    problems = check(lone(tmp_path, record=lone_record(slots=slots)))
    assert len(problems) == 2, problems
    for row, (y0, y1) in enumerate(ROWS):
        assert f"mirror at (0.000, 0.000): row {row} (y {y0:.3f} to {y1:.3f}) has REF, not a dummy, " \
               f"recorded at its {end} end" in problems


@pytest.mark.parametrize("first, last, fails", [
    ((1.2, 1.6), (4.0, 4.4), None),             # slots end exactly at the end channels
    ((1.201, 1.6), (4.0, 4.4), "left"),
    ((1.2, 1.6), (4.0, 4.399), "right"),
    ((1.2004, 1.6), (4.0, 4.3996), None),       # records are read to the nearest database unit
    ((1.2006, 1.6), (4.0, 4.4), "left"),
    ((1.2, 1.6), (4.0, 4.3994), "right"),
])
def test_channel_beyond_the_ends(tmp_path, first, last, fails):
    slots = [(*first, "dummy"), *SLOTS[1:3], (*last, "dummy")]
    problems = check(lone(tmp_path, record=lone_record(slots=slots)))
    if fails is None:
        assert problems == []
    else:
        assert len(problems) == 2, problems
        assert all(f"beyond the dummy at its {fails} end" in problem for problem in problems)


@pytest.mark.parametrize("slot, fails", [((1.0, 1.2), True), ((1.0, 1.201), False)])
def test_dummy_slot_that_only_touches_its_channel(tmp_path, slot, fails):
    slots = [(*slot, "dummy"), *SLOTS[1:]]
    problems = check(lone(tmp_path, record=lone_record(slots=slots)))
    if fails:
        assert len(problems) == 2 and all("lost the dummy at its left end" in problem for problem in problems)
    else:
        assert problems == []


def test_extra_gate_beyond_the_row(tmp_path):
    drawing = Drawing()
    drawing.extra = [(kit.ACTIV, (4.8, 1.0, 5.0, 2.0)), (kit.GATPOLY, (4.85, 0.8, 4.95, 2.2))]
    only(check(lone(tmp_path, drawing)), "row 0", "channel at x 4.850 to 4.950, beyond the dummy at its right end")


# INSTANCES
def block(tmp_path, positions, listed, name="block"):
    layout = db.Layout()
    layout.dbu = DBU
    mirror = Drawing().draw(layout)
    top = layout.create_cell(name)
    for x, y in positions:
        top.insert(db.CellInstArray(mirror.cell_index(), db.Trans(round(x / DBU), round(y / DBU))))
    record = {"top": name, "cells": {"mirror": entry()},
              "instances": [placement("mirror", f"{name}/mirror", x, y) for x, y in listed]}
    return write(tmp_path, layout, record)


def test_second_unlisted_mirror(tmp_path):
    only(check(block(tmp_path, [(0, 0), (10, 0)], [(0, 0)])),
         "block/mirror at (10.000, 0.000): mirror is not listed in the record")


def test_unlisted_first_of_two(tmp_path):
    only(check(block(tmp_path, [(0, 0), (10, 0)], [(10, 0)])),
         "block/mirror at (0.000, 0.000): mirror is not listed in the record")


def test_listed_mirror_not_found(tmp_path):
    only(check(block(tmp_path, [(0, 0)], [(0, 0), (10, 0)])),
         "block/mirror at (10.000, 0.000): listed in the record but not found in the GDS")


@pytest.mark.parametrize("offset, fails", [(0.0004, False), (0.0006, True), (-0.0006, True)])
def test_placement_tolerance(tmp_path, offset, fails):
    problems = check(block(tmp_path, [(10, 0)], [(10 + offset, 0)]))
    if fails:
        assert len(problems) == 2, problems
        assert "not found in the GDS" in problems[0] and "block/mirror at (10.000, 0.000)" in problems[1]
    else:
        assert problems == []


def test_nested_path(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    mirror = Drawing().draw(layout)
    bank = layout.create_cell("bank")
    bank.insert(db.CellInstArray(mirror.cell_index(), db.Trans(1000, 0)))
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(bank.cell_index(), db.Trans(0, 20000)))
    record = {"top": "block", "cells": {"mirror": entry()},
              "instances": [placement("mirror", "block/mirror", 1.0, 20.0)]}
    problems = check(write(tmp_path, layout, record))
    assert len(problems) == 2, problems
    assert "block/mirror at (1.000, 20.000): listed in the record but not found" in problems[0]
    assert "block/bank/mirror at (1.000, 20.000): mirror is not listed" in problems[1]
    record["instances"][0]["path"] = "block/bank/mirror"
    assert check(write(tmp_path, layout, record)) == []


def test_array_members_checked_one_by_one(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    mirror = Drawing().draw(layout)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(mirror.cell_index(), db.Trans(), db.Vector(8000, 0), db.Vector(0, 8000), 3, 1))
    record = {"top": "block", "cells": {"mirror": entry()},
              "instances": [placement("mirror", "block/mirror", x, 0.0) for x in (0.0, 16.0)]}
    only(check(write(tmp_path, layout, record)), "block/mirror at (8.000, 0.000): mirror is not listed")


def test_unlisted_mirror_is_checked_too(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    good = Drawing().draw(layout)
    broken = Drawing(name="mirror_b")
    broken.devices.remove((0, 0))
    bad = broken.draw(layout)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(good.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(bad.cell_index(), db.Trans(10000, 0)))
    record = {"top": "block", "cells": {"mirror": entry(), "mirror_b": entry()},
              "instances": [placement("mirror", "block/mirror")]}
    problems = check(write(tmp_path, layout, record))
    assert len(problems) == 2, problems
    assert all("block/mirror_b at (10.000, 0.000)" in problem for problem in problems)


def test_cell_without_matched_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("plain").shapes(layout.layer(*kit.METAL1)).insert(db.Box(0, 0, 100, 100))
    assert check(write(tmp_path, layout, {"top": "plain", "cells": {}, "instances": []})) == []
    gds = write(tmp_path, layout, None, "bare")
    with pytest.raises(Unusable, match="bare.matched.json is missing"):
        check(gds)


def test_record_given_explicitly(tmp_path):
    gds = lone(tmp_path)
    elsewhere = tmp_path / "other.json"
    elsewhere.write_text(json.dumps(lone_record()))
    (tmp_path / "case.matched.json").unlink()
    assert check(gds, elsewhere) == []


# UNUSABLE INPUT
def test_missing_gds(tmp_path):
    (tmp_path / "mirror.matched.json").write_text(json.dumps(lone_record()))
    with pytest.raises(Unusable, match="mirror.gds is missing"):
        check(tmp_path / "mirror.gds")


def test_unreadable_gds(tmp_path):
    (tmp_path / "mirror.gds").write_text("not a layout\n")
    (tmp_path / "mirror.matched.json").write_text(json.dumps(lone_record()))
    with pytest.raises(Unusable, match="mirror.gds cannot be read"):
        check(tmp_path / "mirror.gds")


def test_top_differs(tmp_path):
    record = lone_record() | {"top": "other", "instances": [placement("mirror", "other/mirror")]}
    gds = lone(tmp_path, record=record)
    with pytest.raises(Unusable, match="top cell mirror, but its record is for other"):
        check(gds)


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    Drawing().draw(layout)
    Drawing(name="spare").draw(layout)
    with pytest.raises(Unusable, match="exactly one top cell, not 2"):
        check(write(tmp_path, layout, lone_record()))


def garble(path, value):
    """Copy of the clean record with the item at path (keys and indices) set to value, or removed for None."""
    record = copy.deepcopy(lone_record())
    holder = record
    for key in path[:-1]:
        holder = holder[key]
    if value is None:
        del holder[path[-1]]
    else:
        holder[path[-1]] = value
    return record


GARBLED = {
    "no top": (("top",), None, "the record has no top"),
    "no instances": (("instances",), None, "the record has no instances"),
    "cells a list": (("cells",), [], "cells must be an object"),
    "unknown kind": (("cells", "mirror", "kind"), "cascode", "kind must be one of mirror, pair"),
    "unknown ring": (("cells", "mirror", "ring"), "nwell", "ring must be one of ntap, ptap"),
    "no rows": (("cells", "mirror", "rows"), [], "rows must be a list of at least one row"),
    "row without y1": (("cells", "mirror", "rows", 0, "y1"), None, "rows[0] has no y1"),
    "band upside down": (("cells", "mirror", "rows", 0, "y1"), 1.0, "y0 = 1 not below y1 = 1"),
    "y0 text": (("cells", "mirror", "rows", 1, "y0"), "3.0", "rows[1].y0 must be a number"),
    "y0 true": (("cells", "mirror", "rows", 1, "y0"), True, "rows[1].y0 must be a number"),
    "one slot": (("cells", "mirror", "rows", 0, "slots"), [[1.0, 1.6, "dummy"]], "at least two slots"),
    "short slot": (("cells", "mirror", "rows", 0, "slots", 1), [2.0, 2.6], "slots[1] must be [x0, x1, role]"),
    "slot backwards": (("cells", "mirror", "rows", 0, "slots", 1), [2.6, 2.0, "REF"], "x0 = 2.6 not below"),
    "slots out of order": (("cells", "mirror", "rows", 0, "slots", 2), [1.5, 1.9, "OUT"],
                           "slots[2] starts at 1.5, before the previous slot ends at 2.6"),
    "empty role": (("cells", "mirror", "rows", 0, "slots", 1), [2.0, 2.6, ""], "role must be a non-empty string"),
    "unknown cell": (("instances", 0, "cell"), "other", "instances[0].cell other is not in cells"),
    "path from elsewhere": (("instances", 0, "path"), "block/mirror", "must run from mirror to mirror"),
    "path as list": (("instances", 0, "path"), ["mirror"], "path must be a non-empty string"),
    "odd rotation": (("instances", 0, "rotation"), 45, "rotation must be one of 0, 90, 180, 270, not 45"),
    "mirror as text": (("instances", 0, "mirror"), "no", "mirror must be true or false"),
    "no x": (("instances", 0, "x"), None, "instances[0] has no x"),
    "x not finite": (("instances", 0, "x"), float("nan"), "instances[0].x must be a number"),
    "listed twice": (("instances", 1), placement("mirror", "mirror"), "lists mirror at (0, 0) a second time"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_record(tmp_path, case):
    path, value, words = GARBLED[case]
    gds = lone(tmp_path)
    record = garble(path, value) if path != ("instances", 1) else \
        lone_record() | {"instances": [placement("mirror", "mirror")] * 2}
    (tmp_path / "case.matched.json").write_text(json.dumps(record))
    with pytest.raises(Unusable) as error:
        check(gds)
    assert words in str(error.value)
    assert "case.matched.json" in str(error.value)


@pytest.mark.parametrize("text", ["", "{", "[]", "null", "{\"top\": \"mirror\", \"cells\": {}}"])
def test_record_not_a_record(tmp_path, text):
    gds = lone(tmp_path)
    (tmp_path / "case.matched.json").write_text(text)
    with pytest.raises(Unusable, match="case.matched.json"):
        check(gds)


# COMMAND LINE
def run(root, *arguments):
    return subprocess.run([sys.executable, "-m", "gibladder.layout_check", *map(str, arguments)],
                          cwd=root, capture_output=True, text=True)


def test_command_passes(root, tmp_path):
    found = run(root, lone(tmp_path))
    assert found.returncode == 0, found.stdout + found.stderr
    assert found.stdout.splitlines()[-1] == "layout_check: PASS, 1 file, no problems"


def test_command_fails_on_a_problem(root, tmp_path):
    drawing = Drawing()
    drawing.devices.remove((0, 0))
    found = run(root, lone(tmp_path, drawing))
    assert found.returncode == 1
    lines = found.stdout.splitlines()
    assert len(lines) == 2 and "mirror at (0.000, 0.000): row 0" in lines[0]
    assert lines[-1] == "layout_check: FAIL, 1 file, 1 problem"


def test_command_unusable_wins(root, tmp_path):
    drawing = Drawing()
    drawing.devices.remove((0, 0))
    found = run(root, lone(tmp_path, drawing), tmp_path / "absent.gds")
    assert found.returncode == 2
    assert "absent" in found.stdout
    assert found.stdout.splitlines()[-1] == "layout_check: FAIL, 2 files, 1 unusable, 1 problem"


def test_command_with_record(root, tmp_path):
    gds = lone(tmp_path)
    moved = tmp_path / "moved.json"
    (tmp_path / "case.matched.json").rename(moved)
    assert run(root, gds).returncode == 2
    assert run(root, "--record", moved, gds).returncode == 0
    assert run(root, "--record", moved, gds, gds).returncode == 2


def test_command_needs_a_file(root):
    assert run(root).returncode == 2


# BUILT CELLS
DAMAGE = tomllib.loads((CASES / "layout_check.toml").read_text())


def built_copy(built, tmp_path, name):
    gds = built(f"build/gds/{name}.gds")
    record = built(f"build/gds/{name}.matched.json")
    shutil.copy(gds, tmp_path / gds.name)
    shutil.copy(record, tmp_path / record.name)
    return tmp_path / gds.name, json.loads(record.read_text())


def flat(gds):
    """The built cell read back with its hierarchy flattened into the top, which is the matched cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    top.flatten(-1, True)
    return layout, top


def replace(layout, top, spec, region):
    index = layout.layer(*spec)
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def ring_of(layout, top, kind):
    """The tie polygon with a hole, and its hole, in a flattened built cell."""
    rings = [polygon for polygon in layout_check.ties(top, kind).each() if polygon.holes()]
    assert len(rings) == 1, f"{top.name}: {len(rings)} {kind} rings"
    hole = db.Polygon(list(rings[0].each_point_hole(0)))
    return rings[0], hole.bbox()


def damage(gds, record, case):
    layout, top = flat(gds)
    name = record["top"]
    matched = record["cells"][name]
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.ACTIV)))
    if case == "ring_removed":
        ring, _ = ring_of(layout, top, matched["ring"])
        replace(layout, top, kit.ACTIV, activ - db.Region(ring))
    elif case == "side_cut":
        ring, hole = ring_of(layout, top, matched["ring"])
        middle = hole.center().y
        cut = db.Box(ring.bbox().left - 10, middle - 300, hole.left, middle + 300)
        replace(layout, top, kit.ACTIV, activ - db.Region(cut))
    elif case == "dummy_removed":
        row = matched["rows"][0]
        x0, x1, _ = row["slots"][0]
        replace(layout, top, kit.ACTIV, activ - db.Region(um_box(x0, row["y0"], x1, row["y1"])))
    layout.write(str(gds))


def second_mirror(gds, record, tmp_path):
    layout = db.Layout()
    layout.read(str(gds))
    matched = layout.top_cells()[0]
    block = layout.create_cell("block")
    width = matched.bbox().width()
    for x in (0, width + 5000):
        block.insert(db.CellInstArray(matched.cell_index(), db.Trans(x, 0)))
    path = tmp_path / "block.gds"
    layout.write(str(path))
    listed = {"top": "block", "cells": record["cells"],
              "instances": [placement(matched.name, f"block/{matched.name}")]}
    (tmp_path / "block.matched.json").write_text(json.dumps(listed))
    return path, f"block/{matched.name} at ({(width + 5000) * DBU:.3f}, 0.000)"


@pytest.mark.parametrize("name", BUILT)
def test_built_record_lists_the_top(name, built, tmp_path):
    _, record = built_copy(built, tmp_path, name)
    assert record["top"] == name and name in record["cells"]
    assert [entry["path"] for entry in record["instances"]] == [name]


@pytest.mark.parametrize("name", BUILT)
def test_built_clean(name, built, tmp_path):
    gds, _ = built_copy(built, tmp_path, name)
    assert check(gds) == []


@pytest.mark.parametrize("name", BUILT)
@pytest.mark.parametrize("case", sorted(DAMAGE))
def test_built_damaged(name, case, built, tmp_path):
    gds, record = built_copy(built, tmp_path, name)
    words = [word.format(cell=name) for word in DAMAGE[case]["words"]]
    instance = f"{name} at (0.000, 0.000)"
    if case == "second_mirror":
        gds, instance = second_mirror(gds, record, tmp_path)
    elif case == "missing_gds":
        gds.unlink()
    elif case == "truncated_gds":
        gds.write_bytes(gds.read_bytes()[:gds.stat().st_size // 2])
    elif case == "garbled_record":
        del record["instances"][0]["rotation"]
        gds.with_name(f"{name}.matched.json").write_text(json.dumps(record))
    else:
        damage(gds, record, case)

    if DAMAGE[case].get("unusable"):
        with pytest.raises(Unusable) as error:
            check(gds)
        assert all(word in str(error.value) for word in words), error.value
        return
    problems = check(gds)
    assert problems, f"{case} on {name} passed"
    assert any(instance in problem and all(word in problem for word in words) for problem in problems), problems


def test_every_built_cell_passes(root, built):
    from gibladder.library import REGISTRY
    files = [built(f"build/gds/{name}.gds") for name in sorted(REGISTRY)]
    found = run(root, *files)
    assert found.returncode == 0, found.stdout + found.stderr


# LONE GUARD RING
def ring_damage(gds, case):
    layout, top = flat(gds)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*kit.ACTIV)))
    contacts = db.Region(top.begin_shapes_rec(layout.layer(*kit.CONT)))
    ring, hole = ring_of(layout, top, "ptap")
    left = db.Region(db.Box(ring.bbox().left - 10, hole.bottom, hole.left, hole.top))
    if case == "side_cut":
        middle = hole.center().y
        replace(layout, top, kit.ACTIV, activ - db.Region(db.Box(ring.bbox().left - 10, middle - 300,
                                                                  hole.left, middle + 300)))
    elif case == "contacts_removed":
        replace(layout, top, kit.CONT, contacts - left)
    elif case == "stray_contact":
        top.shapes(layout.layer(*kit.CONT)).insert(db.Box(hole.center().x - 80, hole.center().y - 80,
                                                          hole.center().x + 80, hole.center().y + 80))
    elif case == "label_renamed":
        text_layer = layout.layer(*kit.METAL1_TEXT)
        labels = [shape.text for shape in top.shapes(text_layer).each()]
        top.shapes(text_layer).clear()
        for label in labels:
            top.shapes(text_layer).insert(db.Text("VDD", label.trans))
    elif case == "device_inside":
        centre = hole.center()
        top.shapes(layout.layer(*kit.ACTIV)).insert(db.Box(centre.x - 500, centre.y - 200, centre.x + 500,
                                                            centre.y + 200))
        top.shapes(layout.layer(*kit.GATPOLY)).insert(db.Box(centre.x - 100, centre.y - 400, centre.x + 100,
                                                              centre.y + 400))
    layout.write(str(gds))


def test_built_guard_ring_clean(built, tmp_path):
    gds, record = built_copy(built, tmp_path, "guard_ring")
    assert record["ring"] == {"tie": "ptap", "net": "VSS"}
    assert check(gds) == []


@pytest.mark.parametrize("case, words", [
    ("side_cut", "ptap tie is 1 piece with 0 holes, not one closed ring"),
    ("contacts_removed", "no contacts joining it to Metal1 on its left side"),
    ("stray_contact", "1 contact off the ring"),
    ("label_renamed", "port labels are ['VDD'], where VSS alone is needed"),
    ("device_inside", "holds 1 device channel"),
])
def test_built_guard_ring_damaged(case, words, built, tmp_path):
    gds, _ = built_copy(built, tmp_path, "guard_ring")
    ring_damage(gds, case)
    problems = check(gds)
    assert len(problems) == 1 and problems[0].startswith("guard_ring: ") and words in problems[0], problems


@pytest.mark.parametrize("ring, words", [({"tie": "nokit", "net": "VSS"}, "ring.tie must be one of ntap, ptap"),
                                         ({"tie": "ptap"}, "ring has no net"),
                                         ({"tie": "ptap", "net": ""}, "ring.net must be a non-empty string")])
def test_garbled_ring_record(ring, words, built, tmp_path):
    gds, record = built_copy(built, tmp_path, "guard_ring")
    (tmp_path / "guard_ring.matched.json").write_text(json.dumps(record | {"ring": ring}))
    with pytest.raises(Unusable, match=words):
        check(gds)
