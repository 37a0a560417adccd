import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit

RECORD_SUFFIX = ".matched.json"
KINDS = ("mirror", "pair")
RINGS = ("ntap", "ptap")
ROTATIONS = (0, 90, 180, 270)
SIDES = ("left", "right", "bottom", "top")
CORNERS = (("left", "bottom"), ("right", "bottom"), ("left", "top"), ("right", "top"))
PLACEMENT_TOLERANCE = 0.5       # database units between a recorded and a found displacement
FAR = 1 << 30                   # database units, past any drawn shape


class Unusable(Exception):
    """Input that cannot be checked: a missing or unreadable GDS, or a missing or garbled record."""


# RECORD
@dataclass(frozen=True)
class Row:
    y0: float
    y1: float
    slots: tuple                # (x0, x1, role), left to right


@dataclass(frozen=True)
class Matched:
    kind: str
    ring: str
    rows: tuple


@dataclass(frozen=True)
class Placement:
    cell: str
    path: str
    x: float
    y: float
    rotation: int
    mirror: bool


@dataclass(frozen=True)
class Record:
    top: str
    cells: dict                 # cell name to Matched
    instances: tuple
    ring: tuple = None          # (tie, net) of a cell that is itself a guard ring


def record_path(gds):
    gds = Path(gds)
    return gds.with_name(gds.stem + RECORD_SUFFIX)


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Unusable(f"record {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Unusable(f"record {path} cannot be read: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise Unusable(f"record {path} is not JSON: {error}") from None
    try:
        return parse_record(data)
    except Unusable as error:
        raise Unusable(f"record {path}: {error}") from None


def parse_record(data):
    fields(data, "the record", ("top", "cells", "instances"))
    top = name(data["top"], "top")
    if not isinstance(data["cells"], dict):
        raise Unusable("cells must be an object")
    cells = {name(cell, f"cells key {cell!r}"): parse_cell(entry, f"cells.{cell}")
             for cell, entry in data["cells"].items()}
    if not isinstance(data["instances"], list):
        raise Unusable("instances must be a list")
    instances = tuple(parse_placement(entry, f"instances[{index}]", top, cells)
                      for index, entry in enumerate(data["instances"]))
    seen = set()
    for index, placement in enumerate(instances):
        if placement in seen:
            raise Unusable(f"instances[{index}] lists {placement.path} at ({placement.x:g}, {placement.y:g}) "
                           "a second time")
        seen.add(placement)
    ring = None
    if "ring" in data:
        fields(data["ring"], "ring", ("tie", "net"))
        if data["ring"]["tie"] not in RINGS:
            raise Unusable(f"ring.tie must be one of {', '.join(RINGS)}, not {data['ring']['tie']!r}")
        ring = (data["ring"]["tie"], name(data["ring"]["net"], "ring.net"))
    return Record(top, cells, instances, ring)


def parse_cell(entry, where):
    fields(entry, where, ("kind", "ring", "rows"))
    if entry["kind"] not in KINDS:
        raise Unusable(f"{where}.kind must be one of {', '.join(KINDS)}, not {entry['kind']!r}")
    if entry["ring"] not in RINGS:
        raise Unusable(f"{where}.ring must be one of {', '.join(RINGS)}, not {entry['ring']!r}")
    if not isinstance(entry["rows"], list) or not entry["rows"]:
        raise Unusable(f"{where}.rows must be a list of at least one row")
    return Matched(entry["kind"], entry["ring"],
                   tuple(parse_row(row, f"{where}.rows[{index}]") for index, row in enumerate(entry["rows"])))


def parse_row(entry, where):
    fields(entry, where, ("y0", "y1", "slots"))
    y0, y1 = number(entry["y0"], f"{where}.y0"), number(entry["y1"], f"{where}.y1")
    if y0 >= y1:
        raise Unusable(f"{where} has y0 = {y0:g} not below y1 = {y1:g}")
    if not isinstance(entry["slots"], list) or len(entry["slots"]) < 2:
        raise Unusable(f"{where}.slots must be a list of at least two slots")
    slots = []
    for index, slot in enumerate(entry["slots"]):
        here = f"{where}.slots[{index}]"
        if not isinstance(slot, list) or len(slot) != 3:
            raise Unusable(f"{here} must be [x0, x1, role]")
        x0, x1 = number(slot[0], f"{here} x0"), number(slot[1], f"{here} x1")
        role = name(slot[2], f"{here} role")
        if x0 >= x1:
            raise Unusable(f"{here} has x0 = {x0:g} not below x1 = {x1:g}")
        if slots and x0 < slots[-1][1]:
            raise Unusable(f"{here} starts at {x0:g}, before the previous slot ends at {slots[-1][1]:g}")
        slots.append((x0, x1, role))
    return Row(y0, y1, tuple(slots))


def parse_placement(entry, where, top, cells):
    fields(entry, where, ("cell", "path", "x", "y", "rotation", "mirror"))
    cell = name(entry["cell"], f"{where}.cell")
    if cell not in cells:
        raise Unusable(f"{where}.cell {cell} is not in cells")
    path = name(entry["path"], f"{where}.path")
    names = path.split("/")
    if "" in names or names[0] != top or names[-1] != cell:
        raise Unusable(f"{where}.path {path!r} must run from {top} to {cell}, names joined by /")
    rotation = number(entry["rotation"], f"{where}.rotation")
    if rotation not in ROTATIONS:
        raise Unusable(f"{where}.rotation must be one of {', '.join(map(str, ROTATIONS))}, not {rotation:g}")
    if not isinstance(entry["mirror"], bool):
        raise Unusable(f"{where}.mirror must be true or false, not {entry['mirror']!r}")
    return Placement(cell, path, number(entry["x"], f"{where}.x"), number(entry["y"], f"{where}.y"),
                     int(rotation), entry["mirror"])


def fields(entry, where, keys):
    if not isinstance(entry, dict):
        raise Unusable(f"{where} must be an object, not {type(entry).__name__}")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise Unusable(f"{where} has no {', '.join(missing)}")


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Unusable(f"{where} must be a number, not {value!r}")
    return float(value)


def name(value, where):
    if not isinstance(value, str) or not value:
        raise Unusable(f"{where} must be a non-empty string, not {value!r}")
    return value


# GDS
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unusable(f"{path} cannot be read: {error}") from None
    tops = sorted(cell.name for cell in layout.top_cells())
    if len(tops) != 1:
        raise Unusable(f"{path} must have exactly one top cell, not {len(tops)} ({', '.join(tops)})")
    return layout


def layer_region(cell, spec):
    index = cell.layout().find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def channels(cell):
    return (layer_region(cell, kit.ACTIV) & layer_region(cell, kit.GATPOLY)).merged()


def ties(cell, kind):
    activ, psd, nwell = (layer_region(cell, spec) for spec in (kit.ACTIV, kit.PSD, kit.NWELL))
    if kind == "ptap":
        return ((activ & psd) - nwell).merged()
    return ((activ & nwell) - psd).merged()


@dataclass(frozen=True)
class Occurrence:
    cell: str
    path: str
    trans: object               # db.ICplxTrans from the matched cell to the top

    def label(self, dbu):
        x, y = self.trans.disp.x * dbu, self.trans.disp.y * dbu
        text = f"{self.path} at ({x:.3f}, {y:.3f})"
        if self.trans.angle:
            text += f" r{self.trans.angle:g}"
        if self.trans.is_mirror():
            text += " mirrored"
        if self.trans.mag != 1:
            text += f" magnified {self.trans.mag:g}"
        return text

    def matches(self, placement, dbu):
        trans = self.trans
        return (self.cell == placement.cell and self.path == placement.path and trans.mag == 1
                and abs(trans.disp.x - placement.x / dbu) <= PLACEMENT_TOLERANCE
                and abs(trans.disp.y - placement.y / dbu) <= PLACEMENT_TOLERANCE
                and abs(trans.angle - placement.rotation) < 1e-9 and trans.is_mirror() == placement.mirror)


def occurrences(layout, names):
    """Every placement of the named cells under the top cell, array members one by one."""
    top = layout.top_cells()[0]
    wanted = {layout.cell(cell).cell_index() for cell in names if layout.cell(cell) is not None}
    holders = {cell.cell_index() for cell in layout.each_cell()
               if cell.cell_index() in wanted or wanted & set(cell.called_cells())}
    found = []

    def walk(cell, path, trans):
        if cell.cell_index() in wanted:
            found.append(Occurrence(cell.name, "/".join(path), trans))
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            if child.cell_index() not in holders:
                continue
            for element in instance.cell_inst.each_cplx_trans():
                walk(child, path + [child.name], trans * element)

    if top.cell_index() in holders:
        walk(top, [top.name], db.ICplxTrans())
    return found


# RING
def ring_problems(inside, tie, contacts, kind, dbu):
    """Problems of the tie ring around one instance's channels, all in top coordinates."""
    if inside.is_empty():
        return ["has no device channels"]
    closed, partial = [], []
    for polygon in tie.each():
        for hole_index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(hole_index))))
            outside = inside - hole
            if outside.is_empty():
                closed.append((hole.area(), sort_key(polygon), polygon, hole))
            elif not (inside & hole).is_empty():
                partial.append((-(inside & hole).count(), hole.area(), sort_key(polygon), outside))

    # innermost ring around every channel
    if closed:
        _, _, polygon, hole = min(closed, key=lambda entry: entry[:2])
        bare = [side for side, strip in ring_sides(polygon.bbox(), hole.bbox()).items()
                if (contacts & (db.Region(polygon) & db.Region(strip))).is_empty()]
        if bare:
            return [f"{kind} ring has no contacts on its {join(bare)} side{plural(bare)}"]
        return []

    # a ring that holds most of the channels
    if partial:
        _, _, _, outside = min(partial, key=lambda entry: entry[:3])
        first = min(outside.each(), key=sort_key).bbox()
        return [f"{kind} ring leaves {outside.count()} device channel{plural(range(outside.count()))} outside, "
                f"the first at {box_text(first, dbu)}"]
    return [f"{kind} ring is not closed ({diagnose(inside.bbox(), tie)})"]


