from dataclasses import dataclass

from .. import kit
from ..cell import Composite, count, lookup, register
from ..layout import DBU, box, pin, region
from ..primitives.mirror_array import MirrorArray
from ..rows import LINE, PAD, Wiring, centre_y, frame, leaf, one_box, place_instances, snap

GAIN_BITS = 4

# FLOORPLAN, um
STRAP = 1.0                     # height of the VSS strap along the bottom and the VDD strap along the top
SIDE = 2.6                      # mirror edge to the switch rows, for the supply spine and two digital lines
SPINE = (0.4, 1.2)              # supply spine beside the mirror, from its edge
SIDE_LINES = (1.8, 2.45)        # S_PULSE_B and BOOST_B going down beside the mirror, from its edge
TRACK_LOW = 1.40                # exit tracks of the digital inputs, under the trim row
TRACK_PITCH = 0.42
TRIM_ROW_Y = 4.30
ROW_GAP = 1.20                  # trim row to sampling row; S_PULSE runs here
CAP_GAP = 1.40                  # sampling row to capacitor, so that S_PULSE_B stays 2 um from the RAMP bus
BOOST_X = 0.20                  # from the sampling row's left edge
INVERTER_GAP = 0.10             # clears an inverter's NMOS from the next cell's n-well (NW.d)
CAP_X = 2.20
FOLLOWER_GAP = 3.00             # sampling row to follower, for NBL.c between the two wells' ties
EDGE = 1.00                     # follower to the right edge
RAMP_EXIT = 2.20                # RAMP pin line above the follower's top
RISER_CLEAR = 2.00              # RAMP riser to the follower
DRAIN_DROP = 1.50               # follower D down to the sampling row's VSS rail, left of the follower

# LOCAL PICK-UP POINTS, um from a cell's origin
TRIM_T = 0.40                   # T drop on the trim switch's A bar, clear of the RAMP drop
TRIM_RAMP = 1.25                # RAMP drop on the B bar, as far as it goes from EN_B
BOOST_TB = 0.40
BOOST_FS = 1.88                 # FS drop on the boost B bar, 1 um from BOOST_B and from the S_PULSE stub above
SAMPLE_RAMP_USE = (1.245, 2.97)     # part of a sampling switch B bar that is 1 um from its EN_B
SAMPLE_RAMP_FREE = 2.00         # RAMP drop of a switch with no trim switch under it
SAMPLE_RAMP_FIRST = 2.90        # the same for the first switch, away from the FS drop under it
T_TRACKS = (2.90, 3.35, 3.80, 4.25)     # Metal4 lines of T0 to T3 in the trim row, under GB
TB_TRACK = 5.60                 # TB in the trim row, over GB


