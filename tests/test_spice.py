import re
from dataclasses import dataclass
import subprocess
import sys
from pathlib import Path

import pytest

from gibladder.cell import Composite
from gibladder.library import REGISTRY
from gibladder.primitives.cmim_array import CmimArray
from gibladder.primitives.diff_pair import DiffPair
from gibladder.primitives.guard_ring import GuardRing
from gibladder.primitives.inverter_tap import InverterTap
from gibladder.primitives.mirror_array import MirrorArray
from gibladder.primitives.nand2 import Nand2
from gibladder.primitives.rppd_string import RppdString
from gibladder.primitives.transmission_gate import TransmissionGate

CASES = Path(__file__).parent / "cases"

SETS = {
    "inverter_tap": InverterTap(nmos_width=0.5, nmos_length=0.245, nmos_fingers=1,
                                pmos_width=1.0, pmos_length=0.245, pmos_fingers=1),
    "inverter_tap_2f": InverterTap(nmos_width=1.2, nmos_length=0.13, nmos_fingers=2,
                                   pmos_width=2.4, pmos_length=0.5, pmos_fingers=2),
    "transmission_gate": TransmissionGate(nmos_width=1.0, pmos_width=2.0, length=0.13, fingers=2),
    "transmission_gate_4f": TransmissionGate(nmos_width=2.0, pmos_width=4.4, length=0.245, fingers=4),
    "nand2": Nand2(nmos_width=0.75, nmos_length=0.245, pmos_width=0.75, pmos_length=0.245),
    "nand2_wide": Nand2(name="nand2_wide", nmos_width=1.5, nmos_length=0.13, pmos_width=1.2, pmos_length=0.16),
    "mirror_array_nmos": MirrorArray(name="mirror_small", device="nmos", width=1.0, length=0.5, fingers=2,
                                     reference=1, outputs=(1, 3), rows=2),
    "diff_pair": DiffPair(width=2.0, length=0.5, fingers=1, units=1),
    "guard_ring_ntap": GuardRing(name="well_ring", tie="ntap"),
    "cmim_array_pair": CmimArray(name="cmim_small", width=2.0, length=3.0, groups=(2, 2), rows=2, edge="ring"),
    "rppd_string_short": RppdString(name="string_short", taps=3, bottom=2, top=2, stack=5, width=0.5, length=1.5),
}


@pytest.mark.parametrize("case", sorted(SETS))
def test_subcircuit(case):
    assert SETS[case].spice() == (CASES / f"{case}.spice").read_text()


@pytest.mark.parametrize("case", sorted(SETS) + [f"registry-{name}" for name in sorted(REGISTRY)])
def test_no_multiplier(case):
    cell = SETS.get(case) or REGISTRY[case.removeprefix("registry-")]
    assert not re.search(r"\bm\s*=", cell.spice(), re.IGNORECASE)


def test_unknown_cell(root):
    run = subprocess.run([sys.executable, "-m", "gibladder", "spice", "nocell"],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode != 0
    assert "nocell" in run.stderr
    assert run.stdout == ""


# COMPOSITE NETLISTS
@dataclass(frozen=True)
class Pair(Composite):
    name: str = "pair"
    ports = ("IN", "MID", "OUT", "VDD", "VSS")
    left: tuple = ("IN", "MID")

    def netlist(self):
        return [("X1", "inverter_tap", self.left), ("X2", "mirror_array", ("MID", "OUT", "OUT", "OUT", "OUT", "OUT"))]


def test_composite_joins_the_supplies_left_over():
    lines = Pair().spice().splitlines()
    assert "X1 IN MID VDD VSS inverter_tap" in lines
    assert "X2 MID OUT OUT OUT OUT OUT VDD mirror_array" in lines


def test_composite_refuses_a_signal_left_over():
    with pytest.raises(ValueError, match="X1 of inverter_tap leaves ports OUT, VDD, VSS unconnected"):
        Pair(left=("IN",)).spice()
