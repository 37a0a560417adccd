from dataclasses import dataclass

from .. import kit
from ..cell import Composite, lookup, register
from ..layout import box, pin
from ..primitives.diff_pair import DiffPair
from ..primitives.mirror_array import MirrorArray
from ..primitives.stack import ROW
from ..rows import LINE, PAD, Row, Wiring, centre_y, frame, leaf, one_box, place_instances, snap

# FLOORPLAN, um
STRAP = 1.0                     # VSS strap along the bottom, VDD strap along the top
CAP = (1.2, 1.5)                # bias decoupler origin; its TOP bus is IBIAS, its BOT bus VSS
ARRAYS_X = 25.0                 # left edge of the bias mirror, the pair and the latch row
ARRAY_GAP = 1.0                 # between the bias mirror and the pair, and between the pair and the load
SPINE = (0.2, 0.8)              # VSS spine up the left edge to the decoupler's BOT bus
EDGE = 1.4                      # load mirror to the right edge, for the VDD spine
FINGER = 0.25                   # half width of a Metal1 finger from a ring or rail to a strap

# ROUTES: Metal4 levels and columns, um from the block origin
TAIL_LEVEL = 9.0                # above the bias mirror's straps, under the pair
X_LEVEL = 18.2
DP_LEVEL = 19.0
INP_LEVEL = 12.5
INN_LEVEL = 13.3
IBIAS_COLUMN = 30.18            # on the latch row's BIAS pin
X_COLUMN = 32.5                 # on the latch row's X track
RST_COLUMN = 37.0
OUT_COLUMN = 41.5


@dataclass(frozen=True)
class ThresholdLatch(Composite):
    """Dynamic threshold-detecting latch (Katic et al., Fig. 9) with its reset and output driver.

    During reset X is precharged and Y cleared. Afterwards the threshold stage raises Y once X falls far enough
    to beat its current sink, and the NAND pair holds P high, so OUT stays low until the next reset.
    """

    name: str = "threshold_latch"

    ports = ("X", "BIAS", "RST_B", "OUT", "VDD", "VSS")
    directions = {"X": "INPUT", "BIAS": "INPUT", "RST_B": "INPUT", "OUT": "OUTPUT"}

    def netlist(self):
        return [("XR", "pulse_inverter", ("RST_B", "RST")),
                ("XE", "reset_pair", ("RST", "Y", "RST_B", "X")),
                ("XT", "threshold_stage", ("BIAS", "X", "Y")),
                ("XY", "pulse_inverter", ("Y", "YB")),
                ("XS", "latch_nand", ("Q", "YB", "P")),
                ("XQ", "latch_nand", ("RST_B", "P", "Q")),
                ("XO", "bank_predriver", ("P", "OUT"))]

    def draw(self, layout):
        top = layout.create_cell(self.name)
        row = Row(top, ROW)
        for name, cell, nets in self.netlist():
            row.put(name, cell, nets)
        for net in ("RST_B", "X", "BIAS", "OUT"):
            row.route(net, port=True)
        for net in ("RST", "Y", "YB", "P", "Q"):
            row.route(net)
        row.finish()
        return top


@dataclass(frozen=True)
class Comparator(Composite):
    """NMOS-input preamplifier with a mirror load, its bias mirror and decoupler, and the threshold latch."""

    name: str = "comparator"

    ports = ("INP", "INN", "RST_B", "IBIAS", "OUT", "VDD", "VSS")
    directions = {"INP": "INPUT", "INN": "INPUT", "RST_B": "INPUT", "IBIAS": "INPUT", "OUT": "OUTPUT"}

    def netlist(self):
        return [("XB", "comparator_bias", ("IBIAS", "TAIL")),
                ("XP", "comparator_pair", ("INP", "INN", "DP", "X", "TAIL")),
                ("XL", "comparator_load", ("DP", "X")),
                ("XC", "cmim_array", ("IBIAS", "VSS")),
                ("XD", "threshold_latch", ("X", "IBIAS", "RST_B", "OUT"))]

    # LAYOUT
    def plan(self, layout):
        cells = {cell: leaf(layout, cell) for _, cell, _ in self.netlist()}
        size = {name: frame(cell) for name, cell in cells.items()}
        ports = {name: one_box(cell) for name, cell in cells.items()}
        origin = {"XC": CAP, "XB": (ARRAYS_X, CAP[1])}
        pair_y = snap(CAP[1] + size["comparator_bias"][1] + ARRAY_GAP)
        origin["XP"] = (ARRAYS_X, pair_y)
        origin["XL"] = (snap(ARRAYS_X + size["comparator_pair"][0] + ARRAY_GAP), pair_y)

        # the latch row's VSS rail on the decoupler's BOT bus
        latch_y = snap(CAP[1] + ports["cmim_array"]["BOT"][1])
        if latch_y < pair_y + max(size["comparator_pair"][1], size["comparator_load"][1]) + 0.5:
            raise ValueError(f"{self.name}: the latch row at {latch_y} um overlaps the pair or the load")
        origin["XD"] = (ARRAYS_X, latch_y)
        width = snap(origin["XL"][0] + size["comparator_load"][0] + EDGE)
        height = snap(latch_y + ROW + 0.4 + STRAP)
        return Floorplan(cells, size, ports, origin, width, height,
                         {name: cell for name, cell, _ in self.netlist()})

    def draw(self, layout):
        top = layout.create_cell(self.name)
        plan = self.plan(layout)
        place_instances(top, self.netlist(), plan.cells, plan.origin)
        router = Router(top, plan)
        router.supplies()
        router.bias()
        router.preamplifier()
        router.latch()
        box(top, kit.PR_BOUNDARY, 0, 0, plan.width, plan.height)
        return top

    def matched(self, layout):
        plan = self.plan(layout)
        record = {"cells": {}, "instances": []}
        for name, cell in (("XB", "comparator_bias"), ("XP", "comparator_pair"), ("XL", "comparator_load")):
            found = lookup(cell).matched(layout)
            record["cells"].update(found["cells"])
            x, y = plan.origin[name]
            record["instances"] += [{**entry, "path": f"{self.name}/{entry['path']}", "x": round(entry["x"] + x, 3),
                                     "y": round(entry["y"] + y, 3)} for entry in found["instances"]]
        return record