@dataclass(frozen=True)
class SampleRamp(Composite):
    """Source follower, sampling switch and capacitor, and the ramp mirror with its gain trim and boost leg."""

    name: str = "sample_ramp"
    switches: int = count(12, 1, 12)            # sample_switch instances in parallel

    ports = ("VIN", "S_PULSE", "S_PULSE_B", "BOOST", "BOOST_B", "IREF",
             *(f"GAIN[{bit}]" for bit in reversed(range(GAIN_BITS))), "RAMP", "VDD", "VSS")
    directions = {"VIN": "INPUT", "S_PULSE": "INPUT", "S_PULSE_B": "INPUT", "BOOST": "INPUT", "BOOST_B": "INPUT",
                  **{f"GAIN[{bit}]": "INPUT" for bit in range(GAIN_BITS)}, "RAMP": "OUTPUT"}

    def netlist(self):
        found = [("XF", "source_follower", ("VSS", "VIN", "FS"))]

        # SAMPLING
        found += [(f"XS{index}", "sample_switch", ("FS", "RAMP", "S_PULSE", "S_PULSE_B"))
                  for index in range(self.switches)]
        found.append(("XC", "cmim_array", ("RAMP", "VSS")))

        # RAMP MIRROR: fixed units, the trim units 1, 2, 4 and 8, and the boost leg in two groups
        found.append(("XM", "ramp_mirror", ("IREF", "RAMP", *(f"T{bit}" for bit in range(GAIN_BITS)), "TB", "TB")))
        found.append(("XD", "cmim_decoupler", ("IREF", "VDD")))

        # TRIM AND BOOST SWITCHES
        for bit in range(GAIN_BITS):
            found.append((f"XG{bit}", "inverter_tap", (f"GAIN[{bit}]", f"GB{bit}")))
            found.append((f"XT{bit}", "trim_switch", (f"T{bit}", "RAMP", f"GAIN[{bit}]", f"GB{bit}")))
        found.append(("XB", "boost_switch", ("TB", "FS", "BOOST", "BOOST_B")))
        return found

    # LAYOUT
    def plan(self, layout):
        """Origins of every placed cell, in um, and the block's size."""
        cells = {name: leaf(layout, name) for name in ("ramp_mirror", "cmim_decoupler", "cmim_array",
                                                       "source_follower", "sample_switch", "trim_switch",
                                                       "boost_switch", "inverter_tap")}
        size = {name: frame(cell) for name, cell in cells.items()}
        ports = {name: one_box(cell) for name, cell in cells.items()}
        origin = {}

        # mirror with the decoupler over it; the decoupler's TOP bus must stop a spacing short of OUT0
        decoupler_width, decoupler_height = size["cmim_decoupler"]
        mirror_x = snap(decoupler_width + kit.METAL3_SPACE + 0.10 - ports["ramp_mirror"]["REF"][0])
        origin["XM"] = (mirror_x, 0.0)
        height = size["ramp_mirror"][1]
        origin["XD"] = (0.0, snap(height - STRAP - ports["cmim_decoupler"]["BOT"][1]))
        if origin["XD"][1] + decoupler_height > height:
            raise ValueError(f"{self.name}: the decoupler does not fit over the mirror")

        # trim row: the boost switch, then each GAIN inverter and its trim switch, tops in line
        mirror_edge = mirror_x + size["ramp_mirror"][0]
        row_x = snap(mirror_edge + SIDE)
        row_top = snap(TRIM_ROW_Y + max(size[name][1] for name in ("trim_switch", "boost_switch",
                                                                   "inverter_tap")))
        x = snap(row_x + BOOST_X)
        origin["XB"] = (x, row_top - size["boost_switch"][1])
        x += size["boost_switch"][0]
        for bit in range(GAIN_BITS):
            origin[f"XG{bit}"] = (x, row_top - size["inverter_tap"][1])
            x = snap(x + size["inverter_tap"][0] + INVERTER_GAP)
            origin[f"XT{bit}"] = (x, row_top - size["trim_switch"][1])
            x = snap(x + size["trim_switch"][0])
        trim_right = x

        # sampling row, capacitor over it and the follower at its right with its S bar on the A line
        sample_y = snap(row_top + ROW_GAP)
        sample_width, sample_height = size["sample_switch"]
        for index in range(self.switches):
            origin[f"XS{index}"] = (snap(row_x + index * sample_width), sample_y)
        sample_right = snap(row_x + self.switches * sample_width)
        origin["XC"] = (snap(row_x + CAP_X), snap(sample_y + sample_height + CAP_GAP))
        bus_right = max(origin["XC"][0] + ports["cmim_array"]["TOP"][2],
                        row_x + (self.switches - 1) * sample_width + SAMPLE_RAMP_USE[1] + LINE + 0.1)
        riser = snap(bus_right + 0.9)
        line = centre_y(ports["sample_switch"]["A"]) + sample_y
        origin["XF"] = (snap(max(sample_right + FOLLOWER_GAP, riser + RISER_CLEAR)),
                        snap(line - centre_y(ports["source_follower"]["S"])))
        width = snap(origin["XF"][0] + size["source_follower"][0] + EDGE)
        return Floorplan(cells, size, ports, origin, width, height, mirror_edge, row_x, row_top, trim_right,
                         sample_y, sample_right, bus_right, riser)

    def draw(self, layout):
        top = layout.create_cell(self.name)
        plan = self.plan(layout)
        place_instances(top, self.netlist(), plan.cells, plan.origin)
        router = Router(top, plan)

        # SUPPLIES
        router.supplies()

        # IREF: the decoupler's TOP bus on to the mirror's REF strap, and out to the left edge
        bus = plan.at("XD", "TOP")
        ref = plan.at("XM", "REF")
        box(top, kit.METAL3, bus[2] - 0.1, bus[1], ref[2], bus[3])
        pin(top, "Metal3", "IREF", 0, bus[1], 1.0, bus[3])

        # RAMP: mirror OUT0 to the capacitor bus, trim and sampling switches straight below it
        router.ramp(self.switches)

        # T0 TO T3 AND TB: Metal4 lines from the mirror straps, dropped on the A bars
        for bit in range(GAIN_BITS):
            x = plan.origin[f"XT{bit}"][0] + TRIM_T
            router.strap_line([f"OUT{bit + 1}"], plan.trim_bottom + T_TRACKS[bit], x,
                              centre_y(plan.at(f"XT{bit}", "A")))
        x = plan.origin["XB"][0] + BOOST_TB
        router.strap_line(["OUT5", "OUT6"], plan.trim_bottom + TB_TRACK, x, centre_y(plan.at("XB", "A")))

        # FS: A bars of the sampling row in one line, to the follower and down to the boost switch
        router.follower_source(self.switches)

        # TRIM ROW: GAIN and GB of each bit, then the digital inputs out to the right edge
        tracks = iter(snap(TRACK_LOW + index * TRACK_PITCH) for index in range(3 + GAIN_BITS))
        router.sample_enables(self.switches, next(tracks))
        router.boost_enables(next(tracks), next(tracks))
        for bit in range(GAIN_BITS):
            router.gain(bit, next(tracks))

        # FOLLOWER: drain to the sampling row's VSS rail, gate out to VIN
        router.follower_drain_and_gate()

        box(top, kit.PR_BOUNDARY, 0, 0, plan.width, plan.height)
        return top

    def matched(self, layout):
        plan = self.plan(layout)
        record = lookup("ramp_mirror").matched(layout)
        x, y = plan.origin["XM"]
        record["instances"] = [{**entry, "path": f"{self.name}/{entry['path']}", "x": round(entry["x"] + x, 3),
                                "y": round(entry["y"] + y, 3)} for entry in record["instances"]]
        return record


