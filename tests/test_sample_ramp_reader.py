import math
import subprocess
import sys

import numpy as np
import pytest

from gibladder.benches import sample_ramp

VDD = 1.2
STEP = 5e-12
WINDOW = 2e-9
START = 0.2e-9
HOLD = 15e-9
LEVEL = 1.02
TAP_NS = 0.2777
SLOPE = 72e6                    # V/s of the synthetic ramp
INPUTS = (0.02, 0.0625, 0.105, 0.1475, 0.19, 0.2325, 0.275, 0.3175, 0.36)
V_SG = 0.49


# SYNTHETIC FILES
def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def gate(time, opening):
    """A gate signal high from START to the opening, with 40 ps edges."""
    return VDD * np.clip(np.minimum((time - START) / 40e-12 + 0.5, (opening - time) / 40e-12 + 0.5), 0, 1)


def settling_run(folder, vin, residue, tau=1e-9, away=False):
    """The node drops from VDD when the window starts and decays towards vin + V_SG with tau, to the residue at
    the gate opening; away turns its last 100 ps upwards, away from the settled value."""
    time = np.arange(0, START + WINDOW + 0.2e-9, STEP)
    held = vin + V_SG
    end = START + WINDOW
    ramp = np.where(time < START, VDD, held + residue * np.exp(-(time - end) / tau))
    if away:
        ramp = ramp + 0.02 * np.clip((time - (end - 100e-12)) / 100e-12, 0, 1)
    return write(folder / f"settling_{vin}.txt", {"time": time, "vin": np.full(time.size, vin),
                                                   "time_window": gate(time, end), "ramp": ramp})


def held_file(folder, inputs=INPUTS, step=0.005):
    inputs = np.array(inputs)
    write(folder / sample_ramp.STEP_FILE, {"v-sweep": inputs, "vin": inputs, "settled": inputs + V_SG + step})
    return write(folder / sample_ramp.HELD_FILE, {"v-sweep": inputs, "vin": inputs, "settled": inputs + V_SG})


def settling_files(folder, residues, **options):
    held_file(folder)
    return [settling_run(folder, vin, residue, **options) for vin, residue in zip(INPUTS, residues)]


def settle(folder, paths):
    return sample_ramp.settling(paths, folder / sample_ramp.HELD_FILE, folder / sample_ramp.STEP_FILE, VDD)


def ramp_run(path, vin, word, bend=0.0, slope=SLOPE, sampled=None, level=LEVEL):
    """The node sits at its sampled level until the gate opens, then ramps; bend adds a quadratic term in V."""
    time = np.arange(0, START + WINDOW + 10e-9, STEP)
    opening = START + WINDOW
    start = vin + V_SG if sampled is None else sampled
    after = np.clip(time - opening, 0, None)
    ramp = start + slope * after + bend * (slope * after) ** 2
    return write(path, {"time": time, "vin": np.full(time.size, vin), "word": np.full(time.size, float(word)),
                        "time_window": gate(time, opening), "ramp": ramp, "level": np.full(time.size, level),
                        "tap": np.full(time.size, TAP_NS)})


def gain_file(path, currents=None):
    words = np.arange(16.0)
    currents = 2e-6 * (10 + words) if currents is None else np.asarray(currents)
    return write(path, {"v-sweep": words, "word": words, "current": currents})


def vtc_folder(folder, word=None, bends=None):
    """Input runs at the word nearest 320 mV for the synthetic slopes, slope runs at GAIN 0, 7 and 15."""
    gain_file(folder / sample_ramp.VTC_GAIN_FILE)
    slope_at = {gain: SLOPE * (10 + gain) / 17 for gain in sample_ramp.SLOPE_GAINS}
    for gain, rate in slope_at.items():
        ramp_run(folder / f"vtc_slope_{gain}.txt", 0.19, gain, slope=rate)
    best = min(range(16), key=lambda gain: abs(SLOPE * (10 + gain) / 17 * 16 * TAP_NS * 1e-9 - 0.32))
    word = best if word is None else word
    for index, vin in enumerate(INPUTS):
        bend = bends[index] if bends else 0.0
        ramp_run(folder / f"vtc_{vin}.txt", vin, word, slope=SLOPE * (10 + word) / 17, bend=bend)
    return folder, best


