from dataclasses import dataclass

from ..cell import Cell, register


@dataclass(frozen=True)
class Dff(Cell):
    """Static master-slave flip-flop on transmission gates, capturing D at the rising edge of CLK."""

    name: str = "dff"

    ports = ("D", "CLK", "Q", "VDD", "VSS")
    directions = {"D": "INPUT", "CLK": "INPUT", "Q": "OUTPUT"}

    def netlist(self):
        return [("XC1", "pulse_inverter", ("CLK", "CKB")),
                ("XC2", "pulse_inverter", ("CKB", "CK")),
                ("XT1", "dff_gate", ("D", "M", "CKB", "CK")),
                ("XI1", "pulse_inverter", ("M", "MB")),
                ("XF1", "inverter_tap", ("MB", "MF")),
                ("XT2", "dff_gate", ("MF", "M", "CK", "CKB")),
                ("XT3", "dff_gate", ("MB", "S", "CK", "CKB")),
                ("XI2", "pulse_inverter", ("S", "Q")),
                ("XF2", "inverter_tap", ("Q", "SF")),
                ("XT4", "dff_gate", ("SF", "S", "CKB", "CK"))]

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [f"{name} {' '.join(nets)} VDD VSS {cell}" for name, cell, nets in self.netlist()]
        return "\n".join(lines + [".ends", ""])

    def draw(self, layout):
        raise NotImplementedError(f"{self.name} has no layout yet")


register(Dff())
