import math
from dataclasses import dataclass

from .. import kit
from ..layout import DBU, box, bounds, pcell, pin, place, region, um

RAIL = 0.40
PTAP = 0.30
NTAP = 0.55                     # nBuLay of ntap1 must be 1 um both ways (NBL.a)
TIE_MARGIN = 0.15               # ntap1's nBuLay reaches 0.24 past its Activ, so neighbours' pieces merge
NMOS_BOTTOM = 0.90              # pSD of the substrate tie is 0.3 um from the gate (pSD.j)
GAP = 0.85                      # NMOS Activ top to PMOS Activ bottom
WELL_EDGE = 0.40                # n-well edge above the NMOS Activ
PMOS_TO_TIE = 0.50
TIE_TO_TOP = 0.25
ROW = 4.55                      # height of the ladder row; a cell with smaller devices is padded above its PMOS
LEFT = 0.57
PAD_OFFSET = 0.32               # gate pad centre from the nearest Activ edge
PAD_HALF = 0.13
PAD_POLY_HALF = 0.15            # poly of the contact's via_stack
PAD_REACH = 0.25                # pad Metal1 half height, for area
PIN_REACH = 0.30                # height of a carried gate pin, where it takes a Via1


def area_length(x0, x1):
    """Length on the grid that a Metal1 strip from x0 to x1 needs for the area rule."""
    return math.ceil(kit.METAL1_AREA / (x1 - x0) / kit.GRID - 1e-6) * kit.GRID


@dataclass
class Device:
    """A placed MOS PCell and the x positions of its source/drain strips and gates."""

    cell: object
    x: float
    y: float
    width: float                # finger width, um
    strips: list                # (x0, x1) of each Metal1 strip, left to right
    gates: list                 # (x0, x1) of each poly finger

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return self.y + self.width


def spans(cell, spec):
    """x extents of the separate pieces of one layer, left to right."""
    return sorted((piece.bbox().left * DBU, piece.bbox().right * DBU) for piece in region(cell, spec).each())


