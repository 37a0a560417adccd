from dataclasses import dataclass

from .. import kit
from ..cell import Cell, length, register


@dataclass(frozen=True)
class DynamicNand(Cell):
    name: str = "dynamic_nand"
    nmos_width: float = length(0.8, 0.3, 4.0)             # each of the two in series
    nmos_length: float = length(0.13, kit.MOS_L_MIN, 1.0)
    pmos_width: float = length(1.0, 0.3, 4.0)
    pmos_length: float = length(0.13, kit.MOS_L_MIN, 1.0)

    ports = ("A", "B", "PRE_B", "Y", "VDD", "VSS")
    directions = {"A": "INPUT", "B": "INPUT", "PRE_B": "INPUT", "Y": "OUTPUT"}

    def spice(self):
        nmos = f"{kit.NMOS} w={self.nmos_width:g}u l={self.nmos_length:g}u ng=1"
        return "\n".join([
            f".subckt {self.name} A B PRE_B Y VDD VSS",
            f"XMN1 Y B MID VSS {nmos}",
            f"XMN2 MID A VSS VSS {nmos}",
            f"XMP Y PRE_B VDD VDD {kit.PMOS} w={self.pmos_width:g}u l={self.pmos_length:g}u ng=1",
            ".ends", ""])

    def draw(self, layout):
        raise NotImplementedError(f"{self.name} has no layout yet")


register(DynamicNand())