# SETTLING
def test_settling_of_a_straight_residue(tmp_path):
    residues = [0.06 - 0.02 * vin for vin in INPUTS]
    figures = settle(tmp_path, settling_files(tmp_path, residues))
    assert figures["residue_bow_mv"] == pytest.approx(0, abs=0.01)
    assert figures["residue_mean_mv"] == pytest.approx(1e3 * np.mean(residues), abs=0.01)
    assert figures["residue_low_mv"] == pytest.approx(59.6, abs=0.01)
    assert figures["vsr_low_v"] == pytest.approx(0.02 + V_SG + 0.0596, abs=1e-4)
    assert figures["vsr_high_vdd"] == pytest.approx((0.36 + V_SG + 0.0528) / VDD, abs=1e-4)
    assert figures["tail_tau_ns"] == pytest.approx(1.0, rel=0.01)
    assert figures["held_step_mv"] == pytest.approx(5.0, rel=1e-6)


def test_settling_refuses_a_residue_that_does_not_decay(tmp_path):
    paths = settling_files(tmp_path, [0.05] * len(INPUTS), tau=math.inf)
    with pytest.raises(ValueError, match="does not decay"):
        settle(tmp_path, paths)


@pytest.mark.parametrize("name", [sample_ramp.HELD_FILE, sample_ramp.STEP_FILE])
def test_settling_refuses_a_missing_settled_file(tmp_path, name):
    paths = settling_files(tmp_path, [0.05] * len(INPUTS))
    (tmp_path / name).unlink()
    with pytest.raises(ValueError, match="cannot read"):
        settle(tmp_path, paths)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", ["up", "down"])
def test_settling_bow_picks_the_largest_deviation(tmp_path, sign, order):
    residues = [0.05] * len(INPUTS)
    first, second = (3, 6) if order == "up" else (6, 3)
    residues[first] += sign * 0.0004
    residues[second] -= sign * 0.0009
    figures = settle(tmp_path, settling_files(tmp_path, residues))
    assert figures["residue_bow_mv"] == pytest.approx(0.9, abs=0.005)


def test_settling_files_in_any_order(tmp_path):
    residues = [0.05 + 0.001 * (index == 4) for index in range(len(INPUTS))]
    paths = settling_files(tmp_path, residues)
    assert settle(tmp_path, paths[::-1]) == settle(tmp_path, paths)


def test_settling_refuses_a_node_moving_away(tmp_path):
    paths = settling_files(tmp_path, [0.05] * len(INPUTS), away=True)
    with pytest.raises(ValueError, match="still moving away"):
        settle(tmp_path, paths)


def test_settling_takes_a_node_still_falling(tmp_path):
    paths = settling_files(tmp_path, [0.05] * len(INPUTS), tau=3e-9)
    assert settle(tmp_path, paths)["residue_mean_mv"] > 50


def test_settling_refuses_an_input_without_a_settled_value(tmp_path):
    paths = settling_files(tmp_path, [0.05] * len(INPUTS))
    held_file(tmp_path, INPUTS[:-1])
    with pytest.raises(ValueError, match="no settled value"):
        settle(tmp_path, paths)


def test_settling_refuses_two_runs_at_one_input(tmp_path):
    paths = settling_files(tmp_path, [0.05] * len(INPUTS))
    twin = tmp_path / "settling_0.0200.txt"
    twin.write_text(paths[0].read_text())
    with pytest.raises(ValueError, match="same input"):
        settle(tmp_path, paths + [twin])


def test_settling_needs_three_inputs(tmp_path):
    with pytest.raises(ValueError, match="at least three"):
        settle(tmp_path, settling_files(tmp_path, [0.05, 0.05]))


def test_settling_refuses_a_gate_that_never_opens(tmp_path):
    path = settling_files(tmp_path, [0.05] * 3)[0]
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[2] = f"{VDD:.9e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(ValueError, match="never opens"):
        settle(tmp_path, [path])


def test_settling_refuses_a_moving_input(tmp_path):
    path = settling_files(tmp_path, [0.05] * 3)[0]
    lines = path.read_text().splitlines()
    last = lines[-1].split()
    last[1] = "2.5e-02"
    path.write_text("\n".join(lines[:-1] + [" ".join(last)]) + "\n")
    with pytest.raises(ValueError, match="VIN .* moves"):
        settle(tmp_path, [path])