def ring_sides(outer, hole):
    return {"left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
            "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
            "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
            "top": db.Box(hole.left, hole.top, hole.right, outer.top)}


def diagnose(extent, tie):
    """Which sides or corners of an open ring are missing, open or not joined to the rest."""
    frame = (tie.bbox() + extent).enlarged(1, 1)
    strips = {"left": db.Box(frame.left, extent.bottom, extent.left, extent.top),
              "right": db.Box(extent.right, extent.bottom, frame.right, extent.top),
              "bottom": db.Box(extent.left, frame.bottom, extent.right, extent.bottom),
              "top": db.Box(extent.left, extent.top, extent.right, frame.top)}

    # walls: pieces of one tie polygon that run the whole length of a side
    candidates = []
    for polygon in tie.each():
        region = db.Region(polygon)
        walls = {side: walls_along(region & db.Region(strip), side, extent) for side, strip in strips.items()}
        spanned = sum(1 for side in SIDES if not walls[side].is_empty())
        candidates.append((-spanned, -polygon.area(), sort_key(polygon), region, walls))
    best = min(candidates, key=lambda entry: entry[:3]) if candidates else None
    if best is None or best[0] == 0:
        return "left, right, bottom and top sides missing"
    _, _, _, region, walls = best

    missing, opened, loose = [], [], []
    for side in SIDES:
        if not walls[side].is_empty():
            continue
        if any(not entry[4][side].is_empty() for entry in candidates):
            loose.append(side)
        elif not (tie & db.Region(strips[side])).is_empty():
            opened.append(side)
        else:
            missing.append(side)
    parts = [f"{join(sides)} side{plural(sides)} {state}"
             for sides, state in ((missing, "missing"), (opened, "open"), (loose, "not joined to the rest"))
             if sides]
    if parts:
        return ", ".join(parts)

    # every side is there, so the gap is at a corner
    corners = []
    for across, along in CORNERS:
        bend = db.Region(strips[across]) + db.Region(strips[along]) + \
            db.Region(corner_box(frame, extent, across, along))
        pieces = (region & bend).merged()
        if not any(not db.Region(piece).interacting(walls[across]).is_empty()
                   and not db.Region(piece).interacting(walls[along]).is_empty() for piece in pieces.each()):
            corners.append(f"{along}-{across}")
    if corners:
        return f"open at the {join(corners)} corner{plural(corners)}"
    return "no hole holds every channel"


