from dataclasses import dataclass, field

import klayout.db as db

from . import kit
from .cell import lookup
from .layout import DBU, bounds, box, pcell, pin, place, region, to_dbu
from .lef import pins as pin_boxes
from .primitives.stack import PTAP, RAIL

# TRACKS, um
TRACK_PITCH = 0.42              # Metal3 0.20 wide at 0.22 space
TRACK_LOW = 0.70
TRACK_HIGH = 4.06               # a mirrored neighbour's top track is 0.98 um away
PAD = (0.145, 0.10)             # half sizes of a via's pad: across a Metal2 stub, along a Metal3 track
STUB_AREA = 0.144               # M2.d, in um2
SEGMENT_MIN = 0.75              # shortest Metal3 track piece, for the same area
BAR_MIN = 0.25                  # a Metal1 pin thinner than this gets a landing for the Via1
LANDING = 0.12                  # half height of that landing, 0.18 um short of a strip above the bar
EDGE = 0.05                     # a via on a long bar keeps this far inside its ends
WIDE_BAR = 0.6                  # a Metal1 pin wider than this takes its via at one end
SUPPLIES = ("VDD", "VSS")
VIA_PITCH = 0.50                # closer stubs of one net share one Via2
LINE = 0.15                     # half width of a block's Metal3 or Metal4 line
PATCH = 0.26                    # half height of a via pad passed through, for the 0.144 um2 area rule


def snap(value):
    return round(value / kit.GRID) * kit.GRID


def tracks(height):
    top = min(TRACK_HIGH, height - TRACK_LOW + 0.21)
    return [snap(TRACK_LOW + index * TRACK_PITCH) for index in range(int((top - TRACK_LOW) / TRACK_PITCH + 1e-6) + 1)]


def leaf(layout, name):
    """The drawn cell of that name, drawn once per layout however many composites place it."""
    found = layout.cell(name)
    return found if found is not None else lookup(name).draw(layout)


def place_instances(top, netlist, cells, origin):
    """Every instance of a composite's netlist at its origin, in um."""
    for name, cell, _ in netlist:
        place(top, cells[cell], *origin[name])


def via(layout, lower, upper):
    name = f"via_{lower}_{upper}"
    found = layout.cell(name)
    if found is None:
        drawn = pcell(layout, "via_stack", b_layer=lower, t_layer=upper, vn_columns=1, vn_rows=1)
        found = layout.cell(drawn.cell_index())
    return found


def stack(top, x, y, metals, patch):
    """Vias from the first metal to the last at (x, y); a metal passed through gets a patch of the given half
    width and half height, for its area rule."""
    layout = top.layout()
    for lower, upper in zip(metals, metals[1:]):
        place(top, via(layout, lower, upper), snap(x), snap(y))
    for metal in metals[1:-1]:
        box(top, kit.PIN_LAYERS[metal][0], snap(x) - patch[0], snap(y) - patch[1], snap(x) + patch[0],
            snap(y) + patch[1])


class Wiring:
    """Straight lines and via stacks of a block's router, in um."""

    def __init__(self, top, plan):
        self.top = top
        self.plan = plan

    def stack(self, x, y, metals):
        stack(self.top, x, y, metals, (PAD[0], PATCH))

    def vertical(self, layer, x, y0, y1, half=LINE):
        low, high = sorted((y0, y1))
        box(self.top, layer, x - half, low - PAD[1], x + half, high + PAD[1])

    def horizontal(self, layer, y, x0, x1, half=0.10):
        low, high = sorted((x0, x1))
        box(self.top, layer, low - PAD[0], y - half, high + PAD[0], y + half)


def overlap(first, second, space):
    return (first[0] < second[2] + space and second[0] < first[2] + space and
            first[1] < second[3] + space and second[1] < first[3] + space)


@dataclass
class Pin:
    instance: str
    port: str
    metal: str
    area: tuple                 # x0, y0, x1, y1 in um


