from dataclasses import dataclass

from ..cell import Composite, register
from ..rows import Row
from .stack import ROW

# TRACKS, um; the clock nets reach the enable pads below the gates and the inverted ones above
CLOCK_LOW = (0.70, 1.12)                # CKB, CK
CLOCK_HIGH = (3.22, 3.64)
CLK_TRACK = 2.80                        # apart from D, so that a bank's clock line can run over every CLK
D_TRACK = 4.06


@dataclass(frozen=True)
class Dff(Composite):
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

    def draw(self, layout):
        top = layout.create_cell(self.name)
        row = Row(top, ROW)
        for name, cell, nets in self.netlist():
            row.put(name, cell, nets)

        # CLOCKS, each on a track below and one above, joined through its inverter's output
        row.route("CKB", (CLOCK_LOW[0], CLOCK_HIGH[0]), join=("XC1", "OUT"))
        row.route("CK", (CLOCK_LOW[1], CLOCK_HIGH[1]), join=("XC2", "OUT"))

        # DATA
        for net in ("M", "S", "MB", "MF", "SF"):
            row.route(net)
        row.route("CLK", CLK_TRACK, port=True)
        row.route("D", D_TRACK, port=True)
        row.route("Q", port=True)
        row.finish()
        return top


register(Dff())
