from dataclasses import dataclass

import klayout.db as db

from .. import kit
from ..cell import Composite, count, lookup, register
from ..layout import DBU, box, new_layout, pin, place, region, to_dbu
from ..lef import pins as pin_boxes
from ..primitives.stack import PTAP, RAIL, ROW
from ..rows import PAD, Row, leaf, snap, stack, transformed, via
from .reference_time_generator import ReferenceTimeGenerator

# METAL4 LINES OF THE LATCH ROW, um; each latch takes its IN, OUT and PRE_B on these tracks
IN_TRACK = 1.12                 # the input tree's last level
TREE_TRACKS = (1.96, 2.38, 2.80)        # the levels above it, from the leaves up
OUT_TRACK = 3.64
PRE_TRACK = 4.06
CK_HEAD_TRACK = 3.22            # the capture clock leaves the head here for the flip-flop row
LINE = 0.10                     # half width of a Metal4 line
PATCH = 0.375                   # half length of a Metal4 piece under a stacked via, for the area rule
RISER = 0.145                   # half width of a Metal5 riser, as wide as its via pads
STRAP = 1.2                     # VSS strap at each end of the block
HEAD_GAP = 1.0                  # from the head to the first latch, past the n-well notch rule

# CELLS IN PARALLEL at each stage from the precharge NAND to PRE_B
PRECHARGE_NANDS = 3
PRECHARGE_PREDRIVERS = 4
PRECHARGE_DRIVERS = 4