GARBLES = {
    "empty": (lambda text: "", "is empty"),
    "no_header": (lambda text: "\n".join(text.splitlines()[1:]), "no header line"),
    "short_line": (lambda text: text.replace("\n", "\n1e-12 0.02\n", 1), "fields"),
    "nan": (lambda text: text.replace(text.splitlines()[5].split()[3], "nan", 1), "not a finite number"),
    "no_ramp": (lambda text: text.replace("ramp", "rmp", 1), "no column for RAMP"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_settling_refuses_a_garbled_file(tmp_path, garble):
    change, message = GARBLES[garble]
    paths = settling_files(tmp_path, [0.05] * 3)
    paths[1].write_text(change(paths[1].read_text()))
    with pytest.raises(ValueError, match=message):
        settle(tmp_path, paths)


def test_settling_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        settle(tmp_path, [tmp_path / "settling_0.02.txt"])


def test_settling_refuses_no_runs(tmp_path):
    with pytest.raises(ValueError, match="no settling runs"):
        settle(tmp_path, [])


# VOLTAGE-TO-TIME
def test_vtc_of_a_straight_ramp(tmp_path):
    folder, best = vtc_folder(tmp_path)
    figures = sample_ramp.vtc(*paths(folder), VDD)
    slope = SLOPE * (10 + best) / 17
    assert figures["gain_word"] == best
    assert figures["bow_mv"] == pytest.approx(0, abs=0.01)
    assert figures["full_scale_mv"] == pytest.approx(slope * 16 * TAP_NS * 1e-9 * 1e3, rel=1e-3)
    assert figures["input_full_scale_mv"] == pytest.approx(slope * 16 * TAP_NS * 1e-9 * 1e3, rel=1e-3)
    assert figures["slope_gain7_mv_ns"] == pytest.approx(SLOPE * 1e-6, rel=1e-3)
    assert figures["slope_gain0_mv_ns"] == pytest.approx(SLOPE * 10 / 17 * 1e-6, rel=1e-3)
    assert figures["vsr_gain15_v"] == pytest.approx(0.19 + V_SG, abs=1e-4)
    assert figures["delay_low_ns"] == pytest.approx((LEVEL - 0.02 - V_SG) / slope * 1e9, rel=1e-3)


def paths(folder):
    return (sorted(folder.glob(sample_ramp.VTC_FILES)), sorted(folder.glob(sample_ramp.SLOPE_FILES)),
            folder / sample_ramp.VTC_GAIN_FILE)


def test_vtc_bow_by_hand(tmp_path):
    """A ramp that bends by b (in 1/V) makes the delay from start level s to the level L the root of
    x + b x^2 = L - s; the bow is the largest distance of that delay from the end-point line, input-referred."""
    bend = 0.3
    folder, best = vtc_folder(tmp_path, bends=[bend] * len(INPUTS))
    figures = sample_ramp.vtc(*paths(folder), VDD)
    rise = np.array([LEVEL - vin - V_SG for vin in INPUTS])
    delay = (-1 + np.sqrt(1 + 4 * bend * rise)) / (2 * bend)
    line = delay[0] + (delay[-1] - delay[0]) * (np.array(INPUTS) - INPUTS[0]) / (INPUTS[-1] - INPUTS[0])
    per_volt = (delay[-1] - delay[0]) / (INPUTS[-1] - INPUTS[0])
    assert figures["bow_mv"] == pytest.approx(np.max(np.abs(delay - line)) / abs(per_volt) * 1e3, rel=0.01)
    assert figures["bow_mv"] > 1


@pytest.mark.parametrize("order", ["up", "down"])
def test_vtc_bow_picks_the_largest_deviation(tmp_path, order):
    bends = [0.0] * len(INPUTS)
    first, second = (2, 6) if order == "up" else (6, 2)
    bends[first], bends[second] = 0.2, -0.5
    folder, _ = vtc_folder(tmp_path, bends=bends)
    figures = sample_ramp.vtc(*paths(folder), VDD)
    rise = LEVEL - INPUTS[second] - V_SG
    delay = (-1 + np.sqrt(1 - 4 * 0.5 * rise)) / (2 * -0.5)
    assert figures["bow_mv"] == pytest.approx(abs(delay - rise) * 1e3, rel=0.01)


def test_vtc_points_by_hand(tmp_path):
    folder, best = vtc_folder(tmp_path)
    slopes = [SLOPE * (10 + best) / 17 * (1 + 0.02 * index) for index in range(len(INPUTS))]
    for index, (vin, rate) in enumerate(zip(INPUTS, slopes)):
        ramp_run(folder / f"vtc_{vin}.txt", vin, best, slope=rate, sampled=vin + V_SG + 0.001 * index)
    figures = sample_ramp.vtc(*paths(folder), VDD)
    for index, (vin, rate) in enumerate(zip(INPUTS, slopes)):
        sampled = vin + V_SG + 0.001 * index
        assert figures[f"vin_{index}_v"] == pytest.approx(vin, abs=1e-9)
        assert figures[f"vsr_{index}_v"] == pytest.approx(sampled, abs=1e-6)
        assert figures[f"delay_{index}_ns"] == pytest.approx((LEVEL - sampled) / rate * 1e9, rel=1e-4)
        assert figures[f"slope_{index}_mv_ns"] == pytest.approx(rate * 1e-6, rel=1e-4)
    assert figures["level_v"] == pytest.approx(LEVEL, abs=1e-9)
    assert "vin_9_v" not in figures


def test_vtc_points_come_out_by_input(tmp_path):
    folder, _ = vtc_folder(tmp_path)
    runs, slope_runs, gain = paths(folder)
    shuffled = [runs[index] for index in (4, 8, 0, 6, 2, 7, 1, 5, 3)]
    figures = sample_ramp.vtc(shuffled, slope_runs, gain, VDD)
    assert [figures[f"vin_{index}_v"] for index in range(len(INPUTS))] == pytest.approx(INPUTS, abs=1e-9)
    delays = [figures[f"delay_{index}_ns"] for index in range(len(INPUTS))]
    assert delays == sorted(delays, reverse=True)
    assert figures == sample_ramp.vtc(runs, slope_runs, gain, VDD)


@pytest.mark.parametrize("step", [0.5e-6, 2e-6])
def test_vtc_refuses_runs_at_two_levels(tmp_path, step):
    folder, best = vtc_folder(tmp_path)
    ramp_run(folder / "vtc_0.275.txt", 0.275, best, slope=SLOPE * (10 + best) / 17, level=LEVEL + step)
    if step < sample_ramp.CONSTANT:
        assert sample_ramp.vtc(*paths(folder), VDD)["level_v"] == pytest.approx(LEVEL, abs=1e-6)
    else:
        with pytest.raises(ValueError, match=r"levels from 1.020000 V to 1.020002 V, not at one"):
            sample_ramp.vtc(*paths(folder), VDD)


def test_vtc_refuses_a_word_that_is_not_the_nearest(tmp_path):
    folder, best = vtc_folder(tmp_path, word=3)
    assert best != 3
    with pytest.raises(ValueError, match=f"taken at GAIN 3, but GAIN {best} is nearest"):
        sample_ramp.vtc(*paths(folder), VDD)


@pytest.mark.parametrize("rising, expected", [(True, 2), (False, 13)])
def test_nearest_word_in_both_orders(rising, expected):
    current = np.arange(10.0, 26.0) if rising else np.arange(25.0, 9.0, -1)
    slope_at_7 = 0.32 * current[7] / (12 * 16e-9)      # 320 mV where the current is 12 units
    assert sample_ramp.nearest_word(current, slope_at_7, 7, 1e-9)[0] == expected


def test_vtc_refuses_a_ramp_that_never_crosses(tmp_path):
    folder, best = vtc_folder(tmp_path)
    ramp_run(folder / "vtc_0.19.txt", 0.19, best, slope=1e6)
    with pytest.raises(ValueError, match="never crosses"):
        sample_ramp.vtc(*paths(folder), VDD)


def test_vtc_refuses_a_node_above_the_level(tmp_path):
    folder, best = vtc_folder(tmp_path)
    ramp_run(folder / "vtc_0.36.txt", 0.36, best, sampled=LEVEL + 0.01)
    with pytest.raises(ValueError, match="already at"):
        sample_ramp.vtc(*paths(folder), VDD)


def test_vtc_refuses_a_missing_slope_run(tmp_path):
    folder, _ = vtc_folder(tmp_path)
    (folder / "vtc_slope_15.txt").unlink()
    with pytest.raises(ValueError, match="no slope run at GAIN 15"):
        sample_ramp.vtc(*paths(folder), VDD)


def test_vtc_refuses_a_crossing_that_comes_later_for_a_higher_input(tmp_path):
    folder, best = vtc_folder(tmp_path)
    for vin in INPUTS:
        ramp_run(folder / f"vtc_{vin}.txt", vin, best, slope=SLOPE * (10 + best) / 17, sampled=0.9 - vin)
    with pytest.raises(ValueError, match="does not come earlier"):
        sample_ramp.vtc(*paths(folder), VDD)


def test_vtc_refuses_two_runs_at_one_input(tmp_path):
    folder, best = vtc_folder(tmp_path)
    ramp_run(folder / "vtc_0.0625.txt", 0.02, best, slope=SLOPE * (10 + best) / 17)
    with pytest.raises(ValueError, match="same input"):
        sample_ramp.vtc(*paths(folder), VDD)


def test_vtc_refuses_runs_at_two_words(tmp_path):
    folder, best = vtc_folder(tmp_path)
    ramp_run(folder / "vtc_0.19.txt", 0.19, (best + 1) % 16)
    with pytest.raises(ValueError, match="not at one"):
        sample_ramp.vtc(*paths(folder), VDD)


# GAIN RANGE
def test_gain_range(tmp_path):
    figures = sample_ramp.gain_range(gain_file(tmp_path / "gain.txt"))
    assert figures["current_gain0_ua"] == pytest.approx(20)
    assert figures["current_gain15_ua"] == pytest.approx(50)
    assert figures["step_max_pct"] == pytest.approx(10)
    assert figures["step_min_pct"] == pytest.approx(100 / 24)
    assert figures["range_ratio"] == pytest.approx(2.5)


@pytest.mark.parametrize("where", [2, 12])
def test_gain_range_finds_the_largest_step_anywhere(tmp_path, where):
    current = 2e-6 * (20 + np.arange(16.0))
    current[where:] += 2e-6
    figures = sample_ramp.gain_range(gain_file(tmp_path / "gain.txt", current))
    assert figures["step_max_pct"] == pytest.approx(100 * 4 / (2 * (20 + where - 1)), rel=1e-6)


def test_gain_range_shows_a_falling_step(tmp_path):
    current = 2e-6 * (10 + np.arange(16.0))
    current[8] = current[7] * 0.95
    figures = sample_ramp.gain_range(gain_file(tmp_path / "gain.txt", current))
    assert figures["step_min_pct"] == pytest.approx(-5)


def test_gain_range_refuses_a_missing_word(tmp_path):
    path = gain_file(tmp_path / "gain.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="every GAIN word"):
        sample_ramp.gain_range(path)


def test_gain_range_refuses_a_current_of_the_wrong_sign(tmp_path):
    with pytest.raises(ValueError, match="at or below zero"):
        sample_ramp.gain_range(gain_file(tmp_path / "gain.txt", -2e-6 * (10 + np.arange(16.0))))


# MEMORY
def memory_file(path, delays, inputs=(0.02, 0.02, 0.36, 0.36, 0.02), slope=SLOPE):
    """Conversions 12.5 ns apart; each ramp crosses the level its given delay after the gate opens."""
    period = 12.5e-9
    time = np.arange(0, len(inputs) * period, STEP)
    vin = np.zeros(time.size)
    window = np.zeros(time.size)
    ramp = np.zeros(time.size)
    for index, (value, delay) in enumerate(zip(inputs, delays)):
        inside = (time >= index * period) & (time < (index + 1) * period)
        opening = index * period + START + WINDOW
        vin[inside] = value
        window[inside] = gate(time[inside] - index * period, START + WINDOW)
        ramp[inside] = LEVEL + slope * (np.clip(time[inside], opening, None) - opening - delay)
    return write(path, {"time": time, "vin": vin, "time_window": window, "ramp": ramp,
                        "level": np.full(time.size, LEVEL)})


def test_memory_shift(tmp_path):
    delays = [4e-9, 4e-9, 1e-9, 1.01e-9, 4.02e-9]
    figures = sample_ramp.memory(memory_file(tmp_path / "memory.txt", delays), VDD)
    assert figures["shift_low_mv"] == pytest.approx(0.02e-9 * SLOPE * 1e3, rel=1e-3)
    assert figures["shift_high_mv"] == pytest.approx(-0.01e-9 * SLOPE * 1e3, rel=1e-3)
    assert figures["shift_mv"] == pytest.approx(0.02e-9 * SLOPE * 1e3, rel=1e-3)


def test_memory_inputs_by_hand(tmp_path):
    """Only the first conversion after a far input counts, so the last one, after 0.36 V, is left out."""
    delays = [1.5e-9, 4.02e-9, 4e-9, 1e-9, 1.01e-9, 4.05e-9]
    path = memory_file(tmp_path / "memory.txt", delays, inputs=(0.3, 0.02, 0.02, 0.36, 0.36, 0.02))
    figures = sample_ramp.memory(path, VDD)
    expected = {"shift_low_mv": 0.02e-9 * SLOPE * 1e3, "shift_high_mv": -0.01e-9 * SLOPE * 1e3,
                "shift_mv": 0.02e-9 * SLOPE * 1e3, "input_low_v": 0.02, "input_high_v": 0.36, "far_low_v": 0.3,
                "far_high_v": 0.02}
    assert list(figures) == list(expected)
    assert figures == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.005e-9, -0.02e-9), (-0.02e-9, 0.005e-9)])
