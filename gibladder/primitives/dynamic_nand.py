from dataclasses import dataclass

from .. import kit
from ..cell import Cell, length, register
from ..layout import pin
from .inverter_tap import check_fingers
from .stack import Stack

# GAP BANDS, from the NMOS Activ top
NMOS_GATE_BAR = (0.10, 0.30)
PMOS_GATE_BAR = (0.55, 0.75)
OUTPUT_BAR = (0.40, 0.66)       # 0.26 um high for a Via1, and 0.19 um under the PMOS source strips

B_DROP = 0.25                   # B's landing then clears the PRE_B landing above it

# The PMOS is folded into two fingers. As one finger of 1 um above the 0.8 um NMOS fingers it would push the
# n-well tie up and make the cell 4.85 um high, off the ladder row.
PMOS_FINGERS = 2

# Narrower fingers come out of the PCell with their Activ widened at the contacts, past the finger that the
# Stack places its gate bars against.
FINGER_MIN = 0.3

# Half the Metal2 space is needed past the router's Via1 pads on B and PRE_B, because the cell to the right
# takes the same pads 0.105 um inside its left edge.
RIGHT_MARGIN = 0.57


@dataclass(frozen=True)
class DynamicNand(Cell):
    name: str = "dynamic_nand"
    nmos_width: float = length(1.0, FINGER_MIN, 4.0)                    # each of the two in series
    nmos_length: float = length(0.13, kit.MOS_L_MIN, 1.0)
    pmos_width: float = length(1.0, PMOS_FINGERS * FINGER_MIN, 4.0)     # both fingers together
    pmos_length: float = length(0.13, kit.MOS_L_MIN, 1.0)

    ports = ("A", "B", "PRE_B", "Y", "VDD", "VSS")
    directions = {"A": "INPUT", "B": "INPUT", "PRE_B": "INPUT", "Y": "OUTPUT"}

    def check(self):
        check_fingers("pmos_width", str(PMOS_FINGERS), self.pmos_width, PMOS_FINGERS)

    def spice(self):
        nmos = f"{kit.NMOS} w={self.nmos_width:g}u l={self.nmos_length:g}u ng=1"
        pmos = f"{kit.PMOS} w={self.pmos_width:g}u l={self.pmos_length:g}u ng={PMOS_FINGERS}"
        return "\n".join([
            f".subckt {self.name} A B PRE_B Y VDD VSS",
            f"XMN1 Y B MID VSS {nmos}",
            f"XMN2 MID A VSS VSS {nmos}",
            f"XMP Y PRE_B VDD VDD {pmos}",
            ".ends", ""])

    def draw(self, layout):
        top = layout.create_cell(self.name)

        # NMOS fingers: 0 is A, 1 is B
        stack = Stack(top, (2 * self.nmos_width, self.nmos_length, 2),
                      (self.pmos_width, self.pmos_length, PMOS_FINGERS), right_margin=RIGHT_MARGIN)
        nmos, pmos = stack.nmos, stack.pmos

        # sources to the rails
        stack.strip_to_vss(nmos, 0)
        stack.strip_to_vdd(pmos, 0)
        stack.strip_to_vdd(pmos, 2)

        # the inner NMOS strip connects to nothing
        stack.float_strip(nmos, 1)

        # output bar
        bar_low, bar_high = stack.gap(*OUTPUT_BAR)
        stack.strip_to(nmos, 2, bar_high)
        stack.strip_to(pmos, 1, bar_low)
        left = min(nmos.strips[2][0], pmos.strips[1][0])
        right = max(nmos.strips[2][1], pmos.strips[1][1])
        pin(top, "Metal1", "Y", left, bar_low, right, bar_high)

        # NMOS gates: A to the left, B to the right below the PRE_B pad
        low, high = stack.gap(*NMOS_GATE_BAR)
        stack.gate_to(nmos, low, high)
        pin(top, "Metal1", "A", *stack.gate_pad("left", low, high, nmos, finger=0))
        pin(top, "Metal1", "B", *stack.gate_pad("right", low, high, nmos, finger=1, drop=B_DROP))

        # PRE_B carried up past the PMOS, where a Via1 lands clear of B's
        low, high = stack.gap(*PMOS_GATE_BAR)
        stack.gate_to(pmos, low, high)
        pin(top, "Metal1", "PRE_B", *stack.carry_up(stack.gate_pad("right", low, high, pmos)))

        stack.frame()
        return top


register(DynamicNand())
