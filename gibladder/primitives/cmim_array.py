import math
from dataclasses import dataclass

from .. import kit
from ..cell import Cell, choice, count, counts, length, register
from ..layout import bounds, box, pcell, pin, place, um
from .matched import Group, centroid_grid, snap

# ARRAY GEOMETRY (um, from a unit's MIM edge unless named otherwise)
TAB_HALF = kit.TOPMETAL1_WIDTH / 2
STACK_HALF = 0.82               # half of the via stack's TopMetal1 pad
ISLAND_HALF = 0.31              # half of the via stack's Metal5 pad
ISLAND_X = kit.METAL5_MIM_ENCLOSURE + kit.METAL5_WIDE_SPACE + ISLAND_HALF
LINE_WIDTH = 0.30               # Metal4 line of one group in a channel
LINE_PITCH = LINE_WIDTH + kit.METAL4_SPACE
ROW_GAP = kit.TOPMETAL1_SPACE + 2 * 0.04
BUS_WIDTH = 0.40
BUS_PITCH = 0.80
BUS_CLEAR = 0.90                # last bus to the lowest MIM
BAR_HEIGHT = 1.00               # Metal5 bar over the top row that joins the bottom plates
STRAP_HEIGHT = 0.40             # Metal3 strap of the BOT port under that bar
TAB_OVERLAP = 1.00              # tab into the unit's top plate
DROP_METAL4 = (0.70, 0.30)      # the via stack's own Metal4 pad is below the area rule (M4.d)