@dataclass(frozen=True)
class LatchBank(Composite):
    name: str = "latch_bank"
    taps: int = count(16, 2, 16)
    precharge_delay: int = count(3, 1, 7)       # inverter stages that set the precharge pulse width

    def check(self):
        if self.taps & (self.taps - 1):
            raise ValueError(f"taps = {self.taps} is not a power of two; the input pulse tree is binary")
        if self.precharge_delay % 2 == 0:
            raise ValueError(f"precharge_delay = {self.precharge_delay} is even; the delay path must invert "
                             "CLK_REF")

    def references(self):
        return [f"REF[{index}]" for index in reversed(range(self.taps))]

    def outputs(self):
        return [f"D[{index}]" for index in reversed(range(self.taps))]

    @property
    def ports(self):
        return ("CLK_REF", "CLK_SMPL", "IN_PULSE", *self.references(), *self.outputs(), "VDD", "VSS")

    @property
    def directions(self):
        return {"CLK_REF": "INPUT", "CLK_SMPL": "INPUT", "IN_PULSE": "INPUT",
                **{name: "INPUT" for name in self.references()}, **{name: "OUTPUT" for name in self.outputs()}}

    def netlist(self):
        found = []

        # PRECHARGE PULSE, active low from the rising edge of CLK_REF
        # At ss and -40 C the short-channel drivers are as slow as at 125 C while the ladder is faster, so PRE_B
        # has the least time there. The parallel drivers keep every edge short enough that the pulse reaches
        # the rail, and only the last delay stage has the long channel, so the pulse is no wider than it must be.
        source = "CLK_REF"
        for step in range(1, self.precharge_delay + 1):
            kind = "inverter_tap" if step == self.precharge_delay else "pulse_inverter"
            found.append((f"XPD{step}", kind, (source, f"PD{step}")))
            source = f"PD{step}"
        for prefix, cell, nets, copies in (("XPN", "pulse_nand", (source, "CLK_REF", "PN"), PRECHARGE_NANDS),
                                           ("XPB", "bank_predriver", ("PN", "PB"), PRECHARGE_PREDRIVERS),
                                           ("XPO", "bank_driver", ("PB", "PRE_B"), PRECHARGE_DRIVERS)):
            found += [(f"{prefix}{copy}", cell, nets) for copy in range(1, copies + 1)]

        # CAPTURE CLOCK
        found += [("XCB", "bank_predriver", ("CLK_SMPL", "CB")),
                  ("XCO", "bank_driver", ("CB", "CK"))]

        # LATCHES AND FLIP-FLOPS
        for index in reversed(range(self.taps)):
            found.append((f"XL{index}", "nand_latch", ("IN_PULSE", f"REF[{index}]", "PRE_B", f"L{index}")))
            found.append((f"XF{index}", "dff", (f"L{index}", "CK", f"D[{index}]")))
        return found

    def draw(self, layout):
        top = layout.create_cell(self.name)
        instances = {name: (cell, nets) for name, cell, nets in self.netlist()}
        latch, flop = leaf(layout, "nand_latch"), leaf(layout, "dff")
        latch_pins, flop_pins = centres(latch), centres(flop)
        latch_width = region(latch, kit.PR_BOUNDARY).bbox().width() * DBU
        flop_width = region(flop, kit.PR_BOUNDARY).bbox().width() * DBU
        for port, track in (("IN", IN_TRACK), ("OUT", OUT_TRACK), ("PRE_B", PRE_TRACK)):
            if abs(latch_pins[port][1] - track) > 1e-6:
                raise ValueError(f"nand_latch has {port} at y = {latch_pins[port][1]}, not on its track {track}")

        # HEAD: precharge pulse and capture clock drivers
        head = layout.create_cell(f"{self.name}_head")
        row = Row(head, ROW)
        for name in [name for name in instances if not name.startswith(("XL", "XF"))]:
            row.put(name, *instances[name])
        for net in [f"PD{step}" for step in range(1, self.precharge_delay + 1)] + ["PN", "PB", "CB"]:
            row.route(net)
        row.route("PRE_B", PRE_TRACK)
        row.route("CK", CK_HEAD_TRACK)
        row.route("CLK_REF")
        row.route("CLK_SMPL")
        head_width = row.finish()
        place(top, head, STRAP, 0)
        segments = {net: [(line, low + STRAP, high + STRAP) for line, low, high in found]
                    for net, found in row.placed.items()}

        # PLACEMENT, each latch under its reference output of the ladder
        references = reference_centres(self.taps)
        first = STRAP + head_width + HEAD_GAP
        origin = snap(max(0.0, first - references[0] + latch_pins["REF"][0]))
        latches, flops = [], []
        for slot, reference in enumerate(references):
            x = snap(origin + reference - latch_pins["REF"][0])
            latches.append(db.Trans(0, False, to_dbu(x), 0))
            riser = x + latch_pins["OUT"][0]
            flops.append(db.Trans(0, True, to_dbu(snap(riser - flop_pins["D"][0])), to_dbu(2 * ROW)))
        for transform in latches:
            top.insert(db.CellInstArray(latch.cell_index(), transform))
        for transform in flops:
            top.insert(db.CellInstArray(flop.cell_index(), transform))
        right = max(latches[-1].disp.x * DBU + latch_width, flops[-1].disp.x * DBU + flop_width)
        total = snap(right + STRAP)

        def at(transform, pins, port):
            x, y, _ = pins[port]
            point = transform * db.Point(to_dbu(x), to_dbu(y))
            return point.x * DBU, point.y * DBU

        # PRECHARGE LINE
        pre = [at(transform, latch_pins, "PRE_B") for transform in latches]
        line, low, high = segments["PRE_B"][0]
        start = (low + high) / 2
        self.line(top, kit.METAL4, start, pre[-1][0], PRE_TRACK)
        self.stack(top, start, PRE_TRACK, ("Metal3", "Metal4"))
        for x, y in pre:
            self.stack(top, x, y, ("Metal3", "Metal4"))

        # CAPTURE CLOCK, risen from the head to a line over every flip-flop's CLK
        line, low, high = segments["CK"][0]
        riser = snap((low + high) / 2)
        clocks = [at(transform, flop_pins, "CLK") for transform in flops]
        level = clocks[0][1]
        self.stack(top, riser, CK_HEAD_TRACK, ("Metal3", "Metal4", "Metal5"))
        self.rise(top, riser, CK_HEAD_TRACK, level)
        self.stack(top, riser, level, ("Metal4", "Metal5"))
        self.line(top, kit.METAL4, min(riser, clocks[0][0]), clocks[-1][0], level)
        for x, y in clocks:
            self.stack(top, x, y, ("Metal3", "Metal4"))

        # LATCH OUTPUTS to the flip-flops above
        for latch_at, flop_at in zip(latches, flops):
            (x, y), (x_flop, y_flop) = at(latch_at, latch_pins, "OUT"), at(flop_at, flop_pins, "D")
            if abs(x - x_flop) > 1e-6:
                raise ValueError(f"latch output at x = {x} and flip-flop input at x = {x_flop} do not line up")
            self.stack(top, x, y, ("Metal3", "Metal4", "Metal5"))
            self.stack(top, x, y_flop, ("Metal3", "Metal4", "Metal5"))
            self.rise(top, x, y, y_flop)

        # INPUT PULSE TREE: every latch sees the same length of Metal4 and Metal5 from the root
        leaves = [at(transform, latch_pins, "IN")[0] for transform in latches]
        for x in leaves:
            self.stack(top, x, IN_TRACK, ("Metal3", "Metal4"))
        level_y, levels = IN_TRACK, iter(TREE_TRACKS)
        while len(leaves) > 1:
            pairs = [(leaves[index], leaves[index + 1]) for index in range(0, len(leaves), 2)]
            for left, right in pairs:
                self.line(top, kit.METAL4, left, right, level_y)
            leaves = [(left + right) / 2 for left, right in pairs]
            if len(leaves) > 1:
                next_y = next(levels)
                for x in leaves:
                    self.stack(top, x, level_y, ("Metal4", "Metal5"))
                    self.rise(top, x, level_y, next_y)
                    self.stack(top, x, next_y, ("Metal4", "Metal5"))
                level_y = next_y
        root = snap(leaves[0])
        pin(top, "Metal4", "IN_PULSE", root - 0.3, level_y - LINE, root + 0.3, level_y + LINE)

        # RAILS, WELLS AND STRAPS over both rows and the gaps between cells
        vdd = latch_pins["VDD"][2][1]
        box(top, kit.METAL1, 0, 0, total, RAIL)
        box(top, kit.METAL1, 0, 2 * ROW - RAIL, total, 2 * ROW)
        box(top, kit.METAL1, 0, vdd, total, 2 * ROW - vdd)
        # The n-well band starts where the well of the tallest NMOS does; a lower edge would take in the N+
        # of a wider NMOS elsewhere in the row and tie it to VDD.
        kinds = {cell for name in ("nand_latch", "dff") for _, cell, _ in lookup(name).netlist()}
        kinds |= {instances[name][0] for name in row.owners}
        low = max(region(leaf(layout, name), kit.NWELL).bbox().bottom * DBU for name in kinds)
        box(top, kit.NWELL, 0, low, total, 2 * ROW - low)
        box(top, kit.PSD, 0, (RAIL - PTAP) / 2 - 0.03, total, (RAIL + PTAP) / 2 + 0.03)
        box(top, kit.PSD, 0, 2 * ROW - (RAIL + PTAP) / 2 - 0.03, total, 2 * ROW - (RAIL - PTAP) / 2 + 0.03)
        for x in (STRAP / 2, total - STRAP / 2):
            place(top, via(layout, "Metal1", "Metal2"), x, RAIL / 2)
            place(top, via(layout, "Metal1", "Metal2"), x, 2 * ROW - RAIL / 2)
            box(top, kit.METAL2, x - PAD[0], RAIL / 2 - PAD[1], x + PAD[0], 2 * ROW - RAIL / 2 + PAD[1])

        # PORTS
        for net in ("CLK_REF", "CLK_SMPL"):
            line, low, high = segments[net][0]
            pin(top, "Metal3", net, low, line - PAD[1], high, line + PAD[1])
        for index, transform in zip(reversed(range(self.taps)), latches):
            pin(top, "Metal3", f"REF[{index}]", *transformed(latch_pins["REF"][2], transform))
        for index, transform in zip(reversed(range(self.taps)), flops):
            pin(top, "Metal3", f"D[{index}]", *transformed(flop_pins["Q"][2], transform))
        pin(top, "Metal1", "VSS", 0, 0, total, RAIL)
        pin(top, "Metal1", "VDD", 0, vdd, total, vdd + RAIL)
        box(top, kit.PR_BOUNDARY, 0, 0, total, 2 * ROW)
        return top

    @staticmethod
    def line(top, metal, x0, x1, y):
        low, high = sorted((x0, x1))
        box(top, metal, snap(low) - PAD[0], y - LINE, snap(high) + PAD[0], y + LINE)

    @staticmethod
    def rise(top, x, y0, y1):
        low, high = sorted((y0, y1))
        box(top, kit.METAL5, snap(x) - RISER, low - PAD[1], snap(x) + RISER, high + PAD[1])

    @staticmethod
    def stack(top, x, y, metals):
        stack(top, x, y, metals, (PATCH, LINE))


def centres(cell):
    """Each pin of a drawn cell as (x, y, box) in um, the via spot at the middle of its one box."""
    found = {}
    for port, boxes in pin_boxes(cell).items():
        (_, area), = boxes
        shape = tuple(value * DBU for value in (area.left, area.bottom, area.right, area.top))
        found[port] = (snap((shape[0] + shape[2]) / 2), snap((shape[1] + shape[3]) / 2), shape)
    return found


def reference_centres(taps):
    """x of the middle of each REF pin of the reference_time_generator, REF[taps-1] first."""
    layout = new_layout()
    generator = ReferenceTimeGenerator(taps=taps)
    drawn = generator.draw(layout)
    found = centres(drawn)
    return [found[name][0] for name in generator.references()]


register(LatchBank())