@dataclass
class Row:
    """Leaf cells placed left to right on one row, wired by Metal2 stubs onto Metal3 tracks.

    Each net runs on one Metal3 track, or on two joined by one stub that reaches both. The Metal2 of the
    placed cells is kept as an obstacle, so a stub that would pass a transmission gate's bars takes another
    track instead.
    """

    top: object
    height: float
    x: float = 0.0
    pins: dict = field(default_factory=dict)          # net to [Pin]
    owners: dict = field(default_factory=dict)        # instance to its cell name
    metal2: list = field(default_factory=list)        # (net or None, box)
    metal3: dict = field(default_factory=dict)        # track to [(net, x0, x1)]
    placed: dict = field(default_factory=dict)        # net to its port pins, [(track, x0, x1)]

    # PLACEMENT
    def put(self, instance, name, nets, gap=0.0):
        layout = self.top.layout()
        drawn = leaf(layout, name)
        frame = region(drawn, kit.PR_BOUNDARY).bbox()
        if abs(frame.height() * DBU - self.height) > 1e-6:
            raise ValueError(f"{instance} ({name}) is {frame.height() * DBU:.3f} um high, not the "
                             f"{self.height:.3f} um row")
        self.x = snap(self.x + gap)
        place(self.top, drawn, self.x, 0)
        boxes = pin_boxes(drawn)
        ports = lookup(name).ports
        owned = []
        for port, net in zip(ports, nets):
            (metal, area), = boxes[port]
            shape = tuple(value * DBU for value in (area.left, area.bottom, area.right, area.top))
            shape = (shape[0] + self.x, shape[1], shape[2] + self.x, shape[3])
            self.pins.setdefault(net, []).append(Pin(instance, port, metal, shape))
            if metal == "Metal2":
                owned.append((net, shape))

        # Metal2 of the cell, named where it lies under one of its pins
        for piece in region(drawn, kit.METAL2).each():
            area = piece.bbox()
            shape = (area.left * DBU + self.x, area.bottom * DBU, area.right * DBU + self.x, area.top * DBU)
            net = next((net for net, pin_area in owned if overlap(shape, pin_area, -1e-6)), None)
            self.metal2.append((net, shape))
        self.owners[instance] = name
        self.x = snap(self.x + frame.width() * DBU)

    # ROUTING
    def route(self, net, track=None, join=None, port=False):
        """Wires one net. track is one y or a pair; join is the (instance, port) whose stub reaches both.
        Without a track, the free track nearest to the pins is taken.
        """
        found = self.pins.get(net)
        if not found:
            raise ValueError(f"no pins on net {net}")
        spots = [self.spot(pin, self.far_end(pin)) for pin in found]
        if track is None:
            middle = sum(y for _, y, _ in spots) / len(spots)
            choices = [[y] for y in sorted(tracks(self.height), key=lambda y: abs(y - middle))]
        else:
            choices = [list(track) if isinstance(track, (tuple, list)) else [track]]
        problems = []
        for lines in choices:
            try:
                plan = self.plan(net, found, spots, lines, join)
            except ValueError as error:
                problems.append(str(error))
                continue
            self.draw(net, plan, port)
            return lines
        raise ValueError(f"net {net}: no track fits; {problems[0] if len(problems) == 1 else problems[:3]}")

    def far_end(self, pin):
        """On a long Metal1 bar, the end away from the other pins of its cell; else None, the middle."""
        x0, _, x1, _ = pin.area
        if pin.metal != "Metal1" or x1 - x0 <= WIDE_BAR:
            return None
        others = [(other.area[0] + other.area[2]) / 2 for found in self.pins.values() for other in found
                  if other.instance == pin.instance and other.port != pin.port and other.port not in SUPPLIES]
        ends = (snap(x0 + PAD[0] + EDGE), snap(x1 - PAD[0] - EDGE))
        return max(ends, key=lambda end: min((abs(end - other) for other in others), default=0.0))

    @staticmethod
    def spot(pin, x=None):
        """Where a pin takes its via: x (by default its middle), y and whether a Via1 is needed."""
        x0, y0, x1, y1 = pin.area
        return snap((x0 + x1) / 2 if x is None else x), snap((y0 + y1) / 2), pin.metal == "Metal1"

    def plan(self, net, found, spots, lines, join):
        """Stubs of one net on the given tracks; ValueError when a stub or a track piece would clash."""
        stubs = []
        for pin, (x, y, _) in zip(found, spots):
            if join and (pin.instance, pin.port) == join:
                reach = [min(lines + [y]), max(lines + [y])]
            else:
                nearest = min(lines, key=lambda line: abs(line - y))
                reach = sorted((y, nearest))
            stubs.append(self.stub(net, pin, x, *reach))
        if len(lines) > 1 and not join:
            raise ValueError(f"net {net} is on {len(lines)} tracks with no joining stub")

        # stubs of one net closer than the spacing are bridged, so that no notch is left between them
        bridges = []
        for index, first in enumerate(stubs):
            for second in stubs[index + 1:]:
                if overlap(first, second, kit.METAL2_SPACE - 1e-6) and not overlap(first, second, 0):
                    bottom, top = max(first[1], second[1]), min(first[3], second[3])
                    if top - bottom < 2 * PAD[1]:
                        raise ValueError(f"net {net}: stubs {first} and {second} are too close to bridge")
                    bridges.append((min(first[0], second[0]), bottom, max(first[2], second[2]), top))

        # track pieces
        pieces = []
        for line in lines:
            xs = [x for (x, _, _), stub in zip(spots, stubs) if stub[1] - 1e-6 <= line - PAD[1] and
                  line + PAD[1] <= stub[3] + 1e-6]
            if not xs:
                raise ValueError(f"net {net}: no stub reaches the track at {line}")
            low, high = min(xs) - PAD[0], max(xs) + PAD[0]
            if high - low < SEGMENT_MIN:
                middle = (low + high) / 2
                low, high = middle - SEGMENT_MIN / 2, middle + SEGMENT_MIN / 2
            inside = kit.METAL3_SPACE / 2
            shift = max(0.0, inside - low) - max(0.0, high - (self.x - inside))
            low, high = low + shift, high + shift
            for other, start, end in self.metal3.get(line, []):
                if other != net and low < end + kit.METAL3_SPACE and start < high + kit.METAL3_SPACE:
                    raise ValueError(f"net {net}: track {line} is taken by {other} from {start:.3f} to {end:.3f}")
            pieces.append((line, snap(low), snap(high)))
        return list(zip(spots, stubs)), pieces, bridges

    def stub(self, net, pin, x, low, high):
        """A vertical Metal2 stub from low to high at x, lengthened to the area rule away from obstacles."""
        need = STUB_AREA / (2 * PAD[0])
        low, high = low - PAD[1], high + PAD[1]
        short = max(0.0, need - (high - low))
        tries = [(low - short / 2, high + short / 2), (low, high + short), (low - short, high)] if short else \
                [(low, high)]
        for bottom, top in tries:
            shape = (x - PAD[0], snap(bottom), x + PAD[0], snap(top))
            clash = [(other, found) for other, found in self.metal2 if other != net and
                     overlap(shape, found, kit.METAL2_SPACE - 1e-6)]
            if not clash:
                return shape
        other, found = clash[0]
        raise ValueError(f"net {net}: stub at {pin.instance}.{pin.port} ({shape}) comes within "
                         f"{kit.METAL2_SPACE} um of {other or 'cell Metal2'} at {found}")

    def draw(self, net, plan, port):
        layout = self.top.layout()
        stubs, segments, bridges = plan
        for ((x, y, needs_via), shape), found in zip(stubs, self.pins[net]):
            if needs_via:
                x0, y0, x1, y1 = found.area
                if y1 - y0 < BAR_MIN:
                    box(self.top, kit.METAL1, x - PAD[0], y - LANDING, x + PAD[0], y + LANDING)
                place(self.top, via(layout, "Metal1", "Metal2"), x, y)
            box(self.top, kit.METAL2, *shape)
            self.metal2.append((net, shape))
        for shape in bridges:
            box(self.top, kit.METAL2, *shape)
            self.metal2.append((net, shape))
        for line, low, high in segments:
            box(self.top, kit.METAL3, low, line - PAD[1], high, line + PAD[1])
            self.metal3.setdefault(line, []).append((net, low, high))
            landed = []
            for (x, _, _), shape in stubs:
                reaches = shape[1] - 1e-6 <= line - PAD[1] and line + PAD[1] <= shape[3] + 1e-6
                if reaches and all(abs(x - other) >= VIA_PITCH for other in landed):
                    place(self.top, via(layout, "Metal2", "Metal3"), x, line)
                    landed.append(x)
        if port:
            line, low, high = segments[0]
            pin(self.top, "Metal3", net, low, line - PAD[1], high, line + PAD[1])
        self.placed[net] = segments

    # RAILS
    def finish(self, width=None):
        """Rails, wells and tie implants across the whole row, the supply pins and the boundary."""
        width = snap(width if width is not None else self.x)
        layout = self.top.layout()
        cells = [layout.cell(name) for name in set(self.owners.values())]
        vdd = min(pin_boxes(cell)["VDD"][0][1].bottom for cell in cells) * DBU
        low = max(region(cell, kit.NWELL).bbox().bottom for cell in cells) * DBU
        box(self.top, kit.METAL1, 0, 0, width, RAIL)
        box(self.top, kit.METAL1, 0, vdd, width, vdd + RAIL)
        box(self.top, kit.NWELL, 0, low, width, self.height)
        box(self.top, kit.PSD, 0, (RAIL - PTAP) / 2 - 0.03, width, (RAIL + PTAP) / 2 + 0.03)
        pin(self.top, "Metal1", "VSS", 0, 0, width, RAIL)
        pin(self.top, "Metal1", "VDD", 0, vdd, width, vdd + RAIL)
        box(self.top, kit.PR_BOUNDARY, 0, 0, width, self.height)
        return width


def frame(cell):
    x0, y0, x1, y1 = bounds(cell, kit.PR_BOUNDARY)
    return (x1 - x0, y1 - y0)


def one_box(cell):
    """Each port's first pin box, in um."""
    return {port: tuple(value * DBU for value in (area.left, area.bottom, area.right, area.top))
            for port, ((_, area), *_) in pin_boxes(cell).items()}


def centre_y(shape):
    return (shape[1] + shape[3]) / 2


def transformed(area, transform):
    """A box in um through a db.Trans in dbu."""
    shape = db.Box(*(to_dbu(value) for value in area)).transformed(transform)
    return tuple(value * DBU for value in (shape.left, shape.bottom, shape.right, shape.top))
