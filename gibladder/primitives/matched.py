import math
from dataclasses import dataclass

from .. import kit
from ..cell import Cell
from .. import layout as draw
from ..layout import box, pcell, pin, place, um
from .guard_ring import GuardRing, contact_row, square
from .stack import spans

# ROW GEOMETRY (um, from the Activ edge on the drain side unless named otherwise)
DEVICE_SPACE = 0.40             # Activ to Activ in a row
CONTACT_Y = 0.33                # gate contact centre beyond the Activ
LANDING_HALF = 0.08             # half height of the gate contact's Metal1
FIRST_TRACK = 0.88              # first track centre beyond the Activ
TRACK_PITCH = 0.48
TRACK_WIDTH = 0.20
SOURCE_ZONE = 0.30              # Activ to rail on the source side
RAIL = 0.40
PAIR_GAP = 0.40                 # last track of one row to the first of the next
CLEAR = 0.60                    # ring opening to the array
STRAP_START = 0.60              # last dummy's Activ to the first strap
STRAP_PITCH = 0.60
STRAP_WIDTH = 0.30
PSD_REACH = 0.30                # pSD past the PMOS Activ, as the PCell draws it
LATCHUP = 18.0                  # Activ to the nearest tie, under the 20 um of LU.a and LU.b
BAND = 0.40                     # tie band between two pairs of rows, Activ and Metal1 height
BAND_CLEAR = 0.40               # track edge to a tie band
BAND_END = 0.30                 # band Activ short of the ring's, so that the ring stays one closed loop
VIA1_PAD = (0.145, 0.105)       # half sizes of the Metal1 that the Via1 PCell draws


@dataclass(frozen=True)
class Group:
    label: str                  # the role written in the record
    units: int
    gate: str
    drain: str


class Island:
    """One drawn device: its Activ span and its source, drain and gate positions."""

    def __init__(self, x, strips, gates, span):
        self.x0, self.x1 = x, x + span
        self.strips = [(x + a, x + b) for a, b in strips]
        self.gates = [(x + a, x + b) for a, b in gates]


def centroid_grid(groups, rows):
    """Labels of every position, row by row from the bottom, with None where a fill dummy goes.

    Every group gets two devices a unit, and each pair of positions that are point-symmetric about the
    array centre goes to one group, so every group's centroid is the array centre. Pairs are handed out
    from the centre outwards, each to the group furthest behind its share, so that every group spreads
    over the whole array.
    """
    halves = 2 * sum(group.units for group in groups)
    columns = math.ceil(halves / rows)
    positions = [(row, column) for row in range(rows) for column in range(columns)]

    def distance(position):
        row, column = position
        return (row - (rows - 1) / 2) ** 2 + (column - (columns - 1) / 2) ** 2

    pairs = []
    for position in sorted(positions, key=lambda position: (distance(position), position)):
        twin = (rows - 1 - position[0], columns - 1 - position[1])
        if min(position, twin) == position:
            pairs.append((position, twin))

    # a self-twinned centre can hold no group
    pairs = [pair for pair in pairs if pair[0] != pair[1]] + [pair for pair in pairs if pair[0] == pair[1]]
    wanted = sum(group.units for group in groups)
    placed = {group.label: [] for group in groups}
    grid = [[None] * columns for _ in range(rows)]
    for index, pair in enumerate(pairs[:wanted]):
        def behind(group):
            return group.units * (index + 1) / wanted - len(placed[group.label])

        def room(group):
            return min((gap(position, other) for position in pair for other in placed[group.label]),
                       default=math.inf)

        open_groups = [group for group in groups if len(placed[group.label]) < 2 * group.units]
        most = max(behind(group) for group in open_groups)
        close = [group for group in open_groups if behind(group) >= most - 1]
        chosen = max(close, key=lambda group: (room(group), behind(group), -group.units))
        for row, column in pair:
            grid[row][column] = chosen.label
            placed[chosen.label].append((row, column))
    return grid