def test_memory_picks_the_largest_shift(tmp_path, low, high):
    delays = [4e-9, 4e-9, 1e-9 + high, 1e-9, 4e-9 + low]
    figures = sample_ramp.memory(memory_file(tmp_path / "memory.txt", delays), VDD)
    assert figures["shift_mv"] == pytest.approx(0.02e-9 * SLOPE * 1e3, rel=1e-3)


def test_memory_needs_both_predecessors(tmp_path):
    path = memory_file(tmp_path / "memory.txt", [4e-9, 4e-9, 1e-9, 1e-9, 4e-9], inputs=(0.02, 0.02, 0.36, 0.36,
                                                                                         0.36))
    with pytest.raises(ValueError, match="unpaired: 0.02 V"):
        sample_ramp.memory(path, VDD)


def test_memory_refuses_a_conversion_that_never_crosses(tmp_path):
    path = memory_file(tmp_path / "memory.txt", [4e-9, 4e-9, 1e-9, 1e-9, 11e-9])
    with pytest.raises(ValueError, match="never crosses"):
        sample_ramp.memory(path, VDD)


# TOP OF THE RANGE
TOP_VDD = 1.08
TOP_SLOPE = 50e6                # V/s after the kick
KICK = 0.02                     # V, the node's step as the gate opens, over 20 ps


