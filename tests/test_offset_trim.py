import math
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gibladder import sim
from gibladder.benches import offset_trim
from gibladder.cell import hierarchy
from gibladder.library import lookup

ROOT = Path(__file__).resolve().parent.parent
SWEEP_BENCH = ROOT / "benches" / "offset_trim_sweep.sp"
KICK_BENCH = ROOT / "benches" / "offset_trim_kick.sp"
SEGMENT_BENCH = ROOT / "tests" / "cases" / "rppd_segment_resistance.sp"
VDD = 1.2
SEGMENTS = 80
BOTTOM = 51                     # segments below TAP0
TRIM = "XT offset3 offset2 offset1 offset0 vref vdd 0 offset_trim"


def run(deck, cells, folder):
    """One deck on the schematic at tt; signoff voids a run with any ngspice error, so must this."""
    printed = sim.run(deck, [lookup(cell).spice() for cell in cells], folder, corner="tt")
    errors = [line for line in (folder / "ngspice.out").read_text().splitlines() if "error" in line.lower()]
    assert not errors, errors[:3]
    return printed


def segment(string):
    """The string's one segment size as the subcircuit rppd_segment; every segment must be drawn alike."""
    lines = [line.split() for line in string.spice().splitlines() if line.upper().startswith("XR")]
    sizes = {tuple(fields[4:]) for fields in lines}
    assert len(lines) == SEGMENTS and len(sizes) == 1, f"{len(lines)} segments in {len(sizes)} sizes"
    name, *_ = lines[0]
    return "\n".join([".subckt rppd_segment TOP BOT", f"{name} TOP BOT 0 {' '.join(sizes.pop())}", ".ends", ""])


# SWEEP
@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_sweep")
    run(SWEEP_BENCH.read_text(), hierarchy("offset_trim"), folder)
    return folder / offset_trim.SWEEP_FILE


# One segment more or less below a tap moves it by 1.25 % of VDD, and a reversed word order moves word 3 to the
# tap of word 12, so both fall far outside the 0.5 % allowed.
def test_sweep_against_the_segment_counts(sweep):
    figures, steps = offset_trim.sweep(sweep), offset_trim.steps(sweep)
    assert figures["ratio_3"] == pytest.approx((BOTTOM + 3) / SEGMENTS, rel=0.005)
    assert steps["step_7_mv"] == pytest.approx(VDD / SEGMENTS * 1e3, rel=0.005)
    assert figures["monotonic"] == 1


def test_power_against_the_segment_resistance(sweep, tmp_path):
    power = offset_trim.sweep(sweep)["power_uw"] * 1e-6
    found = sim.run(SEGMENT_BENCH.read_text(), [segment(lookup("vref_string"))], tmp_path)
    ohms, = sim.need(found, "segment_ohm")
    estimate = VDD ** 2 / (SEGMENTS * ohms)
    assert power == pytest.approx(estimate, rel=0.02), f"{power * 1e6:.3f} uW, by hand {estimate * 1e6:.3f} uW"


# KICK
@pytest.fixture(scope="module")
def kicks(tmp_path_factory):
    """Kick figures with the block's decoupler and with a second one on VREF, run side by side."""
    deck = KICK_BENCH.read_text()
    assert deck.count(f"\n{TRIM}\n") == 1, "the kick bench has no trim line to add a decoupler under"
    decks = {"single": deck, "double": deck.replace(TRIM, f"{TRIM}\nXD vref 0 vref_decoupler")}
    cells = list(dict.fromkeys(hierarchy("offset_trim") + hierarchy("comparator")))
    folders = {name: tmp_path_factory.mktemp(f"offset_kick_{name}") for name in decks}
    with ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda name: run(decks[name], cells, folders[name]), decks))
    return {name: offset_trim.kick(folder / offset_trim.KICK_FILE) for name, folder in folders.items()}


def test_kick_error_below_its_peak(kicks):
    figures = kicks["single"]
    assert math.isfinite(figures["kick_error_mv"]) and 0 < figures["kick_error_mv"] < figures["kick_peak_mv"]


# The error at a crossing is what is left of two kicks of opposite sign, the reset's and the decision's, so it
# need not scale as one over the capacitance; the peak does.
def test_doubled_decoupler_about_halves_the_kick(kicks):
    peak = kicks["double"]["kick_peak_mv"] / kicks["single"]["kick_peak_mv"]
    error = kicks["double"]["kick_error_mv"] / kicks["single"]["kick_error_mv"]
    assert 0.4 < peak < 0.65, f"a second decoupler takes the kick peak to {peak:.3f} of the first"
    assert 0.35 < error < 0.7, f"a second decoupler takes the kick error to {error:.3f} of the first"


# SELECT LOGIC
# The netlist is evaluated as Boolean gates, apart from any simulation: every word must turn on exactly its own
# tap's switch, with both gates of every switch driven in opposite senses.
GATES = {"inverter_tap": lambda values: not values[0], "nand2": lambda values: not (values[0] and values[1])}


def levels(word):
    trim = lookup("offset_trim")
    known = {f"OFFSET[{bit}]": bool(word >> bit & 1) for bit in range(4)}
    gates = [(name, cell, nets) for name, cell, nets in trim.netlist() if cell in GATES]
    while gates:
        ready = [gate for gate in gates if all(net in known for net in gate[2][:-1])]
        assert ready, f"gates {[name for name, _, _ in gates]} have inputs that nothing drives"
        for gate in ready:
            name, cell, nets = gate
            assert nets[-1] not in known, f"{nets[-1]} is driven twice"
            known[nets[-1]] = GATES[cell]([known[net] for net in nets[:-1]])
            gates.remove(gate)
    return known


def switches(word):
    """Tap, EN and EN_B of every switch at one word."""
    known = levels(word)
    return [(nets[0], known[nets[2]], known[nets[3]]) for _, cell, nets in lookup("offset_trim").netlist()
            if cell == "vref_switch"]


def selected(word):
    """The tap of the one switch that a word turns on."""
    found = [tap for tap, enable, _ in switches(word) if enable]
    assert len(found) == 1, f"word {word} turns on {found}"
    return found[0]


@pytest.mark.parametrize("word", range(16))
def test_each_word_turns_on_its_own_tap(word):
    found = switches(word)
    assert len(found) == 16
    assert all(enable != enable_b for _, enable, enable_b in found)
    assert selected(word) == f"T{word}", f"word {word} turns on {selected(word)}"


def test_taps_reach_the_string_in_order():
    trim = lookup("offset_trim")
    string = next(nets for _, cell, nets in trim.netlist() if cell == "vref_string")
    ports = lookup("vref_string").ports
    joined = dict(zip(ports, string))
    assert [joined[f"TAP{tap}"] for tap in range(16)] == [f"T{tap}" for tap in range(16)]
    assert (joined["TOP"], joined["BOT"]) == ("VDD", "VSS")


# PLANTED FAULT
def test_column_swap_fault_exchanges_words(tmp_path):
    fault = ROOT / "tests" / "faults" / "offset_column_swap.patch"
    assert fault.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "gibladder", tmp_path / "gibladder")
    shutil.copytree(ROOT / "tests", tmp_path / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    script = ("import sys; sys.path.insert(0, 'tests'); from test_offset_trim import selected; "
              "print(' '.join(selected(word) for word in range(16)))")
    faulty = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert faulty.returncode == 0, faulty.stderr
    order = [0, 2, 1, 3]
    assert faulty.stdout.split() == [f"T{4 * (word // 4) + order[word % 4]}" for word in range(16)]
