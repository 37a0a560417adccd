from dataclasses import dataclass

from .. import kit
from ..cell import Cell, length, register
from ..layout import box, pin
from .inverter_tap import check_fingers
from ..rows import PAD
from .stack import LEFT, PAD_OFFSET, Stack

# GAP BANDS, from the NMOS Activ top
NMOS_GATE_BAR = (0.10, 0.30)
PMOS_GATE_BAR = (0.55, 0.75)
DN_BAR = (0.115, 0.315)
DP_BAR = (0.535, 0.735)
OUTPUT_BAR = (0.40, 0.66)       # 0.26 um high for a Via1, and 0.19 um under the PMOS source strips
OUTPUT_LENGTH = 0.55            # Metal1 area at the bar's height

# Narrower fingers come out of the PCell with their Activ widened at the contacts, past the finger that the
# Stack places its gate bars against.
FINGER_MIN = 0.3

# Both devices have two fingers, so each drain is the middle strip. The two drain vias sit one above the
# other in the gap, and only a difference in length sets the strips far enough apart.
FINGERS = 2
LENGTH_STEP_MIN = 0.35
RIGHT_MARGIN = 0.57
PIN_LENGTH = 0.50
BAR_LENGTH = 0.72               # Metal2 area rule at the bar's 0.2 um height
PAD_CLEAR = kit.METAL2_SPACE + PAD[0]   # a row stub's half width and its space


@dataclass(frozen=True)
class DevicePair(Cell):
    """An NMOS and a PMOS in one column, each with its own gate and drain, their sources on the rails."""

    name: str = "device_pair"
    nmos_width: float = length(1.0, FINGERS * FINGER_MIN, 4.0)       # both fingers together
    nmos_length: float = length(0.13, kit.MOS_L_MIN, 2.0)
    pmos_width: float = length(1.0, FINGERS * FINGER_MIN, 4.0)
    pmos_length: float = length(0.5, kit.MOS_L_MIN, 2.0)

    ports = ("GN", "DN", "GP", "DP", "VDD", "VSS")
    directions = {"GN": "INPUT", "GP": "INPUT"}
    drain_nets = ("DN", "DP")

    def check(self):
        for kind in ("nmos", "pmos"):
            check_fingers(f"{kind}_width", str(FINGERS), getattr(self, f"{kind}_width"), FINGERS)
        self.check_lengths()

    def check_lengths(self):
        step = abs(self.nmos_length - self.pmos_length)
        if step < LENGTH_STEP_MIN - 1e-9:
            raise ValueError(f"nmos_length = {self.nmos_length:g} um and pmos_length = {self.pmos_length:g} um "
                             f"differ by {step:g} um, below the {LENGTH_STEP_MIN} um that keeps the two drain "
                             "vias apart")

    def spice(self):
        return "\n".join([
            f".subckt {self.name} {' '.join(self.ports)}",
            f"XMN {self.drain_nets[0]} GN VSS VSS {kit.NMOS} w={self.nmos_width:g}u l={self.nmos_length:g}u "
            f"ng={FINGERS}",
            f"XMP {self.drain_nets[1]} GP VDD VDD {kit.PMOS} w={self.pmos_width:g}u l={self.pmos_length:g}u "
            f"ng={FINGERS}",
            ".ends", ""])

    def draw(self, layout):
        top = layout.create_cell(self.name)
        stack = Stack(top, (self.nmos_width, self.nmos_length, FINGERS),
                      (self.pmos_width, self.pmos_length, FINGERS), right_margin=RIGHT_MARGIN)
        nmos, pmos = stack.nmos, stack.pmos

        # sources to the rails
        for index in range(0, len(nmos.strips), 2):
            stack.strip_to_vss(nmos, index)
        for index in range(0, len(pmos.strips), 2):
            stack.strip_to_vdd(pmos, index)

        self.drains(top, stack)

        # gates past the drains in the gap
        gate_n, gate_p = stack.gates_apart(NMOS_GATE_BAR, PMOS_GATE_BAR)
        pin(top, "Metal1", "GN", *gate_n)
        pin(top, "Metal1", "GP", *gate_p)

        stack.frame()
        return top

    def drains(self, top, stack):
        """Each drain strip into the gap to its own Via1; DN ends at its drain and DP short of the GP pad, so
        that no stub passes the other net's bar or pad."""
        nmos, pmos = stack.nmos, stack.pmos
        n_strip, p_strip = nmos.strips[1], pmos.strips[1]
        n_x, p_x = sum(n_strip) / 2, sum(p_strip) / 2
        n_y, p_y = sum(stack.gap(*DN_BAR)) / 2, sum(stack.gap(*DP_BAR)) / 2
        stack.strip_to(nmos, 1, n_y)
        stack.strip_to(pmos, 1, p_y)
        stack.via1(n_x, n_y)
        stack.via1(p_x, p_y)

        edge = kit.METAL2_SPACE / 2 + 0.01
        n_start = max(edge, n_strip[1] + 0.05 - BAR_LENGTH)
        n_end = max(n_strip[1] + 0.05, n_start + BAR_LENGTH)
        p_end = LEFT + stack.activ_span + PAD_OFFSET - PAD_CLEAR - PAD[0]
        if p_end - PIN_LENGTH / 2 - n_end < PAD_CLEAR - 1e-9 or p_end < p_strip[1] + 0.05:
            raise ValueError(f"{self.name}: no room for the DP pin between the DN bar and the GP pad")
        low, high = stack.gap(*DN_BAR)
        pin(top, "Metal2", "DN", n_start, low, n_end, high)
        low, high = stack.gap(*DP_BAR)
        box(top, kit.METAL2, p_strip[0] - 0.05, low, p_end, high)
        pin(top, "Metal2", "DP", p_end - PIN_LENGTH, low, p_end, high)


@dataclass(frozen=True)
class SplitInverter(DevicePair):
    """An inverter whose NMOS and PMOS have their own gates, with one output."""

    name: str = "split_inverter"
    pmos_length: float = length(0.13, kit.MOS_L_MIN, 2.0)

    ports = ("GN", "GP", "OUT", "VDD", "VSS")
    directions = {"GN": "INPUT", "GP": "INPUT", "OUT": "OUTPUT"}
    drain_nets = ("OUT", "OUT")

    def check_lengths(self):
        """One output bar takes both drains, so the lengths may be equal."""

    def drains(self, top, stack):
        """Both drain strips onto one output bar across the gap."""
        nmos, pmos = stack.nmos, stack.pmos
        low, high = stack.gap(*OUTPUT_BAR)
        stack.strip_to(nmos, 1, high)
        stack.strip_to(pmos, 1, low)
        left = min(nmos.strips[1][0], pmos.strips[1][0])
        right = max(nmos.strips[1][1], pmos.strips[1][1], left + OUTPUT_LENGTH)
        pin(top, "Metal1", "OUT", left, low, right, high)


register(DevicePair())
register(SplitInverter())

# The comparator's threshold stage: a PMOS on the preamplifier output against a current sink on the bias
# mirror's gate (twice a mirror device's W/L, about 2.5 uA), so that the trip point is set by the sink and
# not by an NMOS ratio.
register(SplitInverter(name="threshold_stage", nmos_width=1.0, nmos_length=0.5, pmos_width=2.0,
                       pmos_length=0.13))

# The comparator's reset devices: the NMOS clears the threshold stage, the PMOS precharges the preamplifier
# output.
register(DevicePair(name="reset_pair", nmos_width=0.6, nmos_length=0.13, pmos_width=0.6, pmos_length=0.5))
