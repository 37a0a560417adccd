import math
import re
import statistics
from pathlib import Path

import pytest

from gibladder import kit, sim
from gibladder.benches import comparator
from gibladder.cell import hierarchy
from gibladder.library import lookup
from test_matched_hand_calc import SAMPLES, pelgrom_offset_sigma_mv, threshold_area_constant

DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s+w=(\S+)u\s+l=(\S+)u\s+ng=\d+\s*$")
PMOS_THRESHOLD_PARAMETER = "sg13g2_lv_pmos_delvto_mm"
GATES = 3 * 30e-12              # s, YB inverter, set NAND and output predriver
ROOT = Path(__file__).resolve().parent.parent


# NETLISTS
def netlists(name="comparator"):
    return [lookup(cell).spice() for cell in hierarchy(name)]


def top_level(name="comparator"):
    """The cell's own instances as deck lines with VSS on ground, so that a deck can reach its inner nets."""
    lines = lookup(name).spice().splitlines()[1:-1]
    return "\n".join(" ".join("0" if word == "VSS" else word for word in line.split()) for line in lines)


def connections(name, instance):
    """Port to net of one instance of a composite cell, supplies left out."""
    for entry, cell, nets in lookup(name).netlist():
        if entry == instance:
            return dict(zip(lookup(cell).ports, nets))
    raise KeyError(f"{name} has no instance {instance}")


def sides(name):
    """Devices of a cell by drain net, each as (gate, model, W, L) with W and L in um."""
    found = {}
    for line in lookup(name).spice().splitlines()[1:-1]:
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"{name}: cannot read the device line {line!r}")
        drain, gate, model, width, length = match.groups()
        found.setdefault(drain, []).append((gate, model, float(width), float(length)))
    return found


def side_area(devices):
    """Total W and the common L of the devices on one side."""
    lengths = {length for _, _, _, length in devices}
    if len(lengths) != 1:
        raise ValueError(f"devices of one side have lengths {sorted(lengths)}")
    return sum(width for _, _, width, _ in devices), lengths.pop()


# HAND FIGURES
def balance(root, folder):
    """gm of one pair device and of one load output device with both inputs at the 0.90 V level."""
    deck = (root / "tests/cases/comparator_balance.sp").read_text()
    return sim.need(sim.run(deck, [*netlists(), top_level()], folder), "gm_pair", "gm_load")


def node_x(root, folder):
    """Trip point of the threshold stage on x, and the capacitance of x, both on the schematic at tt."""
    cells = [*netlists(), top_level()]
    trip = sim.run((root / "tests/cases/comparator_x_trip.sp").read_text(), cells, folder / "trip")
    charge = sim.run((root / "tests/cases/comparator_x_capacitance.sp").read_text(), cells, folder / "charge")
    return sim.need(trip, "x_trip")[0], sim.need(charge, "c_x")[0]


# STRUCTURE
def test_ports():
    comparator = lookup("comparator")
    assert comparator.ports == ("INP", "INN", "RST_B", "IBIAS", "OUT", "VDD", "VSS")
    assert comparator.spice().splitlines()[0] == ".subckt comparator INP INN RST_B IBIAS OUT VDD VSS"


def test_subcircuits_cover_the_schematic():
    assert set(hierarchy("comparator")) == {
        "comparator", "threshold_latch", "comparator_bias", "comparator_pair", "comparator_load", "threshold_stage",
        "reset_pair", "pulse_inverter", "latch_nand", "bank_predriver", "cmim_array"}


def test_preamplifier_devices():
    unit = (kit.NMOS, 1.0, 1.0)
    assert sides("comparator_pair") == {"DP": [("INP", *unit)] * 2, "DN": [("INN", *unit)] * 2}
    assert connections("comparator", "XP")["DN"] == "X"

    load = ("REF", kit.PMOS, 2.0, 0.5)
    assert sides("comparator_load") == {"REF": [load] * 2, "OUT0": [load] * 2}
    assert connections("comparator", "XL") == {"REF": "DP", "OUT0": "X"}


def test_bias_tail_is_six_references():
    bias = sides("comparator_bias")
    assert set(bias) == {"REF", "OUT0"}
    assert len(bias["OUT0"]) == 6 * len(bias["REF"])
    assert set(bias["OUT0"]) == set(bias["REF"]) == {("REF", kit.NMOS, 1.0, 1.0)}


def test_threshold_sink_is_twice_a_bias_device():
    (sink,) = [device for device in sides("threshold_stage")["OUT"] if device[1] == kit.NMOS]
    (unit,) = set(sides("comparator_bias")["REF"])
    assert sink[2] / sink[3] == pytest.approx(2 * unit[2] / unit[3])

    # the sink's gate is the bias mirror's gate
    assert connections("threshold_latch", "XT")["GN"] == "BIAS"
    assert connections("comparator", "XD")["BIAS"] == connections("comparator", "XB")["REF"] == "IBIAS"


