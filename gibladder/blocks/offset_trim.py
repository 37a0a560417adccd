from dataclasses import dataclass

import klayout.db as db

from .. import kit
from ..cell import Composite, lookup, register
from ..layout import box, pin, place, to_dbu
from ..primitives.cmim_array import CmimArray
from ..primitives.rppd_string import RppdString
from ..primitives.stack import RAIL, ROW
from ..primitives.transmission_gate import TransmissionGate
from ..rows import LINE, PAD, Row, Wiring, centre_y, frame, leaf, one_box, snap, transformed

OFFSET_BITS = 4
TAPS = 1 << OFFSET_BITS
GROUP = 4                       # taps in one slice row, decoded by OFFSET[3:2]
ROWS = TAPS // GROUP

# METAL3 TRACKS OF THE ROWS, um
SLICE_TRACKS = {"S": 0.70, "P0": 1.12, "T": 1.54, "P1": 1.96, "VREF": 2.38, "P2": 2.80, "P3": 3.22, "Q": 3.64,
                "SB": 4.06}
HEAD_TRACKS = {"OFFSET[1]": 1.12, "OB1": 1.54, "OFFSET[0]": 1.96, "OB0": 2.38, "P0": 2.80, "P1": 3.22,
               "P2": 3.64, "P3": 4.06, "PB": 0.70}

# FLOORPLAN, um
ZONE_START = 0.70               # string or rows edge to the first Metal4 column
COLUMN_PITCH = 0.60
ZONE_END = 0.60                 # last Metal4 column to the rows or the supply lines
TAP_SHIFT = (-0.9, -0.3, 0.3, 0.9)      # each row's tap riser from its switch's A stub, so risers never share x
STRAP = 1.0                     # VDD strap along the top edge
BUS_CLEAR = 0.05                # head row's VSS rail over the VSS bus, so its lowest track keeps M3.e from the bus
ROW_PITCH = 5.05                # rows are not mirrored; the gap keeps each n-well from the next row's substrate ties
SUPPLY_LINES = (1.2, 0.5)       # VSS and VDD Metal2 lines from the right edge
RISER = 0.15                    # half width of a Metal4 riser or Metal5 tap line
RISER_MIN = 0.30                # shortest riser between its via centres, for the Metal4 area rule


def bit_net(bit, value):
    """The net that is high when OFFSET[bit] equals value."""
    return f"OFFSET[{bit}]" if value else f"OB{bit}"


