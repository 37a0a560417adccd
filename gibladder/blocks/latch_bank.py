from dataclasses import dataclass

from ..cell import Cell, count, register


@dataclass(frozen=True)
class LatchBank(Cell):
    name: str = "latch_bank"
    taps: int = count(16, 2, 16)
    precharge_delay: int = count(3, 1, 7)       # inverter_tap stages that set the precharge pulse width

    def check(self):
        if self.precharge_delay % 2 == 0:
            raise ValueError(f"precharge_delay = {self.precharge_delay} is even; the delay path must invert "
                             "CLK_REF")

    def references(self):
        return [f"REF[{index}]" for index in reversed(range(self.taps))]

    def outputs(self):
        return [f"D[{index}]" for index in reversed(range(self.taps))]

    @property
    def ports(self):
        return ("CLK_REF", "CLK_SMPL", "IN_PULSE", *self.references(), *self.outputs(), "VDD", "VSS")

    @property
    def directions(self):
        return {"CLK_REF": "INPUT", "CLK_SMPL": "INPUT", "IN_PULSE": "INPUT",
                **{name: "INPUT" for name in self.references()}, **{name: "OUTPUT" for name in self.outputs()}}

    def netlist(self):
        found = []

        # PRECHARGE PULSE, active low from the rising edge of CLK_REF
        source = "CLK_REF"
        for step in range(1, self.precharge_delay + 1):
            found.append((f"XPD{step}", "inverter_tap", (source, f"PD{step}")))
            source = f"PD{step}"
        found += [("XPN", "pulse_nand", ("CLK_REF", source, "PN")),
                  ("XPB", "bank_predriver", ("PN", "PB")),
                  ("XPO", "bank_driver", ("PB", "PRE_B"))]

        # CAPTURE CLOCK
        found += [("XCB", "bank_predriver", ("CLK_SMPL", "CB")),
                  ("XCO", "bank_driver", ("CB", "CK"))]

        # LATCHES AND FLIP-FLOPS
        for index in reversed(range(self.taps)):
            found.append((f"XL{index}", "nand_latch", ("IN_PULSE", f"REF[{index}]", "PRE_B", f"L{index}")))
            found.append((f"XF{index}", "dff", (f"L{index}", "CK", f"D[{index}]")))
        return found

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [f"{name} {' '.join(nets)} VDD VSS {cell}" for name, cell, nets in self.netlist()]
        return "\n".join(lines + [".ends", ""])

    def draw(self, layout):
        raise NotImplementedError(f"{self.name} has no layout yet")


register(LatchBank())