# OFFSET
def test_offset_sigma_against_pelgrom(root, tmp_path):
    deck = (root / "benches/comparator_offset.sp").read_text()
    cells = netlists()
    offsets = []
    for seed in range(1, SAMPLES + 1):
        folder = tmp_path / f"sample_{seed}"
        found = sim.run(deck, cells, folder, seed=seed)
        if "offset_mv" not in found:
            pytest.fail(f"seed {seed}: the comparator does not trip inside the offset sweep (no offset_mv); see "
                        f"{folder / 'ngspice.out'}", pytrace=False)
        offsets.append(found["offset_mv"])

    # pair and load terms, the load's referred to the input by gm_p / gm_n at balance
    library = kit.ngspice_folder() / "models" / "cornerMOSlv.lib"
    pair = pelgrom_offset_sigma_mv(threshold_area_constant(library), *side_area(sides("comparator_pair")["DP"]))
    load = pelgrom_offset_sigma_mv(threshold_area_constant(library, name=PMOS_THRESHOLD_PARAMETER),
                                   *side_area(sides("comparator_load")["REF"]))
    gm_pair, gm_load = balance(root, tmp_path / "balance")
    estimate = math.hypot(pair, gm_load / gm_pair * load)
    measured = statistics.stdev(offsets)

    # seeds 1 to 40 give 4.12 mV against 4.51 mV, 0.91 of the estimate, so a factor of 2 either way falls outside
    assert 0.6 < measured / estimate < 1.4, (f"sigma {measured:.2f} mV, Pelgrom {estimate:.2f} mV (pair {pair:.2f} "
                                             f"mV, load {load:.2f} mV, gm_p/gm_n {gm_load / gm_pair:.3f})")


# DELAY
@pytest.fixture(scope="module")
def schematic_delay(tmp_path_factory):
    """Figures of the delay bench on the schematic at tt."""
    folder = tmp_path_factory.mktemp("comparator_delay")
    sim.run((ROOT / "benches/comparator_delay.sp").read_text(), netlists(), folder)
    return comparator.delay(folder / comparator.DELAY_FILE)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the hand model leaves out the threshold stage's own response after x passes its trip "
                          "point, about 0.55 ns at 80 mV/ns")
def test_delay_against_hand_estimate(root, tmp_path, schematic_delay):
    cells = netlists()
    simulated = schematic_delay["delay_hi_ps"] * 1e-12
    slope = schematic_delay["slope_mv_per_ns"] * 1e6
    (offset_mv,) = sim.need(sim.run((root / "benches/comparator_offset.sp").read_text(), cells, tmp_path / "offset"),
                            "offset_mv")
    gm, _ = balance(root, tmp_path / "balance")
    x_trip, c_x = node_x(root, tmp_path)

    # x falls by gm S t^2 / C_X once the ramp passes the level shifted by the static offset
    swing = float(sim.corners()["tt"]["vdd"]) - x_trip
    discharge = math.sqrt(c_x * swing / (gm * slope))
    estimate = discharge + offset_mv * 1e-3 / slope + GATES

    # At tt gm is 44.0 uS, C_X 7.08 fF, x_trip 0.793 V and the offset -5.90 mV, which give 921 ps against 1482 ps.
    # In the bench x reaches x_trip 920 to 940 ps after the crossing, as the discharge term predicts, but OUT
    # falls 555 ps after that rather than 90 ps.
    assert 0.7 < estimate / simulated < 1.4, (
        f"hand {estimate * 1e12:.0f} ps (x falls {swing:.3f} V in {discharge * 1e12:.0f} ps with gm "
        f"{gm * 1e6:.1f} uS and C_X {c_x * 1e15:.2f} fF, offset {offset_mv:.2f} mV), bench {simulated * 1e12:.0f} ps")


def stage_response(rate, folder):
    """Time from x passing its trip point to OUT at half the supply, with x driven down at rate (V/s)."""
    deck = (ROOT / "tests/cases/comparator_stage.sp").read_text().replace(
        ".param start = 2n", f".param start = 2n\n.param rate = {rate:g}")
    found = sim.run(deck, [*netlists(), top_level()], folder)
    return sim.need(found, "response_ps")[0] * 1e-12


@pytest.fixture(scope="module")
def hand_inputs(tmp_path_factory):
    """gm of a pair device, x's trip point and capacitance, and the static offset, on the schematic at tt."""
    folder = tmp_path_factory.mktemp("comparator_hand")
    (offset_mv,) = sim.need(sim.run((ROOT / "benches/comparator_offset.sp").read_text(), netlists(),
                                    folder / "offset"), "offset_mv")
    gm, _ = balance(ROOT, folder / "balance")
    x_trip, c_x = node_x(ROOT, folder)
    return {"gm": gm, "x_trip": x_trip, "c_x": c_x, "offset": offset_mv * 1e-3, "folder": folder}