def walls_along(region, side, extent):
    low, high = (extent.bottom, extent.top) if side in ("left", "right") else (extent.left, extent.right)
    walls = db.Region()
    for piece in region.merged().each():
        box = piece.bbox()
        start, end = (box.bottom, box.top) if side in ("left", "right") else (box.left, box.right)
        if start <= low and end >= high:
            walls.insert(piece)
    return walls


def corner_box(frame, extent, across, along):
    x0, x1 = (frame.left, extent.left) if across == "left" else (extent.right, frame.right)
    y0, y1 = (frame.bottom, extent.bottom) if along == "bottom" else (extent.top, frame.top)
    return db.Box(x0, y0, x1, y1)


def sort_key(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top)


def join(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def plural(items):
    return "s" if len(items) > 1 else ""


def counted(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def box_text(box, dbu):
    return f"x {box.left * dbu:.3f} to {box.right * dbu:.3f}, y {box.bottom * dbu:.3f} to {box.top * dbu:.3f}"


def ring_cell_problems(top, tie_kind, net):
    """A lone guard ring: one closed tie ring under one closed Metal1 ring, contacts on every side joining
    them, its port label on the metal, and no device."""
    problems = []
    tie, metal = ties(top, tie_kind), layer_region(top, kit.METAL1).merged()
    contacts = layer_region(top, kit.CONT)
    for what, region in ((f"{tie_kind} tie", tie), ("Metal1", metal)):
        shapes = list(region.each())
        if len(shapes) != 1 or shapes[0].holes() != 1:
            holes = sum(shape.holes() for shape in shapes)
            problems.append(f"{what} is {counted(len(shapes), 'piece')} with {counted(holes, 'hole')}, "
                            "not one closed ring")
    if problems:
        return problems

    polygon = next(tie.each())
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    bare = [side for side, strip in ring_sides(polygon.bbox(), hole.bbox()).items()
            if (contacts & tie & metal & db.Region(strip)).is_empty()]
    if bare:
        problems.append(f"{tie_kind} ring has no contacts joining it to Metal1 on its {join(bare)} "
                        f"side{plural(bare)}")
    stray = contacts - (tie & metal)
    if not stray.is_empty():
        problems.append(f"{counted(stray.count(), 'contact')} off the ring, the first at "
                        f"{box_text(min(stray.each(), key=sort_key).bbox(), top.layout().dbu)}")

    index = top.layout().find_layer(*kit.METAL1_TEXT)
    labels = [] if index is None else [shape.text for shape in top.shapes(index).each() if shape.is_text()]
    names = sorted({label.string for label in labels})
    if names != [net]:
        problems.append(f"port labels are {names}, where {net} alone is needed")
    elif any(metal.interacting(db.Region(db.Box(label.trans.disp, label.trans.disp).enlarged(1, 1))).is_empty()
             for label in labels):
        problems.append(f"the {net} label lies off the Metal1 ring")
    if not channels(top).is_empty():
        problems.append(f"holds {counted(channels(top).count(), 'device channel')}")
    return problems


# ROWS
def row_problems(matched, own, dbu):
    """Problems of the dummies of each row, in the matched cell's own coordinates."""
    problems = []
    for number, row in enumerate(matched.rows):
        y0, y1 = round(row.y0 / dbu), round(row.y1 / dbu)
        where = f"row {number} (y {row.y0:.3f} to {row.y1:.3f})"
        for end, slot in (("left", row.slots[0]), ("right", row.slots[-1])):
            if slot[2] != "dummy":
                problems.append(f"{where} has {slot[2]}, not a dummy, recorded at its {end} end")
        last = len(row.slots) - 1
        for index, (x0, x1, role) in enumerate(row.slots):
            if role != "dummy":
                continue
            box = db.Box(round(x0 / dbu), y0, round(x1 / dbu), y1)
            if (own & db.Region(box)).is_empty():
                place = {0: "left end", last: "right end"}.get(index, f"slot {index} (x {x0:.3f} to {x1:.3f})")
                problems.append(f"{where} has lost the dummy at its {place}")

        # no device beyond the end dummies
        start, stop = round(row.slots[0][0] / dbu), round(row.slots[-1][1] / dbu)
        for end, box in (("left", db.Box(-FAR, y0, start, y1)), ("right", db.Box(stop, y0, FAR, y1))):
            beyond = own & db.Region(box)
            if not beyond.is_empty():
                edge = beyond.bbox()
                problems.append(f"{where} has a channel at x {edge.left * dbu:.3f} to {edge.right * dbu:.3f}, "
                                f"beyond the dummy at its {end} end")
    return problems


# CHECK
def check(gds, record=None):
    """Problems of one GDS, one line each; raises Unusable on input that cannot be checked."""
    gds = Path(gds)
    layout = read_layout(gds)
    record = read_record(record if record is not None else record_path(gds))
    top = layout.top_cells()[0]
    if top.name != record.top:
        raise Unusable(f"{gds} has top cell {top.name}, but its record is for {record.top}")
    dbu = layout.dbu

    found = occurrences(layout, record.cells)
    problems = []
    listed = [placement for placement in record.instances
              if not any(occurrence.matches(placement, dbu) for occurrence in found)]
    for placement in listed:
        turn = f" r{placement.rotation}" if placement.rotation else ""
        turn += " mirrored" if placement.mirror else ""
        problems.append(f"{placement.path} at ({placement.x:.3f}, {placement.y:.3f}){turn}: "
                        "listed in the record but not found in the GDS")

    tie = {kind: ties(top, kind) for kind in RINGS}
    contacts = layer_region(top, kit.CONT)
    own = {cell: channels(layout.cell(cell)) for cell in {occurrence.cell for occurrence in found}}
    for occurrence in found:
        label = occurrence.label(dbu)
        matched = record.cells[occurrence.cell]
        if not any(occurrence.matches(placement, dbu) for placement in record.instances):
            problems.append(f"{label}: {occurrence.cell} is not listed in the record")
        inside = own[occurrence.cell].transformed(occurrence.trans)
        problems += [f"{label}: {problem}" for problem in ring_problems(inside, tie[matched.ring], contacts,
                                                                         matched.ring, dbu)]
        problems += [f"{label}: {problem}" for problem in row_problems(matched, own[occurrence.cell], dbu)]
    if record.ring:
        problems += [f"{top.name}: {problem}" for problem in ring_cell_problems(top, *record.ring)]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibladder.layout_check",
                                     description="Guard rings and end dummies of the matched cells in built GDS.")
    parser.add_argument("gds", nargs="+", help="GDS files, each with its record beside it")
    parser.add_argument("--record", help=f"record of a single GDS, instead of the CELL{RECORD_SUFFIX} beside it")
    arguments = parser.parse_args(argv)
    if arguments.record and len(arguments.gds) != 1:
        parser.error("--record needs exactly one GDS")

    problems = unusable = 0
    for gds in arguments.gds:
        try:
            found = check(gds, arguments.record)
        except Unusable as error:
            print(f"{gds}: unusable: {error}")
            unusable += 1
            continue
        for problem in found:
            print(f"{gds}: {problem}")
        problems += len(found)

    files = f"{len(arguments.gds)} file{plural(arguments.gds)}"
    if unusable:
        print(f"layout_check: FAIL, {files}, {unusable} unusable, {problems} problem{plural(range(problems))}")
        return 2
    if problems:
        print(f"layout_check: FAIL, {files}, {problems} problem{plural(range(problems))}")
        return 1
    print(f"layout_check: PASS, {files}, no problems")
    return 0


if __name__ == "__main__":
    sys.exit(main())