@dataclass
class Floorplan:
    cells: dict
    size: dict
    ports: dict
    origin: dict
    width: float
    height: float
    placed: dict                # instance to its cell

    def at(self, instance, port):
        x0, y0, x1, y1 = self.ports[self.placed[instance]][port]
        x, y = self.origin[instance]
        return (x0 + x, y0 + y, x1 + x, y1 + y)

    def frame_of(self, instance):
        width, height = self.size[self.placed[instance]]
        x, y = self.origin[instance]
        return (x, y, x + width, y + height)


class Router(Wiring):
    """The block's wiring: Metal3 straps and spines for the supplies, Metal4 levels and columns between the
    arrays' Metal3 straps and the latch row's Metal3 tracks."""

    def strap_x(self, instance, port):
        shape = self.plan.at(instance, port)
        return snap((shape[0] + shape[2]) / 2)

    # SUPPLIES
    def supplies(self):
        plan, top = self.plan, self.top
        pin(top, "Metal3", "VSS", 0, 0, plan.width, STRAP)
        pin(top, "Metal3", "VDD", 0, plan.height - STRAP, plan.width, plan.height)

        # VSS spine to the decoupler's BOT bus, which also takes the latch row's VSS rail
        bus = plan.at("XC", "BOT")
        box(top, kit.METAL3, SPINE[0], 0, SPINE[1], bus[3])
        box(top, kit.METAL3, SPINE[0], bus[1], bus[0] + 0.1, bus[3])
        rail = plan.at("XD", "VSS")
        box(top, kit.METAL3, bus[2] - 0.1, bus[1], rail[0] - 0.2, bus[3])
        box(top, kit.METAL1, rail[0] - 1.0, rail[1], rail[0] + 0.1, rail[3])
        self.stack(rail[0] - 0.6, centre_y(rail), ("Metal1", "Metal2", "Metal3"))

        # bias mirror ring down to the VSS strap, and up to the pair's ring
        bias = plan.frame_of("XB")
        pair = plan.frame_of("XP")
        ring = plan.at("XB", "VSS")
        for x in (bias[0] + 1.0, (bias[0] + bias[2]) / 2, bias[2] - 1.0):
            box(top, kit.METAL1, x - FINGER, STRAP / 2 - 0.2, x + FINGER, ring[1] + 0.3)
            self.stack(x, STRAP / 2, ("Metal1", "Metal2", "Metal3"))
        for x in (pair[0] + 1.0, (pair[0] + pair[2]) / 2, pair[2] - 1.0):
            box(top, kit.METAL1, x - FINGER, bias[3] - 0.3, x + FINGER, pair[1] + 0.3)

        # load mirror ring to a VDD spine up the right edge
        load = plan.frame_of("XL")
        spine_x = snap(plan.width - EDGE / 2)
        box(top, kit.METAL3, spine_x - 0.3, load[1] + 0.5, spine_x + 0.3, plan.height)
        for y in (load[1] + 2.0, (load[1] + load[3]) / 2, load[3] - 2.0):
            box(top, kit.METAL1, load[2] - 0.6, y - FINGER, spine_x + 0.3, y + FINGER)
            self.stack(spine_x, y, ("Metal1", "Metal2", "Metal3"))

        # latch row's VDD rail up past the row to the VDD strap
        rail = plan.at("XD", "VDD")
        row = plan.frame_of("XD")
        for x in (row[0] + 1.5, row[0] + 8.0, row[2] - 1.5):
            box(top, kit.METAL1, x - FINGER, rail[1], x + FINGER, plan.height - STRAP / 2 + 0.2)
            self.stack(x, plan.height - STRAP / 2, ("Metal1", "Metal2", "Metal3"))

    # IBIAS: decoupler TOP bus, bias mirror REF, latch row BIAS, and the port at the bottom edge
    def bias(self):
        plan, top = self.plan, self.top
        bus = plan.at("XC", "TOP")
        ref = plan.at("XB", "REF")
        box(top, kit.METAL3, bus[2] - 0.1, bus[1], ref[2], bus[3])
        box(top, kit.METAL3, ref[0], bus[1], ref[2], ref[1] + 0.2)
        level = centre_y(bus)
        self.stack(IBIAS_COLUMN, level, ("Metal3", "Metal4"))
        target = plan.at("XD", "BIAS")
        if not target[0] + PAD[0] <= IBIAS_COLUMN <= target[2] - PAD[0]:
            raise ValueError(f"the IBIAS column at {IBIAS_COLUMN} um misses the latch row's BIAS pin")
        self.stack(IBIAS_COLUMN, centre_y(target), ("Metal3", "Metal4"))
        self.vertical(kit.METAL4, IBIAS_COLUMN, 0, centre_y(target))
        pin(top, "Metal4", "IBIAS", IBIAS_COLUMN - LINE, 0, IBIAS_COLUMN + LINE, STRAP)

    # PAIR, LOAD AND BIAS
    def preamplifier(self):
        plan, top = self.plan, self.top

        # TAIL: the pair's strap down past its ring, over to the bias mirror's output strap
        tail_x, out_x = self.strap_x("XP", "TAIL"), self.strap_x("XB", "OUT0")
        tail, output = plan.at("XP", "TAIL"), plan.at("XB", "OUT0")
        box(top, kit.METAL3, tail[0], TAIL_LEVEL - 0.2, tail[2], tail[1] + 0.2)
        box(top, kit.METAL3, output[0], output[3] - 0.2, output[2], TAIL_LEVEL + 0.2)
        self.stack(tail_x, TAIL_LEVEL, ("Metal3", "Metal4"))
        self.stack(out_x, TAIL_LEVEL, ("Metal3", "Metal4"))
        self.horizontal(kit.METAL4, TAIL_LEVEL, tail_x, out_x, half=LINE)

        # DP and X across to the load, X also up to the latch row
        for level, pair_port, load_port in ((DP_LEVEL, "DP", "REF"), (X_LEVEL, "DN", "OUT0")):
            xs = [self.strap_x("XP", pair_port), self.strap_x("XL", load_port)]
            for x in xs:
                self.stack(x, level, ("Metal3", "Metal4"))
            self.horizontal(kit.METAL4, level, X_COLUMN if pair_port == "DN" else xs[0], xs[1], half=LINE)
        target = plan.at("XD", "X")
        self.stack(X_COLUMN, centre_y(target), ("Metal3", "Metal4"))
        self.vertical(kit.METAL4, X_COLUMN, X_LEVEL, centre_y(target))

        # INP and INN out to the right edge
        for level, port in ((INP_LEVEL, "INP"), (INN_LEVEL, "INN")):
            x = self.strap_x("XP", port)
            self.stack(x, level, ("Metal3", "Metal4"))
            self.horizontal(kit.METAL4, level, x, plan.width - PAD[0], half=LINE)
            pin(top, "Metal4", port, plan.width - 1.0, level - LINE, plan.width, level + LINE)

    # LATCH ROW PORTS: RST_B and OUT up to the top edge
    def latch(self):
        plan, top = self.plan, self.top
        for column, port in ((RST_COLUMN, "RST_B"), (OUT_COLUMN, "OUT")):
            target = plan.at("XD", port)
            if not target[0] + PAD[0] <= column <= target[2] - PAD[0]:
                raise ValueError(f"the {port} column at {column} um misses the latch row's {port} track")
            self.stack(column, centre_y(target), ("Metal3", "Metal4"))
            self.vertical(kit.METAL4, column, centre_y(target), plan.height)
            pin(top, "Metal4", port, column - LINE, plan.height - STRAP, column + LINE, plan.height)


# IBIAS is 2.5 uA into one unit, so the tail's six units give 15 uA and each device carries 1.25 uA.
register(MirrorArray(name="comparator_bias", device="nmos", width=1.0, length=1.0, reference=1, outputs=(6,),
                     rows=2))
register(DiffPair(name="comparator_pair", width=1.0, length=1.0, units=1, rows=2))
register(MirrorArray(name="comparator_load", device="pmos", width=2.0, length=0.5, reference=1, outputs=(1,),
                     rows=2))
register(ThresholdLatch())
register(Comparator())