@dataclass(frozen=True)
class CmimArray(Cell):
    """Equal cap_cmim units with one bottom plate (BOT) and a top plate net for every group.

    With more than one group the units are placed common-centroid, so each group's count must be even.
    edge = "ring" adds a ring of dummy units, both plates on BOT.
    """

    name: str = "cmim_array"
    width: float = length(8.12, kit.MIM_SIDE_MIN, 75.0)
    length: float = length(8.12, kit.MIM_SIDE_MIN, 75.0)
    groups: tuple = counts((4,), 1, 256, 8)
    rows: int = count(2, 1, 16)
    edge: str = choice("none", ("none", "ring"))

    directions = {}

    def check(self):
        area = self.width * self.length
        if area < kit.MIM_AREA_MIN - 1e-9:
            raise ValueError(f"unit of {self.width:g} um by {self.length:g} um has {area:.4f} um2 of MIM, below "
                             f"the kit's minimum of {kit.MIM_AREA_MIN} um2")
        if len(self.groups) > 1 and any(units % 2 for units in self.groups):
            raise ValueError(f"groups {tuple(self.groups)} must all be even to be placed common-centroid")
        if sum(self.groups) < self.rows:
            raise ValueError(f"{sum(self.groups)} units cannot fill {self.rows} rows")

    @property
    def top_nets(self):
        return ["TOP"] if len(self.groups) == 1 else [f"TOP{index}" for index in range(len(self.groups))]

    @property
    def ports(self):
        return (*self.top_nets, "BOT")

    def unit_ff(self, area_ff=1.5, edge_ff=0.04):
        """Capacitance of one unit in fF from the kit's area and perimeter terms."""
        return area_ff * self.width * self.length + edge_ff * 2 * (self.width + self.length)

    # PLACEMENT
    def core(self):
        """Net of every core position, row by row from the bottom, with None for a fill dummy."""
        nets = self.top_nets
        if len(self.groups) == 1:
            columns = math.ceil(self.groups[0] / self.rows)
            flat = [nets[0]] * self.groups[0] + [None] * (self.rows * columns - self.groups[0])
            return [flat[row * columns:(row + 1) * columns] for row in range(self.rows)]
        labels = [Group(net, units // 2, net, net) for net, units in zip(nets, self.groups)]
        return centroid_grid(labels, self.rows)

    def grid(self):
        core = self.core()
        if self.edge == "none":
            return core
        columns = len(core[0]) + 2
        return [[None] * columns] + [[None, *row, None] for row in core] + [[None] * columns]

    # SCHEMATIC
    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        index = 0
        for row in self.grid():
            for net in row:
                if net is not None:
                    lines.append(f"XC{index} {net} BOT {kit.CMIM_MODEL} w={self.width:g}u l={self.length:g}u")
                    index += 1
        return "\n".join(lines + [".ends", ""])

    # LAYOUT
    def draw(self, layout):
        top = layout.create_cell(self.name)
        unit = pcell(layout, "cmim", model=kit.CMIM_MODEL, w=um(self.width), l=um(self.length))
        island = pcell(layout, "via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
        tie = pcell(layout, "via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
        drop = pcell(layout, "via_stack", b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=1)
        bar_drop = pcell(layout, "via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=1)

        # the PCell sets its top plate inside the MIM by an amount that follows the Vmim grid
        plate_right = bounds(unit, kit.TOPMETAL1)[2]
        tab_start = min(plate_right, self.width) - TAB_OVERLAP

        grid = self.grid()
        nets = self.top_nets
        lines = len(nets)
        row_gap = max(ROW_GAP, 2 * kit.TOPMETAL1_WIDTH - self.length)
        channel = ISLAND_X + (lines - 1) * LINE_PITCH + STACK_HALF + kit.TOPMETAL1_SPACE + 0.04
        pitch_x = snap(self.width + channel)
        pitch_y = snap(self.length + row_gap)
        x0 = kit.METAL5_MIM_ENCLOSURE
        y0 = snap(lines * BUS_PITCH + BUS_CLEAR)
        columns = len(grid[0])

        def line_x(column, net):
            return x0 + column * pitch_x + self.width + ISLAND_X + nets.index(net) * LINE_PITCH

        def bus_y(net):
            return BUS_PITCH / 2 + nets.index(net) * BUS_PITCH

        # units, their tabs and the islands or ties in each channel
        for row, labels in enumerate(grid):
            for column, net in enumerate(labels):
                x, y = x0 + column * pitch_x, y0 + row * pitch_y
                place(top, unit, x, y)
                middle = y + self.length / 2
                if net is None:
                    stack_x = x + self.width + ISLAND_X
                    place(top, tie, stack_x, middle)
                    box(top, kit.METAL5, x + self.width, middle - ISLAND_HALF, stack_x + ISLAND_HALF,
                        middle + ISLAND_HALF)
                else:
                    stack_x = line_x(column, net)
                    place(top, island, stack_x, middle)
                box(top, kit.TOPMETAL1, x + tab_start, middle - TAB_HALF, stack_x, middle + TAB_HALF)

        # bottom plates joined down each column, then across by a bar over the top row
        plate_bottom = y0 - kit.METAL5_MIM_ENCLOSURE
        plate_top = y0 + (len(grid) - 1) * pitch_y + self.length + kit.METAL5_MIM_ENCLOSURE
        for column in range(columns):
            x = x0 + column * pitch_x
            box(top, kit.METAL5, x - kit.METAL5_MIM_ENCLOSURE, plate_bottom,
                x + self.width + kit.METAL5_MIM_ENCLOSURE, plate_top)
        right = x0 + (columns - 1) * pitch_x + self.width + channel - kit.TOPMETAL1_SPACE
        box(top, kit.METAL5, 0, plate_top, right, plate_top + BAR_HEIGHT)

        # BOT strap under the bar
        strap_y = plate_top + BAR_HEIGHT / 2
        for column in range(columns):
            x = x0 + column * pitch_x + self.width / 2
            place(top, bar_drop, x, strap_y)
            box(top, kit.METAL4, x - DROP_METAL4[0] / 2, strap_y - DROP_METAL4[1] / 2,
                x + DROP_METAL4[0] / 2, strap_y + DROP_METAL4[1] / 2)
        pin(top, "Metal3", "BOT", 0, strap_y - STRAP_HEIGHT / 2, right, strap_y + STRAP_HEIGHT / 2)

        # group lines down each channel to their buses
        line_top = y0 + (len(grid) - 1) * pitch_y + self.length / 2
        for net in nets:
            if not any(net in labels for labels in grid):
                raise RuntimeError(f"{self.name}: group {net} has no unit in the grid")
            for column in range(columns):
                if not any(labels[column] == net for labels in grid):
                    continue
                x = line_x(column, net)
                box(top, kit.METAL4, x - LINE_WIDTH / 2, bus_y(net) - 0.1, x + LINE_WIDTH / 2, line_top)
                place(top, drop, x, bus_y(net))
            pin(top, "Metal3", net, 0, bus_y(net) - BUS_WIDTH / 2, right, bus_y(net) + BUS_WIDTH / 2)

        box(top, kit.PR_BOUNDARY, 0, 0, right, plate_top + BAR_HEIGHT)
        return top


register(CmimArray())
register(CmimArray(name="cmim_decoupler", width=12.8, length=12.8, groups=(9,), rows=3))
register(CmimArray(name="cmim_pair", width=5.0, length=5.0, groups=(4, 4), rows=2, edge="ring"))
