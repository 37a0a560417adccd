from dataclasses import dataclass

import klayout.db as db

from .. import kit
from ..cell import Cell, choice, length, register
from ..layout import box, layer, pin, to_dbu

PITCH = kit.CONT_SIZE + kit.CONT_SPACE


@dataclass(frozen=True)
class GuardRing(Cell):
    """A closed ring of substrate ties (ptap, to VSS) or n-well ties (ntap, to VDD) around a clear box."""

    name: str = "guard_ring"
    tie: str = choice("ptap", ("ptap", "ntap"))
    inner_width: float = length(4.0, 1.0, 400.0)
    inner_height: float = length(4.0, 1.0, 400.0)
    ring_width: float = length(0.5, 0.30, 2.0)

    directions = {}

    @property
    def net(self):
        return "VSS" if self.tie == "ptap" else "VDD"

    @property
    def ports(self):
        return (self.net,)

    @property
    def margin(self):
        """Ring Activ to cell boundary: the implant or well that must enclose the ties."""
        return kit.PSD_PTAP_ENCLOSURE if self.tie == "ptap" else kit.NWELL_NTAP_ENCLOSURE

    @property
    def size(self):
        return (self.inner_width + 2 * (self.ring_width + self.margin),
                self.inner_height + 2 * (self.ring_width + self.margin))

    @property
    def opening(self):
        """The clear box inside the ring, in the cell's own um."""
        start = self.margin + self.ring_width
        return (start, start, start + self.inner_width, start + self.inner_height)

    def spice(self):
        return f".subckt {self.name} {self.net}\n.ends\n"

    def matched(self, layout):
        return {"cells": {}, "instances": [], "ring": {"tie": self.tie, "net": self.net}}

    def draw(self, layout):
        top = layout.create_cell(self.name)
        width, height = self.size
        x0 = y0 = self.margin
        x1, y1 = width - self.margin, height - self.margin
        inner = self.opening

        # ring shapes
        ring = ring_region(x0, y0, x1, y1, *inner)
        top.shapes(layer(layout, kit.ACTIV)).insert(ring)
        top.shapes(layer(layout, kit.METAL1)).insert(ring)
        grow = self.margin
        well_or_implant = ring_region(x0 - grow, y0 - grow, x1 + grow, y1 + grow,
                                      inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow)
        top.shapes(layer(layout, kit.PSD if self.tie == "ptap" else kit.NWELL)).insert(well_or_implant)

        # contacts along each side; the upright sides stop short of the corners' contacts
        middle = self.ring_width / 2
        reach = kit.CONT_ACTIV_ENCLOSURE
        corner = middle + kit.CONT_SIZE / 2 + kit.CONT_SPACE
        for y in (y0 + middle, y1 - middle):
            for x in contact_row(x0 + reach, x1 - reach):
                square(top, x, y)
        for x in (x0 + middle, x1 - middle):
            for y in contact_row(y0 + corner, y1 - corner):
                square(top, x, y)

        pin(top, "Metal1", self.net, x0, y0, x1, y0 + self.ring_width)
        box(top, kit.PR_BOUNDARY, 0, 0, width, height)
        return top


def ring_region(x0, y0, x1, y1, inner_x0, inner_y0, inner_x1, inner_y1):
    outer = db.Region(db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1)))
    hole = db.Region(db.Box(to_dbu(inner_x0), to_dbu(inner_y0), to_dbu(inner_x1), to_dbu(inner_y1)))
    return outer - hole


def contact_row(start, end):
    """Centres of the contacts that fit between start and end, spread evenly and on the grid."""
    count = int((end - start + kit.CONT_SPACE) // PITCH)
    if count < 1:
        return []
    spare = (end - start) - (count * kit.CONT_SIZE + (count - 1) * kit.CONT_SPACE)
    first = start + spare / 2 + kit.CONT_SIZE / 2
    return [snap(first + index * PITCH) for index in range(count)]


def snap(value):
    return round(value / kit.GRID) * kit.GRID


def square(cell, x, y):
    half = kit.CONT_SIZE / 2
    box(cell, kit.CONT, x - half, y - half, x + half, y + half)


register(GuardRing())
