from dataclasses import dataclass

import klayout.db as db

from .. import kit
from ..cell import Composite, count, lookup, register
from ..layout import DBU, boundary, box, pin, place, region, to_dbu, via1, via2
from ..lef import pins as pin_boxes
from ..primitives.stack import PTAP, RAIL

# ROUTING, um
TRACK_PITCH = 0.42              # Metal3 0.20 wide at 0.21 space
TRACK_MARGIN = 0.70             # first track above the bottom rail of the block
PAD = (0.145, 0.10)             # half sizes of the Via1 and Via2 pads on Metal2 and Metal3
STUB_MIN = 0.75                 # a Metal2 stub shorter than this fails the 0.144 um2 area rule
STRAP = 1.2                     # VSS strap at each end of the block
BAR_MIN = 0.25                  # a Metal1 pin thinner than this gets a landing for the Via1 pad
WIDE_BAR = 0.6                  # a Metal1 pin wider than this takes its via at one end
SPACER = 0.2                    # keeps the output driver's input via clear of the NAND's A via


def snap(value):
    return round(value / kit.GRID) * kit.GRID


@dataclass(frozen=True)
class ReferenceTimeGenerator(Composite):
    name: str = "reference_time_generator"
    taps: int = count(16, 2, 16)
    delay: int = count(3, 3, 7)             # inverter_tap stages on the end path of REF[taps-1:1]
    short_delay: int = count(1, 1, 5)       # the same for REF[0]
    short_loads: int = count(2, 1, 3)       # pulse_inverter loads on the first end-path stage of REF[0]
    first_load: int = count(1, 0, 2)        # the same on every other generator
    second_load: int = count(1, 0, 2)       # inverter_tap loads on the second end-path stage
    second_trim: int = count(1, 0, 2)       # pulse_inverter loads on the same stage

    def check(self):
        for name in ("delay", "short_delay"):
            if getattr(self, name) % 2 == 0:
                raise ValueError(f"{name} = {getattr(self, name)} is even; with the end buffer the end path "
                                 "must invert the tap")
        if self.short_delay >= self.delay:
            raise ValueError(f"short_delay = {self.short_delay} must be below delay = {self.delay}")

    @property
    def ports(self):
        return ("CLK_REF", *self.references(), "VDD", "VSS")

    @property
    def directions(self):
        return {"CLK_REF": "INPUT", **{name: "OUTPUT" for name in self.references()}}

    def references(self):
        return [f"REF[{index}]" for index in reversed(range(self.taps))]

    @property
    def stages(self):
        return 2 * self.taps

    def reference_of(self, stage):
        """REF index of the pulse generator on an even ladder output; the first one gives the highest."""
        return self.taps - stage // 2

    def netlist(self):
        """Every instance as (name, cell, nets) in the cell's port order, without the supplies."""
        found = []

        # LADDER
        for stage in range(1, self.stages + 1):
            source = "CLK_REF" if stage == 1 else f"TAP{stage - 1}"
            found.append((f"XL{stage}", "inverter_tap", (source, f"TAP{stage}")))

        # ODD TAP LOADS, a copy of a pulse generator's two input buffers
        for stage in range(1, self.stages + 1, 2):
            found.append((f"XDA{stage}", "inverter_tap", (f"TAP{stage}", f"DA{stage}")))
            found.append((f"XDB{stage}", "inverter_tap", (f"TAP{stage}", f"DB{stage}")))

        # PULSE GENERATORS
        for stage in range(2, self.stages + 1, 2):
            index = self.reference_of(stage)
            found += [(f"XBA{index}", "inverter_tap", (f"TAP{stage}", f"BA{index}")),
                      (f"XBB{index}", "inverter_tap", (f"TAP{stage}", f"BB{index}")),
                      (f"XS{index}", "inverter_tap", (f"BA{index}", f"S{index}"))]
            source = f"BB{index}"
            for step in range(1, (self.delay if index else self.short_delay) + 1):
                found.append((f"XD{index}_{step}", "inverter_tap", (source, f"D{index}_{step}")))
                source = f"D{index}_{step}"
            found += [(name, "pulse_inverter", (f"D{index}_1", name[1:])) for name in self.first_loads(index)]
            if index:
                found += [(name, cell, (f"D{index}_2", name[1:])) for name, cell in self.second_loads(index)]
            found += [(f"XE{index}", "pulse_inverter", (source, f"E{index}")),
                      (f"XNA{index}", "pulse_nand", (f"E{index}", f"S{index}", f"P{index}")),
                      (f"XNB{index}", "pulse_nand", (f"E{index}", f"S{index}", f"P{index}")),
                      (f"XO{index}", "pulse_inverter", (f"P{index}", f"REF[{index}]"))]

        # the last tap's stand-in for a next ladder input
        found.append(("XLAST", "inverter_tap", (f"TAP{self.stages}", "LAST")))
        return found

    def first_loads(self, index):
        return [f"XH{index}_{step}" for step in range(1, (self.first_load if index else self.short_loads) + 1)]

    def second_loads(self, index):
        return ([(f"XM{index}_{step}", "inverter_tap") for step in range(1, self.second_load + 1)] +
                [(f"XT{index}_{step}", "pulse_inverter") for step in range(1, self.second_trim + 1)])

    # LAYOUT
    def slot_rows(self, index):
        """Instance names of one tap pair and its pulse generator: the ladder row, then the row above.

        REF[0]'s generator keeps the places of the regular one, so that every slot has the same width, and
        its extra loads fill the places of the stages that it leaves out.
        """
        stage = 2 * (self.taps - index)
        lower = [f"XL{stage - 1}", f"XDA{stage - 1}", f"XDB{stage - 1}", f"XL{stage}", f"XBA{index}",
                 f"XBB{index}", f"XS{index}"]
        upper = [f"XD{index}_1", *[f"XH{index}_{step}" for step in range(1, self.first_load + 1)],
                 f"XD{index}_2", *[name for name, _ in self.second_loads(index)],
                 *[f"XD{index}_{step}" for step in range(3, self.delay + 1)],
                 f"XE{index}", f"XNA{index}", f"XNB{index}", f"XO{index}"]
        present = {name for name, _, _ in self.netlist()}
        extras = iter(name for name in self.first_loads(index) if name not in upper)
        return lower, [name if name in present else next(extras, None) for name in upper]

    def draw(self, layout):
        top = layout.create_cell(self.name)
        instances = {name: (cell, nets) for name, cell, nets in self.netlist()}
        cells = {}
        for name in sorted({cell for cell, _ in instances.values()}):
            drawn = lookup(name).draw(layout)
            cells[name] = (drawn, pin_boxes(drawn), lookup(name).ports)
        frames = {name: region(drawn, kit.PR_BOUNDARY).bbox() for name, (drawn, _, _) in cells.items()}
        heights = {name: frame.height() * DBU for name, frame in frames.items()}
        row = heights["inverter_tap"]
        if any(abs(height - row) > 1e-6 for height in heights.values()):
            raise ValueError(f"cells of the ladder rows differ in height: {heights}")
        width = {name: frame.width() * DBU for name, frame in frames.items()}

        # PLACEMENT
        # Every slot has the width of the longest one, so that every tap wire has the same length.
        slots = [self.slot_rows(index) for index in reversed(range(self.taps))]
        slot = snap(max(sum(width[instances[name][0]] if name else width["inverter_tap"] for name in names)
                        for rows in slots for names in rows) + SPACER)
        pins = {}
        for number, rows in enumerate(slots + [(["XLAST"], [])]):
            for level, names in enumerate(rows):
                x = STRAP + number * slot
                for name in names:
                    cell = instances[name][0] if name else "inverter_tap"
                    if name and name.startswith("XO"):
                        x += SPACER
                    if name:
                        flip = name.startswith("XNB")
                        self.put(top, cells[cell], name, instances[name][1], x, level, row, pins, flip,
                                 width[cell])
                    x += width[cell]
        length = STRAP + self.taps * slot + width["inverter_tap"]
        total = length + STRAP

        # RAILS AND WELLS
        # Both rows and the gaps between cells get their rails and n-well drawn across the whole block, and
        # the two VDD rails become one band.
        vdd = cells["inverter_tap"][1]["VDD"][0][1]
        vss = cells["inverter_tap"][1]["VSS"][0][1]
        rail = vss.height() * DBU
        box(top, kit.METAL1, 0, 0, total, rail)
        box(top, kit.METAL1, 0, 2 * row - rail, total, 2 * row)
        box(top, kit.METAL1, 0, vdd.bottom * DBU, total, 2 * row - vdd.bottom * DBU)
        low = max(region(drawn, kit.NWELL).bbox().bottom * DBU for drawn, _, _ in cells.values())
        box(top, kit.NWELL, 0, low, total, 2 * row - low)
        box(top, kit.PSD, 0, (RAIL - PTAP) / 2 - 0.03, total, (RAIL + PTAP) / 2 + 0.03)
        box(top, kit.PSD, 0, 2 * row - (RAIL + PTAP) / 2 - 0.03, total, 2 * row - (RAIL - PTAP) / 2 + 0.03)
        for x in (STRAP / 2, total - STRAP / 2):
            place(top, via1(layout), x, rail / 2)
            place(top, via1(layout), x, 2 * row - rail / 2)
            box(top, kit.METAL2, x - 0.145, rail / 2 - 0.1, x + 0.145, 2 * row - rail / 2 + 0.1)

        # ROUTING
        self.route(top, layout, pins, row)

        pin(top, "Metal1", "VSS", 0, 0, total, rail)
        pin(top, "Metal1", "VDD", 0, vdd.bottom * DBU, total, vdd.top * DBU)
        boundary(top, total, 2 * row)
        return top

    def put(self, top, drawn, name, nets, x, level, row, pins, flip, width):
        """Places one instance; the second NAND of a pair is mirrored so that the two B inputs meet."""
        cell, boxes, ports = drawn
        if level == 0:
            transform = db.Trans(2 if flip else 0, flip, to_dbu(x + (width if flip else 0)), 0)
        else:
            transform = db.Trans(2 if flip else 0, not flip, to_dbu(x + (width if flip else 0)), to_dbu(2 * row))
        top.insert(db.CellInstArray(cell.cell_index(), transform))
        for port, net in zip(ports, nets):
            (_, area), = boxes[port]
            area = area.transformed(transform)
            pins.setdefault(net, []).append((name, port, area))

    def route(self, top, layout, pins, row):
        """One Metal3 track for each net, reached from every pin by a Via1, a Metal2 stub and a Via2."""
        tracks = [snap(TRACK_MARGIN + index * TRACK_PITCH)
                  for index in range(int((2 * row - 2 * TRACK_MARGIN) / TRACK_PITCH) + 1)]
        used = {y: [] for y in tracks}                          # x spans taken on each track
        metal2 = []                                             # (net, x0, y0, x1, y1)
        ports = set(self.references()) | {"CLK_REF"}
        nets = sorted((net for net, found in pins.items() if len(found) > 1 or net in ports),
                      key=lambda net: min(area.left for _, _, area in pins[net]))

        # pin landings
        every = [(name, port, area) for found in pins.values() for name, port, area in found]
        points = {}
        for net in nets:
            for name, port, area in pins[net]:
                x0, y0, x1, y1 = (value * DBU for value in (area.left, area.bottom, area.right, area.top))
                centre = (snap((x0 + x1) / 2), snap((y0 + y1) / 2))

                # a long output bar takes its via at the end away from the inputs beside it
                if x1 - x0 > WIDE_BAR:
                    others = [(other.left + other.right) / 2 * DBU for owner, _, other in every if owner == name
                              and other != area]
                    ends = (snap(x0 + PAD[0] + 0.05), snap(x1 - PAD[0] - 0.05))
                    far = max(ends, key=lambda end: min(abs(end - other) for other in others))
                    centre = (far, centre[1])
                if y1 - y0 < BAR_MIN:
                    box(top, kit.METAL1, x0, centre[1] - 0.15, x1, centre[1] + 0.15)
                points.setdefault(net, []).append(centre)

        for net in nets:
            spots = points[net]
            low = min(x for x, _ in spots) - PAD[0]
            high = max(x for x, _ in spots) + PAD[0]
            if net == "CLK_REF":
                low = 0
            if high - low < 1.0:
                high = low + 1.0
            middle = sum(y for _, y in spots) / len(spots)
            for y in sorted(tracks, key=lambda track: abs(track - middle)):
                if any(low < end + 0.25 and start < high + 0.25 for start, end in used[y]):
                    continue
                stubs = [self.stub(x, pad, y) for x, pad in spots]
                if any(self.clash(shape, other) for shape in stubs for owner, *other in metal2 if owner != net):
                    continue
                break
            else:
                raise ValueError(f"{self.name}: no free Metal3 track for net {net}")

            used[y].append((low, high))
            box(top, kit.METAL3, low, y - 0.1, high, y + 0.1)
            landed = []
            for (x, pad), shape in zip(spots, stubs):
                place(top, via1(layout), x, pad)

                # a stub too close for its own Via2 is bridged on Metal2 to the one beside it
                near = [other for other in landed if abs(x - other) <= 2 * PAD[0] + kit.METAL2_SPACE]
                if near:
                    box(top, kit.METAL2, min(x, near[0]) - PAD[0], y - PAD[1], max(x, near[0]) + PAD[0], y + PAD[1])
                else:
                    place(top, via2(layout), x, y)
                    landed.append(x)
                box(top, kit.METAL2, *shape)
                metal2.append((net, *shape))
            if net in ports:
                pin(top, "Metal3", net, low, y - 0.1, min(high, low + 1.0), y + 0.1)

    @staticmethod
    def stub(x, pad, track):
        low, high = sorted((pad, track))
        if high - low < STUB_MIN:
            middle = (low + high) / 2
            low, high = middle - STUB_MIN / 2, middle + STUB_MIN / 2
        return (x - PAD[0], snap(low - PAD[1]), x + PAD[0], snap(high + PAD[1]))

    @staticmethod
    def clash(shape, other):
        space = kit.METAL2_SPACE
        return (shape[0] < other[2] + space and other[0] < shape[2] + space and
                shape[1] < other[3] + space and other[1] < shape[3] + space)


register(ReferenceTimeGenerator())