def discharge_time(inputs, overdrive, slope):
    """Time after which x has fallen to its trip point when the input starts at overdrive past the level and
    rises at slope: 2 gm (overdrive t + slope t^2 / 2) / C_X = VDD - x_trip."""
    swing = float(sim.corners()["tt"]["vdd"]) - inputs["x_trip"]
    charge = inputs["c_x"] * swing / (2 * inputs["gm"])
    return (-overdrive + math.sqrt(overdrive ** 2 + 2 * slope * charge)) / slope


def stage_estimate(inputs, overdrive, slope, folder):
    """Hand delay from an overdrive at the start: x's discharge to its trip point, then the threshold stage's
    response at the rate that the discharge reaches there. Returns both parts and that rate."""
    discharge = discharge_time(inputs, overdrive, slope)
    rate = 2 * inputs["gm"] * (overdrive + slope * discharge) / inputs["c_x"]
    return discharge, stage_response(rate, folder), rate


# The delay's crossing starts with the static offset as overdrive, because the static trip lies below the
# level. The saturated conversion's ramp starts 30 mV above the level when the reset ends. At tt x falls in
# 834 ps and 561 ps and the stage answers in 390 ps and 373 ps, 1224 ps against 1482 ps and 934 ps against
# 1269 ps.
@pytest.mark.parametrize("figure, above, low", [("delay_hi_ps", 0.0, 0.7), ("saturated_delay_hi_ps", 30e-3, 0.6)])
def test_delay_with_the_stage_response(schematic_delay, hand_inputs, figure, above, low):
    slope = schematic_delay["slope_mv_per_ns"] * 1e6
    discharge, response, rate = stage_estimate(hand_inputs, above - hand_inputs["offset"], slope,
                                               hand_inputs["folder"] / figure)
    estimate = discharge + response
    simulated = schematic_delay[figure] * 1e-12
    assert low < estimate / simulated < 1.4, (f"hand {estimate * 1e12:.0f} ps (x {discharge * 1e12:.0f} ps, stage "
                                              f"{response * 1e12:.0f} ps at {rate * 1e-9:.2f} V/ns), bench "
                                              f"{simulated * 1e12:.0f} ps")


# POWER AND KICK
STRING = 15e3                   # ohm, the kickback bench's Vref source resistance


def static_point(folder):
    """Static supply power at rest and the input capacitance of INP at balance, on the schematic at tt."""
    found = sim.run((ROOT / "tests/cases/comparator_static.sp").read_text(), netlists(), folder)
    return sim.need(found, "static_uw", "input_ff")


def test_power_against_the_static_current(schematic_delay, tmp_path):
    static, _ = static_point(tmp_path)

    # the static draw is the bias and the tail, 17.5 uA or 21 uW; the period adds the threshold sink after the
    # crossing and the switching, 28.2 uW against 21.7 uW at tt
    ratio = schematic_delay["power_hi_uw"] / static
    assert 1.0 < ratio < 1.6, f"power {schematic_delay['power_hi_uw']:.2f} uW against {static:.2f} uW static"


def test_vref_kick_against_the_input_capacitance(tmp_path):
    sim.run((ROOT / "benches/comparator_kickback.sp").read_text(), netlists(), tmp_path / "kick")
    figures = comparator.kickback(tmp_path / "kick" / comparator.KICKBACK_FILE)
    _, input_ff = static_point(tmp_path / "static")

    # Near the crossing the tail follows the common mode at half the ramp's slope, so the INP gate draws
    # C_in S / 2 through the string: 15 kOhm x 9.57 fF x 40 mV/ns = 5.74 mV against 6.71 mV at tt.
    slope = 80e6
    estimate = STRING * input_ff * 1e-15 * slope / 2 * 1e3
    ratio = figures["vref_kick_at_crossing_mv"] / estimate
    assert 0.7 < ratio < 1.4, (f"Vref moves {figures['vref_kick_at_crossing_mv']:.2f} mV at the crossing against "
                               f"{estimate:.2f} mV from C_in = {input_ff:.2f} fF")


# The top code's crossing comes right after the gate opens, and its input pulse must reach latch 15 in that
# latch's window, which starts 0.47 ns after CLK_REF at tt on the extracted ladder.
LADDER_START = 0.47e-9


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the comparator takes about 1.5 ns on the schematic at tt, so the gate must open about "
                          "1 ns before the ladder starts, which the timing budget does not hold")
def test_delay_inside_the_ladder_start(schematic_delay):
    delay = schematic_delay["delay_max_ps"] * 1e-12
    assert delay <= LADDER_START, f"the comparator decides {delay * 1e12:.0f} ps after the crossing"