def top_files(folder, node, vref, settled=0.80, inputs=(0.02, 0.36), run_input=0.36, slope=TOP_SLOPE, after=3e-9,
              vref_step=0.0):
    """Held file of the settled node and Vref at two inputs, and a run whose node sits at `node` until the gate
    opens, steps up by KICK and then ramps at slope."""
    inputs = np.array(inputs, dtype=float)
    levels = np.where(inputs == max(inputs), settled, settled - 0.25)
    write(folder / sample_ramp.TOP_HELD_FILE, {"v-sweep": inputs, "vin": inputs, "settled": levels,
                                               "vref": np.array([vref, vref + vref_step])})
    time = np.arange(0, START + WINDOW + after, STEP)
    opening = START + WINDOW
    since = np.clip(time - opening, 0, None)
    ramp = node + KICK * np.clip(since / 20e-12, 0, 1) + slope * since
    return write(folder / sample_ramp.TOP_RAMP_FILE, {"time": time, "vin": np.full(time.size, run_input),
                                                      "time_window": TOP_VDD / VDD * gate(time, opening),
                                                      "ramp": ramp, "vref": np.full(time.size, vref)})


def top(folder):
    return sample_ramp.top(folder / sample_ramp.TOP_HELD_FILE, folder / sample_ramp.TOP_RAMP_FILE, TOP_VDD)