@dataclass
class Floorplan:
    cells: dict                 # cell name to its drawn cell
    size: dict                  # cell name to (width, height)
    ports: dict                 # cell name to {port: box}, in the cell's own um
    origin: dict                # instance to (x, y)
    width: float
    height: float
    mirror_edge: float
    row_x: float                # left edge of the sampling row
    row_top: float              # top of the trim row
    trim_right: float
    sample_y: float
    sample_right: float
    bus_right: float            # the capacitor's TOP bus, lengthened over every RAMP drop
    riser: float                # RAMP up to its pin line, right of the bus

    def cell_of(self, instance):
        return {"XM": "ramp_mirror", "XD": "cmim_decoupler", "XC": "cmim_array", "XF": "source_follower",
                "XB": "boost_switch"}.get(instance) or {"XS": "sample_switch", "XG": "inverter_tap",
                                                        "XT": "trim_switch"}[instance[:2]]

    def at(self, instance, port):
        x0, y0, x1, y1 = self.ports[self.cell_of(instance)][port]
        x, y = self.origin[instance]
        return (x0 + x, y0 + y, x1 + x, y1 + y)

    @property
    def trim_bottom(self):
        return self.row_top - self.size["boost_switch"][1]


class Router(Wiring):
    """The block's wiring, by net group."""

    # PRIMITIVES
    def landing(self, x, y):
        """A Via1 on a thin Metal1 pin, with Metal1 around it for the via's enclosure."""
        box(self.top, kit.METAL1, x - PAD[0], y - 0.12, x + PAD[0], y + 0.12)
        self.stack(x, y, ("Metal1", "Metal2"))

    def exit(self, net, metal, y, x0, half=0.10):
        """A line from x0 to the right edge, with its pin at the edge."""
        layer = kit.METAL2 if metal == "Metal2" else kit.METAL3
        box(self.top, layer, x0 - PAD[0], y - half, self.plan.width, y + half)
        pin(self.top, metal, net, self.plan.width - 1.0, y - half, self.plan.width, y + half)

    # SUPPLIES
    def supplies(self):
        plan, top = self.plan, self.top
        pin(top, "Metal3", "VSS", 0, 0, plan.width, STRAP)
        pin(top, "Metal3", "VDD", 0, plan.height - STRAP, plan.width, plan.height)
        spine = (plan.mirror_edge + SPINE[0], plan.mirror_edge + SPINE[1])
        spine_x = snap(sum(spine) / 2)
        ring_x = plan.mirror_edge - 0.5

        # trim row: one VSS band under the lower cells, the VDD rails in line at the top
        bottom = plan.trim_bottom
        right = plan.trim_right
        box(top, kit.METAL1, spine[0], bottom, right + 0.8, bottom + 0.4)
        # The band under a trim switch also covers the gap before it, at the trim switch's height, to keep
        # 0.18 um from its EN line.
        for name, (x, y) in plan.origin.items():
            if name[:2] == "XG":
                box(top, kit.METAL1, x, bottom, x + plan.size["inverter_tap"][0], y + 0.4)
            elif name[:2] == "XT":
                box(top, kit.METAL1, x - INVERTER_GAP, bottom, x + plan.size["trim_switch"][0], y + 0.4)
        vdd = plan.at("XB", "VDD")
        box(top, kit.METAL1, ring_x, vdd[1], right, vdd[3])
        self.stack(spine_x, bottom + 0.2, ("Metal1", "Metal2", "Metal3"))

        # n-well over the gap after each inverter; the cells' wells stop at their edges below the ties
        well = region(plan.cells["inverter_tap"], kit.NWELL).bbox()
        for bit in range(GAIN_BITS):
            x, y = plan.origin[f"XG{bit}"]
            x += plan.size["inverter_tap"][0]
            box(top, kit.NWELL, x, y + well.bottom * DBU, x + INVERTER_GAP, plan.row_top)

        # a second VSS drop at the right end of the trim row
        drop_x = snap(right + 0.5)
        box(top, kit.METAL1, drop_x - 0.3, STRAP / 2 - 0.15, drop_x + 0.3, bottom + 0.4)
        self.stack(drop_x, STRAP / 2 + 0.1, ("Metal1", "Metal2", "Metal3"))

        # sampling row rails, joined to the spine and to the mirror's ring
        vss = plan.at("XS0", "VSS")
        vdd = plan.at("XS0", "VDD")
        box(top, kit.METAL1, spine[0], vss[1], plan.origin["XF"][0] - DRAIN_DROP + 0.3, vss[3])
        box(top, kit.METAL1, ring_x, vdd[1], plan.row_x, vdd[3])
        self.stack(spine_x, centre_y(vss), ("Metal1", "Metal2", "Metal3"))

        # VSS spine from the bottom strap to the capacitor's BOT strap
        cap_bottom_plate = plan.at("XC", "BOT")
        box(top, kit.METAL3, spine[0], 0, spine[1], cap_bottom_plate[3])
        box(top, kit.METAL3, spine[0], cap_bottom_plate[1], cap_bottom_plate[0] + 0.1, cap_bottom_plate[3])

        # VDD spine over it in Metal2, from the sampling row's VDD rail to the top strap
        box(top, kit.METAL2, spine[0], vdd[1], spine[1], plan.height - STRAP / 2 + PAD[1])
        self.stack(spine_x, centre_y(vdd), ("Metal1", "Metal2"))
        self.stack(spine_x, plan.height - STRAP / 2, ("Metal2", "Metal3"))

        # the mirror's ring to the VDD strap along its top side
        ring = plan.at("XM", "VDD")
        ring_y = snap(plan.height - (ring[1] + ring[3]) / 2)
        for step in range(int((ring[2] - ring[0] - 4.0) // 8.0) + 1):
            self.stack(ring[0] + 2.0 + 8.0 * step, ring_y, ("Metal1", "Metal2", "Metal3"))

    # RAMP
    def ramp(self, switches):
        plan = self.plan
        bus = plan.at("XC", "TOP")
        level = centre_y(bus)

        # mirror OUT0 to the bus in Metal4
        strap = plan.at("XM", "OUT0")
        strap_x = snap((strap[0] + strap[2]) / 2)
        self.stack(strap_x, level, ("Metal3", "Metal4"))
        self.stack(bus[0] + 0.3, level, ("Metal3", "Metal4"))
        self.horizontal(kit.METAL4, level, strap_x, bus[0] + 0.3, half=LINE)

        # one drop per sampling switch; where a trim switch sits below, it goes on down to its B bar, and a
        # trim switch with no sampling switch above rises straight to the bus
        drops, straight = {}, []
        for bit in range(GAIN_BITS):
            x = snap(plan.origin[f"XT{bit}"][0] + TRIM_RAMP)
            trim_b = centre_y(plan.at(f"XT{bit}", "B"))
            self.stack(x, trim_b, ("Metal2", "Metal3"))
            index = self.sample_over(x, switches)
            if index is None:
                straight.append(x)
                self.vertical(kit.METAL3, x, trim_b, bus[1] + 0.2)
            else:
                drops[index] = (x, trim_b)
        for index in range(switches):
            sample_b = centre_y(plan.at(f"XS{index}", "B"))
            if index in drops:
                x, low = drops[index]
            else:
                offset = SAMPLE_RAMP_FIRST if index == 0 else SAMPLE_RAMP_FREE
                x, low = snap(plan.origin[f"XS{index}"][0] + offset), sample_b
            self.stack(x, sample_b, ("Metal2", "Metal3"))
            self.vertical(kit.METAL3, x, low, bus[1] + 0.2)
            straight.append(x)
        if max(straight) + LINE > plan.bus_right:
            raise ValueError(f"RAMP drop at x = {max(straight):.3f} is past the capacitor's bus")

        # bus lengthened to the riser, then out to the right edge above the follower
        follower_top = plan.origin["XF"][1] + plan.size["source_follower"][1]
        exit_y = snap(follower_top + RAMP_EXIT)
        box(self.top, kit.METAL3, bus[2] - 0.1, bus[1], plan.riser + LINE, bus[3])
        box(self.top, kit.METAL3, plan.riser - LINE, bus[1], plan.riser + LINE, exit_y + 0.2)
        self.exit("RAMP", "Metal3", exit_y, plan.riser, half=0.20)

    def sample_over(self, x, switches):
        """The sampling switch over a trim switch's RAMP drop at x, or None; its B bar must take the drop at
        1 um from its EN_B."""
        for index in range(switches):
            start = self.plan.origin[f"XS{index}"][0]
            if start <= x < start + self.plan.size["sample_switch"][0]:
                if not start + SAMPLE_RAMP_USE[0] - 1e-6 <= x <= start + SAMPLE_RAMP_USE[1] + 1e-6:
                    raise ValueError(f"trim RAMP drop at x = {x:.3f} misses the usable part of XS{index}'s B bar")
                return index
        return None

    # T0 TO T3 AND TB
    def strap_line(self, straps, level, x, landing):
        level = snap(level)
        xs = []
        for strap in straps:
            shape = self.plan.at("XM", strap)
            xs.append(snap((shape[0] + shape[2]) / 2))
            self.stack(xs[-1], level, ("Metal3", "Metal4"))
        self.horizontal(kit.METAL4, level, min(xs), x)
        self.stack(x, level, ("Metal3", "Metal4"))
        self.stack(x, landing, ("Metal2", "Metal3"))
        self.vertical(kit.METAL3, x, landing, level)

    # FS
    def follower_source(self, switches):
        plan, top = self.plan, self.top
        line = plan.at("XS0", "A")
        for index in range(1, switches):
            previous, following = plan.at(f"XS{index - 1}", "A"), plan.at(f"XS{index}", "A")
            box(top, kit.METAL2, previous[2] - 0.1, line[1], following[0] + 0.1, line[3])
        source = plan.at("XF", "S")
        via_x = snap(source[0] + 0.6)
        last = plan.at(f"XS{switches - 1}", "A")
        box(top, kit.METAL2, last[2] - 0.1, line[1], via_x + PAD[0], line[3])
        self.stack(via_x, centre_y(line), ("Metal1", "Metal2"))

        # down to the boost switch's B bar
        x = snap(plan.origin["XB"][0] + BOOST_FS)
        low = centre_y(plan.at("XB", "B"))
        self.stack(x, low, ("Metal2", "Metal3"))
        self.stack(x, centre_y(line), ("Metal2", "Metal3"))
        self.vertical(kit.METAL3, x, low, centre_y(line))

    # DIGITAL INPUTS
    def sample_enables(self, switches, track):
        """S_PULSE on a line in the gap under the sampling row; S_PULSE_B over the row's VDD rail, then
        down beside the mirror to an exit track."""
        plan = self.plan
        level = snap(plan.sample_y - ROW_GAP / 2)
        rail = centre_y(plan.at("XS0", "VDD"))
        xs = []
        for index in range(switches):
            enable = plan.at(f"XS{index}", "EN")
            x, y = middle(enable)
            self.stack(x, y, ("Metal1", "Metal2"))
            self.vertical(kit.METAL2, x, y, level, half=PAD[0])
            xs.append(x)
            enable = plan.at(f"XS{index}", "EN_B")
            x_b, y_b = middle(enable)
            self.stack(x_b, y_b, ("Metal1", "Metal2"))
            self.vertical(kit.METAL2, x_b, y_b, rail, half=PAD[0])
        self.exit("S_PULSE", "Metal2", level, xs[0])

        side = snap(plan.mirror_edge + SIDE_LINES[0])
        self.horizontal(kit.METAL2, rail, side, x_b)
        self.vertical(kit.METAL2, side, rail, track, half=PAD[0])
        self.stack(side, track, ("Metal2", "Metal3"))
        self.exit("S_PULSE_B", "Metal3", track, side)

    def boost_enables(self, track_b, track):
        plan = self.plan
        enable = plan.at("XB", "EN_B")
        x, y = middle(enable)
        self.stack(x, y, ("Metal1", "Metal2"))
        side = snap(plan.mirror_edge + SIDE_LINES[1])
        self.horizontal(kit.METAL2, y, side, x)
        self.vertical(kit.METAL2, side, y, track_b, half=PAD[0])
        self.stack(side, track_b, ("Metal2", "Metal3"))
        self.exit("BOOST_B", "Metal3", track_b, side)

        enable = plan.at("XB", "EN")
        x, y = middle(enable)
        self.stack(x, y, ("Metal1", "Metal2"))
        self.vertical(kit.METAL2, x, y, track, half=PAD[0])
        self.stack(x, track, ("Metal2", "Metal3"))
        self.exit("BOOST", "Metal3", track, x)

    def gain(self, bit, track):
        """GAIN[bit] to the inverter's IN and the trim switch's EN, GB[bit] from OUT to EN_B."""
        plan = self.plan
        inverter_in = plan.at(f"XG{bit}", "IN")
        x, y = middle(inverter_in)
        self.stack(x, y, ("Metal1", "Metal2"))
        enable = plan.at(f"XT{bit}", "EN")
        x_enable, y_enable = middle(enable)
        self.stack(x_enable, y_enable, ("Metal1", "Metal2"))
        self.horizontal(kit.METAL2, y_enable, x, x_enable)
        self.vertical(kit.METAL2, x, y, track, half=PAD[0])
        self.stack(x, track, ("Metal2", "Metal3"))
        self.exit(f"GAIN[{bit}]", "Metal3", track, x)

        output = plan.at(f"XG{bit}", "OUT")
        x, y = middle(output)
        self.landing(x, y)
        enable = plan.at(f"XT{bit}", "EN_B")
        x_enable, y_enable = middle(enable)
        self.stack(x_enable, y_enable, ("Metal1", "Metal2"))
        self.vertical(kit.METAL2, x, y, y_enable, half=PAD[0])
        self.horizontal(kit.METAL2, y_enable, x, x_enable)

    # FOLLOWER
    def follower_drain_and_gate(self):
        plan, top = self.plan, self.top
        drain = plan.at("XF", "D")
        x = snap(plan.origin["XF"][0] - DRAIN_DROP)
        box(top, kit.METAL2, x - PAD[0], drain[1], drain[0] + 0.1, drain[3])
        vss = centre_y(plan.at("XS0", "VSS"))
        self.stack(x, centre_y(drain), ("Metal2", "Metal3"))
        self.stack(x, vss, ("Metal1", "Metal2", "Metal3"))
        self.vertical(kit.METAL3, x, vss, centre_y(drain))

        gate = plan.at("XF", "G")
        x, y = snap(gate[2] - 0.3), snap(centre_y(gate))
        self.stack(x, y, ("Metal1", "Metal2"))
        self.exit("VIN", "Metal2", y, x)


def middle(shape):
    """The middle of a box, on the grid, where its via goes."""
    return snap((shape[0] + shape[2]) / 2), snap(centre_y(shape))


# The ramp mirror: 3 reference units on IREF give 3.3 uA a unit, 12 fixed units, the trim units 1, 2, 4 and 8,
# and the boost leg as two groups of 24.
register(MirrorArray(name="ramp_mirror", reference=3, outputs=(12, 1, 2, 4, 8, 24, 24), rows=8, shield=True))
register(SampleRamp())