def mos(layout, kind, width, length, fingers):
    model = kit.NMOS if kind == "nmos" else kit.PMOS
    cell = pcell(layout, kind, model=model, w=um(width), l=um(length), ng=fingers)
    strips, gates = spans(cell, kit.METAL1), spans(cell, kit.GATPOLY)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{kind} PCell gave {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    activ = bounds(cell, kit.ACTIV)
    return cell, activ[2] - activ[0]


class Stack:
    """Places an NMOS and a PMOS in one column and draws rails, ties and wells around them.

    The rails, the n-well and the ties run to within half a spacing of both sides, so that cells drawn on
    it merge with their neighbours in a row.
    """

    def __init__(self, top, nmos, pmos, right_margin):
        self.top = top
        layout = top.layout()
        n_cell, n_span = mos(layout, "nmos", *nmos)
        p_cell, p_span = mos(layout, "pmos", *pmos)
        self.activ_span = max(n_span, p_span)
        self.width = self.snap(max(LEFT + self.activ_span + right_margin,
                                   kit.NTAP_WIDTH_MIN + 2 * TIE_MARGIN))
        n_width = nmos[0] / nmos[2]
        p_width = pmos[0] / pmos[2]
        n_y = NMOS_BOTTOM
        p_y = n_y + n_width + GAP
        self.nmos = self.put(n_cell, LEFT, n_y, n_width)
        self.pmos = self.put(p_cell, LEFT, p_y, p_width)
        self.gap_base = self.nmos.top
        self.height = self.snap(max(self.pmos.top + PMOS_TO_TIE + NTAP + TIE_TO_TOP, ROW))
        tie_y = self.height - TIE_TO_TOP - NTAP
        self.rails(tie_y)

    @staticmethod
    def snap(value):
        return round(value / kit.GRID) * kit.GRID

    def put(self, cell, x, y, width):
        place(self.top, cell, x, y)
        strips = [(x + x0, x + x1) for x0, x1 in spans(cell, kit.METAL1)]
        gates = [(x + x0, x + x1) for x0, x1 in spans(cell, kit.GATPOLY)]
        return Device(cell, x, y, width, strips, gates)

    def rails(self, tie_y):
        layout = self.top.layout()
        tie_width = self.width - 2 * TIE_MARGIN
        ptap = pcell(layout, "ptap1", w=um(tie_width), l=um(PTAP))
        ntap = pcell(layout, "ntap1", w=um(tie_width), l=um(NTAP))
        place(self.top, ptap, TIE_MARGIN, (RAIL - PTAP) / 2)
        place(self.top, ntap, TIE_MARGIN, tie_y)
        box(self.top, kit.METAL1, 0, 0, self.width, RAIL)
        box(self.top, kit.PSD, 0, (RAIL - PTAP) / 2 - 0.03, self.width, (RAIL + PTAP) / 2 + 0.03)
        self.vdd_rail = (tie_y + (NTAP - RAIL) / 2, tie_y + (NTAP + RAIL) / 2)
        box(self.top, kit.METAL1, 0, self.vdd_rail[0], self.width, self.vdd_rail[1])
        box(self.top, kit.NWELL, 0, self.gap_base + WELL_EDGE, self.width, self.height)

    def frame(self):
        """The supply pins on the rails and the cell's boundary."""
        pin(self.top, "Metal1", "VSS", 0, 0, self.width, RAIL)
        pin(self.top, "Metal1", "VDD", 0, self.vdd_rail[0], self.width, self.vdd_rail[1])
        box(self.top, kit.PR_BOUNDARY, 0, 0, self.width, self.height)

    def gap(self, low, high):
        """A y band inside the gap, given from the NMOS Activ top."""
        return self.gap_base + low, self.gap_base + high

    def strip_to_vss(self, device, index):
        x0, x1 = device.strips[index]
        box(self.top, kit.METAL1, x0, RAIL / 2, x1, device.bottom + device.width / 2)

    def strip_to_vdd(self, device, index):
        x0, x1 = device.strips[index]
        box(self.top, kit.METAL1, x0, device.bottom + device.width / 2, x1, sum(self.vdd_rail) / 2)

    def strip_to(self, device, index, y):
        x0, x1 = device.strips[index]
        middle = device.bottom + device.width / 2
        box(self.top, kit.METAL1, x0, min(middle, y), x1, max(middle, y))

    def float_strip(self, device, index):
        """A strip that connects to nothing, lengthened toward the VSS rail where it is too short for the Metal1
        area rule."""
        x0, x1 = device.strips[index]
        reach = area_length(x0, x1)
        if reach > device.width:
            box(self.top, kit.METAL1, x0, device.top - reach, x1, device.top)

    def carry_down(self, landing):
        """A gate pad's landing carried on Metal1 down beside the NMOS, clear of the gap's Metal2; the pin box
        is the bottom PIN_REACH of it, where a Via1 lands."""
        x0, _, x1, y1 = landing
        bottom = RAIL + kit.METAL1_SPACE
        box(self.top, kit.METAL1, x0, bottom, x1, y1)
        return x0, bottom, x1, bottom + PIN_REACH

    def carry_up(self, landing):
        """The same, up beside the PMOS to the spacing below the n-well tie."""
        x0, y0, x1, _ = landing
        ceiling = self.vdd_rail[0] - (NTAP - RAIL) / 2 - kit.METAL1_SPACE
        box(self.top, kit.METAL1, x0, y0, x1, ceiling)
        return x0, ceiling - PIN_REACH, x1, ceiling

    def gate_to(self, device, y0, y1):
        """Poly from every finger of a device to a bar in the gap."""
        for x0, x1 in device.gates:
            if device is self.nmos:
                box(self.top, kit.GATPOLY, x0, device.top, x1, y1)
            else:
                box(self.top, kit.GATPOLY, x0, y0, x1, device.bottom)

    def gates_apart(self, nmos_band, pmos_band):
        """Each device's gates on a pad of its own, the NMOS's carried down on the left and the PMOS's up on the
        right, so that both take their Via1 clear of the gap; returns the two pin boxes."""
        low, high = self.gap(*nmos_band)
        self.gate_to(self.nmos, low, high)
        down = self.carry_down(self.gate_pad("left", low, high, self.nmos))
        low, high = self.gap(*pmos_band)
        self.gate_to(self.pmos, low, high)
        return down, self.carry_up(self.gate_pad("right", low, high, self.pmos))

    def gate_pad(self, side, y0, y1, device, finger=None, drop=0.0):
        """Poly bar from the fingers to a contact beside the Activ, with a Metal1 landing for a pin.

        finger takes a single finger rather than all of them. drop lowers the contact and its landing below
        the bar, which frees the gap above the landing for a Metal1 bar. Returns the landing box.
        """
        layout = self.top.layout()
        gates = device.gates if finger is None else [device.gates[finger]]
        centre_y = (y0 + y1) / 2 - drop
        if side == "left":
            centre_x = LEFT - PAD_OFFSET
            bar = (centre_x, gates[-1][1])
        else:
            centre_x = LEFT + self.activ_span + PAD_OFFSET
            bar = (gates[0][0], centre_x)
        box(self.top, kit.GATPOLY, bar[0], y0, bar[1], y1)
        if drop:
            box(self.top, kit.GATPOLY, centre_x - PAD_POLY_HALF, centre_y, centre_x + PAD_POLY_HALF, y1)
        place(self.top, layout.cell(self.poly_contact_index()), centre_x, centre_y)
        landing = (centre_x - PAD_HALF, centre_y - PAD_REACH, centre_x + PAD_HALF, centre_y + PAD_REACH)
        box(self.top, kit.METAL1, *landing)
        return landing

    def poly_contact_index(self):
        if not hasattr(self, "_poly_contact"):
            self._poly_contact = pcell(self.top.layout(), "via_stack", b_layer="GatPoly", t_layer="Metal1",
                                       vn_columns=1, vn_rows=1).cell_index()
        return self._poly_contact

    def via1(self, x, y):
        if not hasattr(self, "_via1"):
            self._via1 = pcell(self.top.layout(), "via_stack", b_layer="Metal1", t_layer="Metal2",
                               vn_columns=1, vn_rows=1).cell_index()
        place(self.top, self.top.layout().cell(self._via1), x, y)