# By hand: the node steps from 0.80 V to 0.82 V and climbs 50 mV/ns to Vref at 0.90 V, 1.6 ns after the opening.
def test_top_times_a_ramp_that_starts_below_vref(tmp_path):
    top_files(tmp_path, node=0.80, vref=0.90, settled=0.75)
    figures = top(tmp_path)
    assert figures["top_ramp_ns"] == pytest.approx(1.6, abs=0.002)
    assert figures["settled_margin_mv"] == pytest.approx(150, abs=1e-6)
    assert figures["open_margin_mv"] == pytest.approx(100, abs=0.1)
    assert figures["residue_high_mv"] == pytest.approx(50, abs=0.1)
    assert figures["vref_top_vdd"] == pytest.approx(0.90 / TOP_VDD)


# By hand: the ramp's line after the kick is 0.92 V + 50 mV/ns, which met 0.88 V 0.8 ns before the opening.
def test_top_extends_a_ramp_that_starts_above_vref(tmp_path):
    top_files(tmp_path, node=0.90, vref=0.88, settled=0.85)
    figures = top(tmp_path)
    assert figures["top_ramp_ns"] == pytest.approx(-0.8, abs=0.002)
    assert figures["settled_margin_mv"] == pytest.approx(30, abs=1e-6)


# Crossings just before and just after 0.3 ns are read by the line and by the crossing, and agree with each.
@pytest.mark.parametrize("crossing_ns", [0.29, 0.31])
def test_top_reads_either_side_of_the_line_start(tmp_path, crossing_ns):
    top_files(tmp_path, node=0.80, vref=0.82 + TOP_SLOPE * crossing_ns * 1e-9)
    assert top(tmp_path)["top_ramp_ns"] == pytest.approx(crossing_ns, abs=0.002)


