from dataclasses import dataclass

from .. import kit
from ..cell import Cell, count, length, register
from ..layout import bounds, box, pcell, pin, place, poly_contact, um, via1
from .inverter_tap import check_fingers
from .stack import NTAP, area_length, spans

WELL = 0.31                     # n-well past the PMOS Activ and around the ties
TIE_GAP = 0.50                  # tie Activ to PMOS Activ, clear of the PMOS pSD and the tie's nBuLay
BAR = 0.40                      # height of the S and D bars
GATE_BAR = (0.20, 0.50)         # poly bar and G bar above the PMOS Activ
LATCHUP = 18.0                  # tallest finger that the tie below keeps inside the 20 um of LU.a
FINGER_MIN = 0.3                # the PCell draws narrower fingers without contacts, which fails drc and lvs


@dataclass(frozen=True)
class SourceFollower(Cell):
    """A PMOS source follower in its own n-well, which is tied to the source."""

    name: str = "source_follower"
    width: float = length(40.0, FINGER_MIN, 40.0)
    length: float = length(0.5, kit.MOS_L_MIN, 2.0)
    fingers: int = count(8, 1, 16)

    ports = ("D", "G", "S")
    directions = {"G": "INPUT"}

    def check(self):
        check_fingers("width", "fingers", self.width, self.fingers)
        finger = self.width / self.fingers
        if finger < FINGER_MIN - 1e-9:
            raise ValueError(f"width / fingers = {finger:g} um is below the {FINGER_MIN} um finger that the kit's "
                             "PCell draws with contacts")

    def spice(self):
        return "\n".join([
            f".subckt {self.name} D G S",
            f"XM D G S S {kit.PMOS} w={self.width:g}u l={self.length:g}u ng={self.fingers}",
            ".ends", ""])

    def draw(self, layout):
        top = layout.create_cell(self.name)
        device = pcell(layout, "pmos", model=kit.PMOS, w=um(self.width), l=um(self.length), ng=self.fingers)
        strips, gates = spans(device, kit.METAL1), spans(device, kit.GATPOLY)
        if len(strips) != self.fingers + 1 or len(gates) != self.fingers:
            raise RuntimeError(f"pmos PCell gave {len(strips)} strips and {len(gates)} gates for {self.fingers} "
                               "fingers")
        activ = bounds(device, kit.ACTIV)
        span = activ[2] - activ[0]
        finger = self.width / self.fingers

        # tie below the device; a tall finger also gets a tie column on its left
        column = finger + TIE_GAP > LATCHUP
        tie_y = WELL
        left = WELL
        device_left = left + (NTAP + TIE_GAP if column else 0.0)
        right = device_left + span
        x = device_left - activ[0]
        y = tie_y + NTAP + TIE_GAP - activ[1]
        place(top, pcell(layout, "ntap1", w=um(right - left), l=um(NTAP)), left, tie_y)
        place(top, device, x, y)
        strips = [(x + x0, x + x1) for x0, x1 in strips]
        gates = [(x + x0, x + x1) for x0, x1 in gates]
        bottom, ceiling = y + activ[1], y + activ[1] + finger
        box(top, kit.NWELL, 0, 0, right + WELL, ceiling + WELL)
        tie_middle = tie_y + NTAP / 2
        if column:
            place(top, pcell(layout, "ntap1", w=um(NTAP), l=um(ceiling - tie_y - NTAP)), left, tie_y + NTAP)
            box(top, kit.METAL1, left + 0.08, tie_middle, left + NTAP - 0.08, tie_y + NTAP + 0.5)

        # sources down to the tie
        pin(top, "Metal1", "S", left, tie_middle - BAR / 2, right, tie_middle + BAR / 2)
        for x0, x1 in strips[0::2]:
            box(top, kit.METAL1, x0, tie_middle, x1, bottom)

        # drains onto a Metal2 bar across the middle, a short strip lengthened down for the area rule
        middle = (bottom + ceiling) / 2
        for x0, x1 in strips[1::2]:
            place(top, via1(layout), (x0 + x1) / 2, middle)
            reach = area_length(x0, x1)
            if reach > finger:
                box(top, kit.METAL1, x0, ceiling - reach, x1, ceiling)
        pin(top, "Metal2", "D", device_left, middle - BAR / 2, right, middle + BAR / 2)

        # gates joined above the device, a contact on every finger
        low, high = (ceiling + offset for offset in GATE_BAR)
        for x0, x1 in gates:
            box(top, kit.GATPOLY, x0, ceiling, x1, high)
            place(top, poly_contact(layout), (x0 + x1) / 2, (low + high) / 2)
        box(top, kit.GATPOLY, gates[0][0], low, gates[-1][1], high)
        pin(top, "Metal1", "G", min(device_left, (gates[0][0] + gates[0][1]) / 2 - 0.13), low,
            max(right, (gates[-1][0] + gates[-1][1]) / 2 + 0.13), high)

        box(top, kit.PR_BOUNDARY, 0, 0, right + WELL, high)
        return top


register(SourceFollower())
