from dataclasses import dataclass

from .. import kit
from ..cell import Cell, count, length, register
from ..layout import pin
from .stack import Stack

# GAP BANDS, from the NMOS Activ top
GATE_BAR = (0.10, 0.30)
OUTPUT_BAR = (0.45, 0.65)


@dataclass(frozen=True)
class InverterTap(Cell):
    name: str = "inverter_tap"
    nmos_width: float = length(0.5, kit.MOS_W_MIN, 8.0)
    nmos_length: float = length(0.245, kit.MOS_L_MIN, 2.0)
    nmos_fingers: int = count(1, 1, 8)
    pmos_width: float = length(1.0, kit.MOS_W_MIN, 8.0)
    pmos_length: float = length(0.245, kit.MOS_L_MIN, 2.0)
    pmos_fingers: int = count(1, 1, 8)

    def check(self):
        for kind in ("nmos", "pmos"):
            check_fingers(f"{kind}_width", f"{kind}_fingers", getattr(self, f"{kind}_width"),
                          getattr(self, f"{kind}_fingers"))

    ports = ("IN", "OUT", "VDD", "VSS")
    directions = {"IN": "INPUT", "OUT": "OUTPUT"}

    def spice(self):
        return "\n".join([
            f".subckt {self.name} IN OUT VDD VSS",
            f"XMN OUT IN VSS VSS {kit.NMOS} w={self.nmos_width:g}u l={self.nmos_length:g}u ng={self.nmos_fingers}",
            f"XMP OUT IN VDD VDD {kit.PMOS} w={self.pmos_width:g}u l={self.pmos_length:g}u ng={self.pmos_fingers}",
            ".ends", ""])

    def draw(self, layout):
        top = layout.create_cell(self.name)
        stack = Stack(top, (self.nmos_width, self.nmos_length, self.nmos_fingers),
                      (self.pmos_width, self.pmos_length, self.pmos_fingers), right_margin=0.35)
        nmos, pmos = stack.nmos, stack.pmos

        # sources to the rails
        for index in range(0, len(nmos.strips), 2):
            stack.strip_to_vss(nmos, index)
        for index in range(0, len(pmos.strips), 2):
            stack.strip_to_vdd(pmos, index)

        # drains to the output bar
        bar_low, bar_high = stack.gap(*OUTPUT_BAR)
        drains = [nmos.strips[i] for i in range(1, len(nmos.strips), 2)] + \
                 [pmos.strips[i] for i in range(1, len(pmos.strips), 2)]
        for index in range(1, len(nmos.strips), 2):
            stack.strip_to(nmos, index, bar_high)
        for index in range(1, len(pmos.strips), 2):
            stack.strip_to(pmos, index, bar_low)
        left = min(x0 for x0, _ in drains)
        right = max(max(x1 for _, x1 in drains), stack.width - kit.METAL1_SPACE / 2 - 0.01)
        pin(top, "Metal1", "OUT", left, bar_low, right, bar_high)

        # gates
        gate_low, gate_high = stack.gap(*GATE_BAR)
        stack.gate_to(nmos, gate_low, gate_high)
        stack.gate_to(pmos, gate_low, gate_high)
        longer = nmos if nmos.gates[-1][1] >= pmos.gates[-1][1] else pmos
        landing = stack.gate_pad("left", gate_low, gate_high, longer)
        pin(top, "Metal1", "IN", *landing)

        stack.frame()
        return top


def check_fingers(width_name, fingers_name, width, fingers):
    finger = width / fingers
    if finger < kit.MOS_W_MIN - 1e-9:
        raise ValueError(f"{width_name} / {fingers_name} = {finger:g} um is below the finger limit of "
                         f"{kit.MOS_W_MIN} um")

    # the PCell draws no contacts on a narrow finger off the 10 nm grid
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"{width_name} / {fingers_name} = {finger:g} um is under 0.3 um and not a multiple "
                         "of 10 nm")
    if not kit.on_grid(finger):
        raise ValueError(f"{width_name} / {fingers_name} = {finger:g} um is off the "
                         f"{kit.GRID * 1000:.0f} nm grid")


register(InverterTap())

# the pulse generators' edge buffers and output driver, short channel so that REF[0] still forms at ss
register(InverterTap(name="pulse_inverter", nmos_length=0.13, pmos_length=0.13))

# the latch bank's precharge and capture clock drivers, each into 16 cells and the length of the bank
register(InverterTap(name="bank_driver", nmos_width=4.0, nmos_length=0.13, nmos_fingers=8,
                     pmos_width=8.0, pmos_length=0.13, pmos_fingers=8))
register(InverterTap(name="bank_predriver", nmos_width=1.0, nmos_length=0.13, nmos_fingers=2,
                     pmos_width=2.0, pmos_length=0.13, pmos_fingers=2))
