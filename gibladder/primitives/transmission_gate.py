from dataclasses import dataclass

from .. import kit
from ..cell import Cell, count, length, register
from ..layout import box, pin
from .inverter_tap import check_fingers
from .stack import Stack

# GAP BANDS, from the NMOS Activ top
NMOS_GATE_BAR = (0.10, 0.30)
PMOS_GATE_BAR = (0.55, 0.75)
A_BAR = (0.115, 0.315)
B_BAR = (0.535, 0.735)


@dataclass(frozen=True)
class TransmissionGate(Cell):
    name: str = "transmission_gate"
    nmos_width: float = length(1.0, kit.MOS_W_MIN, 8.0)
    pmos_width: float = length(2.0, kit.MOS_W_MIN, 8.0)
    length: float = length(0.13, kit.MOS_L_MIN, 2.0)
    fingers: int = count(2, 1, 8)

    ports = ("A", "B", "EN", "EN_B", "VDD", "VSS")
    directions = {"EN": "INPUT", "EN_B": "INPUT"}

    def check(self):
        check_fingers("nmos_width", "fingers", self.nmos_width, self.fingers)
        check_fingers("pmos_width", "fingers", self.pmos_width, self.fingers)

    def spice(self):
        return "\n".join([
            f".subckt {self.name} A B EN EN_B VDD VSS",
            f"XMN A EN B VSS {kit.NMOS} w={self.nmos_width:g}u l={self.length:g}u ng={self.fingers}",
            f"XMP A EN_B B VDD {kit.PMOS} w={self.pmos_width:g}u l={self.length:g}u ng={self.fingers}",
            ".ends", ""])

    def draw(self, layout):
        top = layout.create_cell(self.name)
        stack = Stack(top, (self.nmos_width, self.length, self.fingers),
                      (self.pmos_width, self.length, self.fingers), right_margin=0.57)
        nmos, pmos = stack.nmos, stack.pmos

        # every strip through the gap; even strips are A, odd strips B
        for column, (x0, x1) in enumerate(nmos.strips):
            box(top, kit.METAL1, x0, nmos.bottom + nmos.width / 2, x1, pmos.bottom + pmos.width / 2)
        a_low, a_high = stack.gap(*A_BAR)
        b_low, b_high = stack.gap(*B_BAR)
        for column, (x0, x1) in enumerate(nmos.strips):
            stack.via1((x0 + x1) / 2, (a_low + a_high) / 2 if column % 2 == 0 else (b_low + b_high) / 2)
        edge = kit.METAL2_SPACE / 2 + 0.01
        a_right = nmos.strips[-1 if self.fingers % 2 == 0 else -2][1] + 0.05
        b_left = nmos.strips[1][0] - 0.05
        pin(top, "Metal2", "A", edge, a_low, a_right, a_high)
        pin(top, "Metal2", "B", b_left, b_low, stack.width - edge, b_high)

        # gates: EN on the left, EN_B on the right
        # The pads share their gap bands with the A and B bars, so each is carried on Metal1 past its device,
        # where a Via1 can land clear of the bars.
        enable, enable_b = stack.gates_apart(NMOS_GATE_BAR, PMOS_GATE_BAR)
        pin(top, "Metal1", "EN", *enable)
        pin(top, "Metal1", "EN_B", *enable_b)

        stack.frame()
        return top


register(TransmissionGate())

# the flip-flop's four gates, one finger each
register(TransmissionGate(name="dff_gate", nmos_width=0.5, pmos_width=0.5, fingers=1))

# the sampling switch of sample_ramp, repeated in parallel, and its trim and boost switches
register(TransmissionGate(name="sample_switch", nmos_width=2.4, pmos_width=7.2, fingers=6))
register(TransmissionGate(name="trim_switch", nmos_width=1.0, pmos_width=4.0, fingers=2))
register(TransmissionGate(name="boost_switch", nmos_width=4.0, pmos_width=8.0, fingers=4))
