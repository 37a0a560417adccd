from dataclasses import dataclass

from .. import kit
from ..cell import Cell, length, register
from ..layout import pin
from .stack import Stack

# GAP BANDS, from the NMOS Activ top
GATE_BAR = (0.10, 0.30)
OUTPUT_BAR = (0.40, 0.66)       # 0.26 um high for a Via1, and 0.19 um under the PMOS source strip

# B's contact sits below the gate bar, so that its landing clears the output bar that runs over it to the
# right edge.
B_DROP = 0.25

# Narrower fingers come out of the PCell with their Activ widened at the contacts, past the finger that the
# Stack places its gate bars against.
WIDTH_MIN = 0.3

# The poly lines of the NMOS and the PMOS meet in the gap. With lengths further apart than this, the A line of
# one device comes closer than the poly space to the B line of the other.
LENGTH_STEP_MAX = 0.15


@dataclass(frozen=True)
class Nand2(Cell):
    name: str = "nand2"
    nmos_width: float = length(0.75, WIDTH_MIN, 8.0)          # each of the two in series
    nmos_length: float = length(0.245, kit.MOS_L_MIN, 2.0)
    pmos_width: float = length(0.75, WIDTH_MIN, 8.0)          # each of the two in parallel
    pmos_length: float = length(0.245, kit.MOS_L_MIN, 2.0)

    ports = ("A", "B", "Y", "VDD", "VSS")
    directions = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}

    def check(self):
        step = abs(self.nmos_length - self.pmos_length)
        if step > LENGTH_STEP_MAX + 1e-9:
            raise ValueError(f"nmos_length = {self.nmos_length:g} um and pmos_length = {self.pmos_length:g} um "
                             f"differ by {step:g} um, above the limit of {LENGTH_STEP_MAX} um")

    def spice(self):
        nmos = f"{kit.NMOS} w={self.nmos_width:g}u l={self.nmos_length:g}u ng=1"
        pmos = f"{kit.PMOS} w={self.pmos_width:g}u l={self.pmos_length:g}u ng=1"
        return "\n".join([
            f".subckt {self.name} A B Y VDD VSS",
            f"XMN1 Y B MID VSS {nmos}",
            f"XMN2 MID A VSS VSS {nmos}",
            f"XMP1 Y A VDD VDD {pmos}",
            f"XMP2 Y B VDD VDD {pmos}",
            ".ends", ""])

    def draw(self, layout):
        top = layout.create_cell(self.name)

        # one two-finger PCell each: finger 0 is A, finger 1 is B
        stack = Stack(top, (2 * self.nmos_width, self.nmos_length, 2),
                      (2 * self.pmos_width, self.pmos_length, 2), right_margin=0.57)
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
        right = stack.width - kit.METAL1_SPACE / 2 - 0.01
        pin(top, "Metal1", "Y", pmos.strips[1][0], bar_low, right, bar_high)

        # gates, each pad bar reaching over the finger of both devices
        a_end = max(nmos.gates[0][1], pmos.gates[0][1])
        b_start = min(nmos.gates[1][0], pmos.gates[1][0])
        if b_start - a_end < kit.POLY_SPACE - 1e-9:
            raise RuntimeError(f"{self.name}: A and B poly lines are {b_start - a_end:.3f} um apart")
        gate_low, gate_high = stack.gap(*GATE_BAR)
        stack.gate_to(nmos, gate_low, gate_high)
        stack.gate_to(pmos, gate_low, gate_high)
        a_device = nmos if nmos.gates[0][1] == a_end else pmos
        b_device = nmos if nmos.gates[1][0] == b_start else pmos
        pin(top, "Metal1", "A", *stack.gate_pad("left", gate_low, gate_high, a_device, finger=0))
        pin(top, "Metal1", "B", *stack.gate_pad("right", gate_low, gate_high, b_device, finger=1, drop=B_DROP))

        stack.frame()
        return top


register(Nand2())

# Two of these in parallel make the pulse generators' NAND. The strong series pull-down is what lets the
# short REF[0] pulse reach the rail, and the weaker pull-up sets how far every pulse is stretched.
register(Nand2(name="pulse_nand", nmos_width=0.95, pmos_width=0.55, nmos_length=0.13, pmos_length=0.13))

# The nand_latch's hold loop. PRE_B on A cuts its pull-down while the latch is precharged, so the precharge
# never fights it, and the long, narrow B devices let the dynamic stage overcome it from either rail.
register(Nand2(name="keeper_nand", nmos_width=0.3, pmos_width=0.3, nmos_length=0.5, pmos_length=0.5))

# the nand_latch's output, small to keep the load on PRE_B down
register(Nand2(name="latch_nand", nmos_width=0.4, pmos_width=0.4, nmos_length=0.13, pmos_length=0.13))