@dataclass(frozen=True)
class OffsetTrim(Composite):
    """Vref from one of 16 taps of an rppd string across the supply, chosen by OFFSET[3:0] and decoupled.

    OFFSET[3:2] picks a row of four taps and OFFSET[1:0] a tap in it. Each tap has its own transmission gate
    onto VREF, driven by a NAND of its row line and its column line.
    """

    name: str = "offset_trim"
    string: str = "vref_string"
    switch: str = "vref_switch"
    decoupler: str = "vref_decoupler"

    ports = (*(f"OFFSET[{bit}]" for bit in reversed(range(OFFSET_BITS))), "VREF", "VDD", "VSS")
    directions = {**{f"OFFSET[{bit}]": "INPUT" for bit in range(OFFSET_BITS)}, "VREF": "OUTPUT"}

    def check(self):
        string = lookup(self.string)
        if not isinstance(string, RppdString) or string.taps != TAPS:
            raise ValueError(f"{self.string} is not an rppd_string of {TAPS} taps")
        if not isinstance(lookup(self.switch), TransmissionGate):
            raise ValueError(f"{self.switch} is not a transmission_gate")
        decoupler = lookup(self.decoupler)
        if not isinstance(decoupler, CmimArray) or len(decoupler.groups) != 1:
            raise ValueError(f"{self.decoupler} is not a cmim_array of one group")

    def head(self):
        """Input inverters and the column lines P0 to P3 from OFFSET[1:0]."""
        found = [(f"XI{bit}", "inverter_tap", (f"OFFSET[{bit}]", f"OB{bit}")) for bit in reversed(range(OFFSET_BITS))]
        for column in range(GROUP):
            found.append((f"XPN{column}", "nand2", (bit_net(1, column >> 1), bit_net(0, column & 1), f"PB{column}")))
            found.append((f"XPI{column}", "inverter_tap", (f"PB{column}", f"P{column}")))
        return found

    def slices(self, row):
        """Row line Q from OFFSET[3:2], then for each of its taps a NAND, an inverter and the tap's switch."""
        found = [(f"XQN{row}", "nand2", (bit_net(3, row >> 1), bit_net(2, row & 1), f"QB{row}")),
                 (f"XQI{row}", "inverter_tap", (f"QB{row}", f"Q{row}"))]
        for column in range(GROUP):
            tap = GROUP * row + column
            found += [(f"XN{tap}", "nand2", (f"P{column}", f"Q{row}", f"SB{tap}")),
                      (f"XV{tap}", "inverter_tap", (f"SB{tap}", f"S{tap}")),
                      (f"XT{tap}", self.switch, (f"T{tap}", "VREF", f"S{tap}", f"SB{tap}"))]
        return found

    def netlist(self):
        found = [("XS", self.string, ("VDD", *(f"T{tap}" for tap in range(TAPS)), "VSS", "VSS"))]
        found += self.head()
        for row in range(ROWS):
            found += self.slices(row)
        found.append(("XC", self.decoupler, ("VREF", "VSS")))
        return found

    # LAYOUT
    def draw(self, layout):
        top = layout.create_cell(self.name)
        wiring = Wiring(top, None)
        string, decoupler = leaf(layout, self.string), leaf(layout, self.decoupler)
        string_size, decoupler_size = frame(string), frame(decoupler)
        string_pins, decoupler_pins = one_box(string), one_box(decoupler)

        # decoupler at the bottom with VREF on its lower bus; the string and the rows stand on its VSS bus
        place(top, decoupler, 0, 0)
        bus = decoupler_pins["BOT"]
        base = snap(bus[1] - string_pins["VSS"][1])
        place(top, string, 0, base)

        # rows: the head just over the VSS bus, then slice rows 3 to 0 upwards
        left_columns = ["P0", "P1", "P2", "P3", "OFFSET[1]", "OFFSET[0]"]
        right_columns = ["OFFSET[3]", "OB3", "OFFSET[2]", "OB2", "VREF"]
        column = {net: snap(string_size[0] + ZONE_START + index * COLUMN_PITCH)
                  for index, net in enumerate(left_columns)}
        rows_x = snap(column[left_columns[-1]] + ZONE_END)
        rows_y = snap(bus[1] + BUS_CLEAR)
        head, head_width, pieces = self.head_row(layout)
        pieces = {"head": pieces}
        slices = []
        for row in range(ROWS):
            cell, row_width, pieces[row] = self.slice_row(layout, row)
            slices.append((cell, row_width))
        row_width = max(head_width, *(width for _, width in slices))
        right = snap(rows_x + row_width + ZONE_START)
        column.update({net: snap(right + index * COLUMN_PITCH) for index, net in enumerate(right_columns)})
        if column["VREF"] < decoupler_size[0] + ZONE_END:
            raise ValueError(f"{self.name}: the VREF column at {column['VREF']} um would land on the decoupler's own "
                             f"lines, which end at {decoupler_size[0]} um")
        width = snap(column[right_columns[-1]] + ZONE_END + SUPPLY_LINES[0] + 0.3)
        placed = {"head": (head, db.Trans(to_dbu(rows_x), to_dbu(rows_y)))}
        for row, (cell, _) in enumerate(slices):
            placed[row] = (cell, db.Trans(to_dbu(rows_x), to_dbu(snap(rows_y + (ROWS - row) * ROW_PITCH))))
        for cell, transform in placed.values():
            top.insert(db.CellInstArray(cell.cell_index(), transform))
        height = snap(max(base + string_size[1], rows_y + ROWS * ROW_PITCH + ROW) + STRAP)

        def track(row, net):
            """Absolute y of a net's track in a placed row, and its piece's x range."""
            cell, transform = placed[row]
            line, low, high = pieces[row][net]
            area = transformed((low, line - PAD[1], high, line + PAD[1]), transform)
            return centre_y(area), area[0], area[2]

        # COLUMNS: each net's rows reach their column on Metal3, and the column joins them on Metal4
        users = {net: [] for net in column}
        for net in ("P0", "P1", "P2", "P3", "OFFSET[1]", "OFFSET[0]", "OFFSET[3]", "OB3", "OFFSET[2]", "OB2"):
            if net in pieces["head"]:
                users[net].append("head")
        for row in range(ROWS):
            for net in pieces[row]:
                if net in users:
                    users[net].append(row)
        ends = {}
        for net, rows in users.items():
            x = column[net]
            levels = []
            for row in rows:
                y, low, high = track(row, net)
                reach = (x, low) if x < low else (high, x)
                box(top, kit.METAL3, reach[0] - PAD[0], y - PAD[1], reach[1] + PAD[0], y + PAD[1])
                wiring.stack(x, y, ("Metal3", "Metal4"))
                levels.append(y)
            ends[net] = (min(levels), max(levels))

        # ports: OFFSET up to the top edge, VREF down to the decoupler's lower bus
        for bit in range(OFFSET_BITS):
            net = f"OFFSET[{bit}]"
            wiring.vertical(kit.METAL4, column[net], ends[net][0], height - PAD[1])
            pin(top, "Metal4", net, column[net] - LINE, height - STRAP, column[net] + LINE, height)
        for net in ("P0", "P1", "P2", "P3", "OB3", "OB2"):
            wiring.vertical(kit.METAL4, column[net], *ends[net])
        lower = decoupler_pins["TOP"]
        vref_y = centre_y(lower)
        box(top, kit.METAL3, lower[2] - 0.1, lower[1], column["VREF"] + PAD[0], lower[3])
        wiring.stack(column["VREF"], vref_y, ("Metal3", "Metal4"))
        wiring.vertical(kit.METAL4, column["VREF"], vref_y, ends["VREF"][1])
        pin(top, "Metal3", "VREF", 0, lower[1], column["VREF"] + PAD[0], lower[3])

        # TAPS: Metal5 from the string's edge over to a Metal4 riser on each switch's A track
        for tap in range(TAPS):
            row, slot = divmod(tap, GROUP)
            x0, y0, x1, y1 = string_pins[f"TAP{tap}"]
            level = snap(base + (y0 + y1) / 2)
            start = snap(x1 - 0.25)
            wiring.stack(start, level, ("Metal3", "Metal4", "Metal5"))
            y, low, high = track(row, f"T{tap}")
            x = snap((low + high) / 2 + TAP_SHIFT[row])
            box(top, kit.METAL3, min(low, x - PAD[0]), y - PAD[1], max(high, x + PAD[0]), y + PAD[1])
            wiring.stack(x, y, ("Metal3", "Metal4"))
            wiring.stack(x, level, ("Metal4", "Metal5"))
            low, high = sorted((y, level))
            grow = max(0.0, RISER_MIN - (high - low)) / 2
            wiring.vertical(kit.METAL4, x, snap(low - grow), snap(high + grow), half=RISER)
            wiring.horizontal(kit.METAL5, level, start, x, half=RISER)

        # SUPPLIES
        # Every row's rails reach two Metal2 lines at the right edge: VSS down to the decoupler's VSS bus,
        # which the head row and the string sit on, and VDD up to the strap along the top.
        vss_x, vdd_x = snap(width - SUPPLY_LINES[0]), snap(width - SUPPLY_LINES[1])
        box(top, kit.METAL3, bus[2] - 0.1, bus[1], width, bus[3])
        for x0, x1 in ((rows_x - 0.7, rows_x), (rows_x + head_width, rows_x + head_width + 0.7)):
            box(top, kit.METAL1, x0, bus[1], x1, rows_y + RAIL)
            wiring.stack(snap((x0 + x1) / 2), centre_y(bus), ("Metal1", "Metal2", "Metal3"))
        rail = one_box(leaf(layout, "inverter_tap"))["VDD"]
        vss_rails = [rows_y + level * ROW_PITCH + RAIL / 2 for level in range(1, ROWS + 1)]
        vdd_rails = [rows_y + level * ROW_PITCH + centre_y(rail) for level in range(ROWS + 1)]
        for y in vss_rails:
            box(top, kit.METAL1, rows_x, y - RAIL / 2, vss_x + 0.2, y + RAIL / 2)
            wiring.stack(vss_x, y, ("Metal1", "Metal2"))
        for y in vdd_rails:
            box(top, kit.METAL1, rows_x, y - RAIL / 2, vdd_x + 0.2, y + RAIL / 2)
            wiring.stack(vdd_x, y, ("Metal1", "Metal2"))
        wiring.stack(vss_x, centre_y(bus), ("Metal2", "Metal3"))
        wiring.vertical(kit.METAL2, vss_x, centre_y(bus), max(vss_rails), half=0.2)
        wiring.stack(vdd_x, height - STRAP / 2, ("Metal2", "Metal3"))
        wiring.vertical(kit.METAL2, vdd_x, vdd_rails[0], height - STRAP / 2, half=0.2)
        pin(top, "Metal3", "VDD", 0, height - STRAP, width, height)
        pin(top, "Metal3", "VSS", 0, bus[1], 0.5, bus[3])

        # string ends: TOP up to the VDD strap, BOT and the ring onto the VSS bus
        top_pin = string_pins["TOP"]
        x = snap((top_pin[0] + top_pin[2]) / 2)
        box(top, kit.METAL2, top_pin[0], base + top_pin[3] - 0.2, top_pin[2], height - STRAP / 2 + 0.2)
        wiring.stack(x, height - STRAP / 2, ("Metal2", "Metal3"))
        bottom_pin = string_pins["BOT"]
        wiring.stack(snap((bottom_pin[0] + bottom_pin[2]) / 2), centre_y(bus), ("Metal2", "Metal3"))
        ring = string_pins["VSS"]
        for x in (ring[0] + 3.0, (ring[0] + ring[2]) / 2, ring[2] - 3.0):
            wiring.stack(snap(x), centre_y(bus), ("Metal1", "Metal2", "Metal3"))

        box(top, kit.PR_BOUNDARY, 0, 0, width, height)
        return top

    def head_row(self, layout):
        cell = layout.create_cell(f"{self.name}_head")
        row = Row(cell, ROW)
        order = ["XI1", "XI0", *(f"{kind}{column}" for column in range(GROUP) for kind in ("XPN", "XPI")), "XI3", "XI2"]
        instances = {name: (kind, nets) for name, kind, nets in self.head()}
        for name in order:
            row.put(name, *instances[name])
        for net, line in HEAD_TRACKS.items():
            if net == "PB":
                continue
            row.route(net, line)
            if net.startswith("P") or net in ("OFFSET[1]", "OFFSET[0]"):
                reserve(row, net, line, -100.0, None)
        for column in range(GROUP):
            row.route(f"PB{column}", HEAD_TRACKS["PB"])
        for net in ("OFFSET[3]", "OB3", "OFFSET[2]", "OB2"):
            line, = row.route(net)
            reserve(row, net, line, None, 1000.0)
        return cell, row.finish(), {net: found[0] for net, found in row.placed.items()}

    def slice_row(self, layout, index):
        cell = layout.create_cell(f"{self.name}_row{index}")
        row = Row(cell, ROW)
        entries = self.slices(index)
        for name, kind, nets in entries[2:] + entries[:2]:
            row.put(name, kind, nets)
        for net in ("P0", "P1", "P2", "P3"):
            row.route(net, SLICE_TRACKS[net])
            reserve(row, net, SLICE_TRACKS[net], -100.0, None)
        row.route("VREF", SLICE_TRACKS["VREF"])
        reserve(row, "VREF", SLICE_TRACKS["VREF"], None, 1000.0)
        for net in (bit_net(3, index >> 1), bit_net(2, index & 1)):
            line, = row.route(net)
            reserve(row, net, line, None, 1000.0)
        row.route(f"Q{index}", SLICE_TRACKS["Q"])
        for slot in range(GROUP):
            tap = GROUP * index + slot
            for net in ("S", "T", "SB"):
                row.route(f"{net}{tap}", SLICE_TRACKS[net])
        row.route(f"QB{index}")
        return cell, row.finish(), {net: found[0] for net, found in row.placed.items()}


def reserve(row, net, line, low, high):
    """Keeps a routed net's track free out to a column beyond the row's ends."""
    _, start, end = row.placed[net][0]
    row.metal3.setdefault(line, []).append((net, low if low is not None else start,
                                            high if high is not None else end))


register(RppdString(name="vref_string", bottom=51, top=14, stack=17))
register(TransmissionGate(name="vref_switch", nmos_width=1.0, pmos_width=2.0, length=0.5, fingers=2))
register(CmimArray(name="vref_decoupler", width=18.6, length=8.6, groups=(6,), rows=2))
register(OffsetTrim())
