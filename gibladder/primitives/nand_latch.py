from dataclasses import dataclass

from ..cell import Composite, register
from ..rows import Row
from .stack import ROW

# TRACKS, um, where the latch bank's Metal4 lines reach IN, OUT and PRE_B
IN_TRACK = 1.12
OUT_TRACK = 3.64
PRE_TRACK = 4.06


@dataclass(frozen=True)
class NandLatch(Composite):
    """Dynamic NAND latch (Katic et al., Fig. 5): X is precharged, and discharges only while IN and REF overlap.

    The keeper closes a loop with the X inverter, so that a node left part way by an overlap near the minimum
    resolves to one rail instead of holding OUT between them.
    """

    name: str = "nand_latch"

    ports = ("IN", "REF", "PRE_B", "OUT", "VDD", "VSS")
    directions = {"IN": "INPUT", "REF": "INPUT", "PRE_B": "INPUT", "OUT": "OUTPUT"}

    def netlist(self):
        return [("XS", "dynamic_nand", ("IN", "REF", "PRE_B", "X")),
                ("XI", "pulse_inverter", ("X", "Y")),
                ("XK", "keeper_nand", ("PRE_B", "Y", "X")),
                ("XO", "latch_nand", ("PRE_B", "Y", "OUT"))]

    def draw(self, layout):
        top = layout.create_cell(self.name)
        row = Row(top, ROW)
        for name, cell, nets in self.netlist():
            row.put(name, cell, nets)
        row.route("PRE_B", PRE_TRACK, port=True)
        row.route("IN", IN_TRACK, port=True)
        row.route("OUT", OUT_TRACK, port=True)
        row.route("X")
        row.route("Y")
        row.route("REF", port=True)
        row.finish()
        return top


register(NandLatch())
