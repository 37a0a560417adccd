from dataclasses import dataclass

from ..cell import Cell, count, register


@dataclass(frozen=True)
class ReferenceTimeGenerator(Cell):
    name: str = "reference_time_generator"
    taps: int = count(16, 2, 16)
    delay: int = count(3, 1, 7)             # inverter_tap stages on the end path of REF[taps-1:1]
    short_delay: int = count(1, 1, 5)       # the same for REF[0]

    def check(self):
        for name in ("delay", "short_delay"):
            if getattr(self, name) % 2 == 0:
                raise ValueError(f"{name} = {getattr(self, name)} is even; with the end buffer the end path "
                                 "must invert the tap")
        if self.short_delay >= self.delay:
            raise ValueError(f"short_delay = {self.short_delay} must be below delay = {self.delay}")

    @property
    def ports(self):
        return ("CLK_REF", *self.references(), "VDD", "VSS")

    @property
    def directions(self):
        return {"CLK_REF": "INPUT", **{name: "OUTPUT" for name in self.references()}}

    def references(self):
        return [f"REF[{index}]" for index in reversed(range(self.taps))]

    @property
    def stages(self):
        return 2 * self.taps

    def reference_of(self, stage):
        """REF index of the pulse generator on an even ladder output; the first one gives the highest."""
        return self.taps - stage // 2

    def netlist(self):
        """Every instance as (name, cell, nets) in the cell's port order, without the supplies."""
        found = []

        # LADDER
        for stage in range(1, self.stages + 1):
            source = "CLK_REF" if stage == 1 else f"TAP{stage - 1}"
            found.append((f"XL{stage}", "inverter_tap", (source, f"TAP{stage}")))

        # ODD TAP LOADS, a copy of a pulse generator's two input buffers
        for stage in range(1, self.stages + 1, 2):
            found.append((f"XDA{stage}", "inverter_tap", (f"TAP{stage}", f"DA{stage}")))
            found.append((f"XDB{stage}", "inverter_tap", (f"TAP{stage}", f"DB{stage}")))

        # PULSE GENERATORS
        for stage in range(2, self.stages + 1, 2):
            index = self.reference_of(stage)
            found += [(f"XBA{index}", "inverter_tap", (f"TAP{stage}", f"BA{index}")),
                      (f"XBB{index}", "inverter_tap", (f"TAP{stage}", f"BB{index}")),
                      (f"XS{index}", "inverter_tap", (f"BA{index}", f"S{index}"))]
            source = f"BB{index}"
            for step in range(1, (self.delay if index else self.short_delay) + 1):
                found.append((f"XD{index}_{step}", "inverter_tap", (source, f"D{index}_{step}")))
                source = f"D{index}_{step}"
            found += [(f"XH{index}", "pulse_inverter", (f"D{index}_1", f"H{index}")),
                      (f"XE{index}", "pulse_inverter", (source, f"E{index}")),
                      (f"XNA{index}", "pulse_nand", (f"E{index}", f"S{index}", f"P{index}")),
                      (f"XNB{index}", "pulse_nand", (f"E{index}", f"S{index}", f"P{index}")),
                      (f"XO{index}", "pulse_inverter", (f"P{index}", f"REF[{index}]"))]

        # the last tap's stand-in for a next ladder input
        found.append(("XLAST", "inverter_tap", (f"TAP{self.stages}", "LAST")))
        return found

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [f"{name} {' '.join(nets)} VDD VSS {cell}" for name, cell, nets in self.netlist()]
        return "\n".join(lines + [".ends", ""])


register(ReferenceTimeGenerator())