def gap(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


@dataclass(frozen=True)
class MatchedArray(Cell):
    """Rows of equal devices placed common-centroid, a dummy at both ends of every row, inside a guard ring.

    Subclasses give the device kind, the groups, the rail net and the port order. With `shield`, a track on the
    body net parts every gate track from the signal tracks beside it.
    """

    shield: bool = False

    kind = "mirror"
    device = "nmos"

    def __post_init__(self):
        if not isinstance(self.shield, bool):
            raise ValueError(f"shield must be True or False, not {type(self.shield).__name__} {self.shield!r}")
        super().__post_init__()

    # NETS
    def groups(self):
        raise NotImplementedError

    @property
    def rail_net(self):
        raise NotImplementedError

    @property
    def body_net(self):
        return "VDD" if self.device == "pmos" else "VSS"

    @property
    def tie(self):
        return "ntap" if self.device == "pmos" else "ptap"

    def track_nets(self):
        nets = []
        for group in self.groups():
            for net in (group.gate, group.drain):
                if net not in nets:
                    nets.append(net)
        return nets

    def bundle_nets(self):
        """Tracks of a bundle from the devices outwards. The first track has only Metal1 stubs on its device
        side, so it gets a shield on its far side alone."""
        nets = self.track_nets()
        if not self.shield:
            return nets
        gates = {group.gate for group in self.groups()}
        found = nets[:1]
        for net in nets[1:]:
            if net in gates or found[-1] in gates:
                found.append(self.body_net)
            found.append(net)
        return found

    def strap_nets(self):
        return self.bundle_nets() + ([self.rail_net] if self.rail_net != self.body_net else [])

    def grid(self):
        return centroid_grid(self.groups(), self.rows)

    # SCHEMATIC
    def spice(self):
        model = kit.PMOS if self.device == "pmos" else kit.NMOS
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for group in self.groups():
            for index in range(2 * group.units):
                lines.append(f"XM{group.label}_{index} {group.drain} {group.gate} {self.rail_net} {self.body_net} "
                             f"{model} w={self.width:g}u l={self.length:g}u ng={self.fingers}")
        return "\n".join(lines + [".ends", ""])

    # LAYOUT
    def plan(self, layout):
        """Positions of every row, column and strap, from the kit's device PCell."""
        model = kit.PMOS if self.device == "pmos" else kit.NMOS
        device = pcell(layout, self.device, model=model, w=um(self.width), l=um(self.length), ng=self.fingers)
        strips, gates = spans(device, kit.METAL1), spans(device, kit.GATPOLY)
        if len(strips) != self.fingers + 1 or len(gates) != self.fingers:
            raise RuntimeError(f"{self.device} PCell gave {len(strips)} strips and {len(gates)} gates "
                               f"for {self.fingers} fingers")
        activ = spans(device, kit.ACTIV)
        span = max(x1 for _, x1 in activ) - min(x0 for x0, _ in activ)
        finger = self.width / self.fingers
        grid = self.grid()
        nets = self.bundle_nets()
        straps = self.strap_nets()
        margin = GuardRing(tie=self.tie)
        start = margin.margin + margin.ring_width + CLEAR

        # columns: a dummy, the grid, a dummy, then the straps
        pitch = span + DEVICE_SPACE
        xs = [start + index * pitch for index in range(len(grid[0]) + 2)]
        strap_x = [xs[-1] + span + STRAP_START + STRAP_WIDTH / 2 + index * STRAP_PITCH
                   for index in range(len(straps))]
        right_edge = strap_x[-1] + STRAP_WIDTH / 2

        # rows, with tie bands between pairs wherever the ring alone is too far for latch-up
        reach = FIRST_TRACK + (len(nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2
        across = (start - CLEAR, right_edge + CLEAR)
        bands = set()
        while True:
            rows, band_y, top_edge = self.stack_rows(start, reach, finger, bands)
            worst = self.latchup_distance(rows, band_y, finger, (xs[0], xs[-1] + span), across,
                                          (start - CLEAR, top_edge + CLEAR))
            free = [gap for gap in range((self.rows - 1) // 2) if gap not in bands]
            if worst <= LATCHUP or not free:
                break

            def after(gap):
                rows, band_y, top_edge = self.stack_rows(start, reach, finger, bands | {gap})
                return self.latchup_distance(rows, band_y, finger, (xs[0], xs[-1] + span), across,
                                             (start - CLEAR, top_edge + CLEAR))
            bands.add(min(free, key=lambda gap: (after(gap), gap)))

        ring = GuardRing(name=f"{self.name}_ring", tie=self.tie,
                         inner_width=snap(right_edge + 2 * CLEAR - start),
                         inner_height=snap(top_edge + 2 * CLEAR - start))
        return Plan(device, strips, gates, span, finger, grid, nets, straps, rows, xs, strap_x, right_edge, ring,
                    band_y)

    def stack_rows(self, start, reach, finger, bands):
        """Rows from the bottom as (base, direction), base at the Activ edge on the drain side; the centre of
        the tie band after each pair named in bands; and the top edge of the last bundle."""
        rows, band_y, cursor = [], [], start
        for row in range(self.rows):
            if row % 2 == 0 and row + 1 < self.rows:
                rows.append((cursor + reach, -1))
                continue
            if row % 2 == 0:
                base = cursor + finger + SOURCE_ZONE + RAIL
            else:
                base = rows[-1][0] + 2 * (finger + SOURCE_ZONE) + RAIL
            rows.append((base, 1))
            cursor = base + reach + PAIR_GAP
            if row // 2 in bands:
                band_y.append(snap(base + reach + BAND_CLEAR + BAND / 2))
                cursor = base + reach + 2 * BAND_CLEAR + BAND
        return rows, band_y, cursor - PAIR_GAP

    @staticmethod
    def latchup_distance(rows, band_y, finger, span, across, up):
        """Largest distance from a device's Activ to the ring or a tie band."""
        ties = [(up[0] - 1, up[0])] + [(y - BAND / 2, y + BAND / 2) for y in band_y] + [(up[1], up[1] + 1)]
        sideways = farthest(*span, [(across[0] - 1, across[0]), (across[1], across[1] + 1)])
        return max(min(sideways, farthest(*sorted((base, base - direction * finger)), ties))
                   for base, direction in rows)

    def draw(self, layout):
        top = layout.create_cell(self.name)
        plan = self.plan(layout)
        ring = plan.ring
        opening = ring.opening
        place(top, ring.draw(layout), 0, 0)
        groups = {group.label: group for group in self.groups()}

        track_y, rail_y = {}, []
        for row, (base, direction) in enumerate(plan.rows):
            def y(local):
                return base + direction * local

            for column, label in enumerate(plan.labels(row)):
                island = Island(plan.xs[column], plan.strips, plan.gates, plan.span)
                place(top, plan.device, island.x0, y(-plan.finger), mirror=direction < 0)
                if label == "dummy":
                    self.tie_dummy(top, island, y, plan.finger)
                else:
                    group = groups[label]
                    self.wire_device(top, island, y, plan.finger, plan.nets.index(group.gate),
                                     plan.nets.index(group.drain))

            # pSD of a PMOS row in one piece, so that the devices' own implants leave no narrow gaps
            if self.device == "pmos":
                box(top, kit.PSD, plan.xs[0] - 0.18, y(-plan.finger - PSD_REACH),
                    plan.xs[-1] + plan.span + 0.18, y(PSD_REACH))

            # bundle
            for index, net in enumerate(plan.nets):
                centre = y(FIRST_TRACK + index * TRACK_PITCH)
                track_y.setdefault(net, []).append(centre)
                if self.shield and net == self.body_net:
                    self.draw_shield(top, centre, opening, ring.ring_width)
                    continue
                box(top, kit.METAL2, plan.xs[0], centre - TRACK_WIDTH / 2, plan.right_edge,
                    centre + TRACK_WIDTH / 2)

            # rail, once for each pair of rows
            if direction > 0:
                low, high = sorted((y(-plan.finger - SOURCE_ZONE - RAIL), y(-plan.finger - SOURCE_ZONE)))
                rail_y.append(self.draw_rail(top, low, high, plan, opening))

        # straps, all over the whole height of the bundles
        levels = {net: track_y.get(net, []) + (rail_y if net == self.rail_net != self.body_net else [])
                  for net in plan.straps}
        low = min(min(found) for found in levels.values()) - 0.15
        high = max(max(found) for found in levels.values()) + 0.15
        for net, x in zip(plan.straps, plan.strap_x):
            for level in levels[net]:
                via2(top, x, level)
            pin(top, "Metal3", net, x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high)

        # tie bands, joined to the ring in Metal1 and for ptap in pSD, their Activ kept apart from the ring's
        for centre in plan.band_y:
            low, high = centre - BAND / 2, centre + BAND / 2
            box(top, kit.ACTIV, opening[0] + BAND_END, low, opening[2] - BAND_END, high)
            box(top, kit.METAL1, opening[0] - ring.ring_width / 2, low, opening[2] + ring.ring_width / 2, high)
            if self.tie == "ptap":
                box(top, kit.PSD, opening[0], low - kit.PSD_PTAP_ENCLOSURE, opening[2],
                    high + kit.PSD_PTAP_ENCLOSURE)
            for x in contact_row(opening[0] + BAND_END + kit.CONT_ACTIV_ENCLOSURE,
                                 opening[2] - BAND_END - kit.CONT_ACTIV_ENCLOSURE):
                square(top, x, centre)

        # well and ports
        width, height = ring.size
        if self.device == "pmos":
            box(top, kit.NWELL, 0, 0, width, height)
        pin(top, "Metal1", self.body_net, opening[0] - ring.ring_width, opening[1] - ring.ring_width,
            opening[2] + ring.ring_width, opening[1])
        box(top, kit.PR_BOUNDARY, 0, 0, width, height)
        return top

    def draw_shield(self, top, centre, opening, ring_width):
        """A body track from ring to ring, joined to the ring's Metal1 at both ends."""
        left, right = opening[0] - ring_width / 2, opening[2] + ring_width / 2
        box(top, kit.METAL2, left - 0.15, centre - TRACK_WIDTH / 2, right + 0.15, centre + TRACK_WIDTH / 2)
        via1(top, left, centre)
        via1(top, right, centre)

    def wire_device(self, top, island, y, finger, gate_track, drain_track):
        """Sources to the rail, drains and gates out to their tracks."""
        for index, (x0, x1) in enumerate(island.strips):
            if index % 2 == 0:
                box(top, kit.METAL1, x0, y(-finger / 2), x1, y(-finger - SOURCE_ZONE - RAIL / 2))
            else:
                level = y(FIRST_TRACK + drain_track * TRACK_PITCH)
                box(top, kit.METAL1, x0, y(-finger / 2), x1, level)
                via1(top, (x0 + x1) / 2, level)
        centre = self.gate_contact(top, island, y)
        level = y(FIRST_TRACK + gate_track * TRACK_PITCH)
        box(top, kit.METAL1, centre - 0.08, y(CONTACT_Y - LANDING_HALF), centre + 0.08, level)
        via1(top, centre, level)

        # A diode's gate and drain vias share one track. At short lengths their pads come closer than the
        # Metal1 space, so they are bridged.
        if gate_track == drain_track:
            for x0, x1 in island.strips[1::2]:
                drain = (x0 + x1) / 2
                if abs(drain - centre) - 2 * VIA1_PAD[0] < kit.METAL1_SPACE - 1e-9:
                    box(top, kit.METAL1, min(drain, centre) - VIA1_PAD[0], level - VIA1_PAD[1],
                        max(drain, centre) + VIA1_PAD[0], level + VIA1_PAD[1])

    def tie_dummy(self, top, island, y, finger):
        """Every terminal of a dummy to its rail, which is on the body net."""
        for x0, x1 in island.strips:
            box(top, kit.METAL1, x0, y(-finger / 2), x1, y(-finger - SOURCE_ZONE - RAIL / 2))
        centre = self.gate_contact(top, island, y)
        x0, x1 = island.strips[0]
        box(top, kit.METAL1, x0, y(-finger / 2), x1, y(CONTACT_Y + LANDING_HALF))
        box(top, kit.METAL1, x0, y(CONTACT_Y - LANDING_HALF), centre, y(CONTACT_Y + LANDING_HALF))

    def gate_contact(self, top, island, y):
        """Poly from every finger end to a bar, and a contact over the first finger; returns its x."""
        bar_end = CONTACT_Y + 0.15
        for x0, x1 in island.gates:
            box(top, kit.GATPOLY, x0, y(0), x1, y(bar_end))
        box(top, kit.GATPOLY, island.gates[0][0], y(0.18), island.gates[-1][1], y(bar_end))
        centre = (island.gates[0][0] + island.gates[0][1]) / 2
        place(top, draw.poly_contact(top.layout()), centre, y(CONTACT_Y))
        return centre

    def draw_rail(self, top, low, high, plan, opening):
        """The source rail of a pair of rows; returns its centre, where a source net of its own is strapped."""
        centre = (low + high) / 2
        if self.rail_net == self.body_net:
            box(top, kit.METAL1, opening[0], low, opening[2], high)
            return centre

        # dummies tie to the ring on both sides, and the sources run out over the right dummy in Metal2
        xs, span = plan.xs, plan.span
        first, last = xs[1], xs[-2] + span
        box(top, kit.METAL1, opening[0], low, xs[0] + span, high)
        box(top, kit.METAL1, xs[-1], low, opening[2], high)
        box(top, kit.METAL1, first, low, last, high)
        via1(top, last - 0.25, centre)
        strap = plan.strap_x[plan.straps.index(self.rail_net)]
        box(top, kit.METAL2, last - 0.40, centre - TRACK_WIDTH / 2, strap + 0.15, centre + TRACK_WIDTH / 2)
        return centre

    def matched(self, layout):
        plan = self.plan(layout)
        rows = []
        for row, (base, direction) in enumerate(plan.rows):
            band = sorted((base, base - direction * plan.finger))
            slots = [[round(x, 3), round(x + plan.span, 3), label] for x, label in zip(plan.xs, plan.labels(row))]
            rows.append({"y0": round(band[0], 3), "y1": round(band[1], 3), "slots": slots})
        return {"cells": {self.name: {"kind": self.kind, "ring": self.tie, "rows": rows}},
                "instances": [{"cell": self.name, "path": self.name, "x": 0.0, "y": 0.0,
                               "rotation": 0, "mirror": False}]}


@dataclass
class Plan:
    device: object
    strips: list
    gates: list
    span: float
    finger: float
    grid: list
    nets: list
    straps: list
    rows: list
    xs: list
    strap_x: list
    right_edge: float
    ring: GuardRing
    band_y: list

    def labels(self, row):
        return ["dummy"] + [label or "dummy" for label in self.grid[row]] + ["dummy"]


def snap(value):
    return math.ceil(value / kit.GRID - 1e-6) * kit.GRID


def farthest(low, high, ties):
    """Largest distance from a point of [low, high] to the nearest of the tie spans, which are sorted."""
    def distance(value):
        return min(max(start - value, value - end, 0.0) for start, end in ties)

    points = [low, high] + [(first[1] + second[0]) / 2 for first, second in zip(ties, ties[1:])]
    return max(distance(point) for point in points if low <= point <= high)


def via1(cell, x, y):
    place(cell, draw.via1(cell.layout()), x, y)


def via2(cell, x, y):
    place(cell, draw.via2(cell.layout()), x, y)