def test_top_takes_the_highest_input_as_the_top(tmp_path):
    top_files(tmp_path, node=0.80, vref=0.90, settled=0.75)
    figures = top(tmp_path)
    assert figures["settled_high_v"] == pytest.approx(0.75) and figures["settled_low_v"] == pytest.approx(0.50)


def test_top_refuses_a_falling_sweep(tmp_path):
    top_files(tmp_path, node=0.80, vref=0.90, inputs=(0.36, 0.02))
    with pytest.raises(ValueError, match="does not increase"):
        top(tmp_path)


@pytest.mark.parametrize("options, words", [
    ({"run_input": 0.30}, "not the highest input"),
    ({"after": 0.5e-9}, "too soon to read the ramp"),
    ({"vref_step": 0.001}, "VREF .* moves"),
    ({"slope": 0.0, "node": 0.95}, "does not rise"),
    ({"slope": 0.0, "vref": 1.0}, "never crosses"),
])
def test_top_refuses_a_run_it_cannot_read(tmp_path, options, words):
    arguments = {"node": 0.80, "vref": 0.90, **options}
    top_files(tmp_path, **arguments)
    with pytest.raises(ValueError, match=words):
        top(tmp_path)


def test_top_needs_both_files(tmp_path):
    top_files(tmp_path, node=0.80, vref=0.90)
    (tmp_path / sample_ramp.TOP_HELD_FILE).unlink()
    with pytest.raises(ValueError, match="cannot read"):
        top(tmp_path)


def test_top_needs_its_vref_column(tmp_path):
    top_files(tmp_path, node=0.80, vref=0.90)
    path = tmp_path / sample_ramp.TOP_RAMP_FILE
    path.write_text(path.read_text().replace(" vref", " level", 1))
    with pytest.raises(ValueError, match="no column for VREF"):
        top(tmp_path)


# COMMAND LINE
def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "gibladder.benches.sample_ramp", *arguments], capture_output=True, text=True,
                          env=env)


def test_command_line_prints_the_figures(tmp_path):
    settling_files(tmp_path, [0.05] * len(INPUTS))
    result = run("settling", "--vdd", "1.2", "--folder", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "residue_bow_mv = 0.0000" in result.stdout


def test_command_line_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("v-sweep word current\n0 0 oops\n")
    result = run("gain", str(path))
    assert result.returncode == 1 and "not a finite number" in result.stderr


def test_command_line_needs_a_supply(tmp_path):
    settling_files(tmp_path, [0.05] * 3)
    result = run("settling", "--folder", str(tmp_path), env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and "SIGNOFF_VDD" in result.stderr


def test_command_line_prints_the_top_figures(tmp_path):
    top_files(tmp_path, node=0.80, vref=0.90, settled=0.75)
    result = run("top", "--vdd", "1.08", "--folder", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "top_ramp_ns = 1.6000" in result.stdout


def test_command_line_needs_a_run_folder():
    result = run("memory", "--vdd", "1.2", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr
