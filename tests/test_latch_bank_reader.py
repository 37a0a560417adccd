import math
import os
import subprocess
import sys

import numpy as np
import pytest

from gibladder import sim
from gibladder.benches import latch_bank, waveforms
from gibladder.library import lookup

VDD = 1.2
EDGE_PS = 20
STEP_PS = 4
PERIOD_PS = 3500
FIRST_CLOCK_PS = 300

# SYNTHETIC BANK
# Times within a conversion, in ps from its CLK_REF rise. Edges are linear over EDGE_PS, so a 10% or 90%
# level is crossed 8 ps from the 50% point.
PRECHARGE = (100, 300)          # PRE_B low
REF15 = (400, 600)
DISCHARGE = 1200                # l of a discharged latch falls, x 50 ps before it
CAPTURE = 2000                  # CLK_SMPL rises
CLOCK_TO_D = 100
OUTPUT_RISE = 120               # l rises after PRE_B falls
X_RISE = 200                    # x rises over 40 ps, so it is at 90% 16 ps later
PRECHARGE_MARGIN = 400 - 308
SETTLE_MARGIN = CAPTURE - (DISCHARGE + 8)
RESTORE_MARGIN = 300 - 216


def level(time_ps, changes, initial, edge=EDGE_PS):
    """A waveform in volts from initial, ramping to each new level (a fraction of VDD) centred on its time."""
    moments, values = [time_ps[0]], [initial]
    current = initial
    for moment, new, *width in sorted(changes):
        width = width[0] if width else edge
        moments += [moment - width / 2, moment + width / 2]
        values += [current, new]
        current = new
    moments.append(time_ps[-1])
    values.append(current)
    return VDD * np.interp(time_ps, moments, values)


def bank(codes=latch_bank.CODES, pre_b_rise=None, no_ref15=(), no_discharge=(), discharge=None, restore=None,
         stuck=None):
    """Waveforms of the words bench with the expected latches discharging, and one more CLK_REF rise.

    pre_b_rise moves the PRE_B rise of a conversion, discharge moves the l fall of (conversion, latch), restore
    the x rise after (conversion, latch) (None: never), and stuck holds (conversion, latch) at a level.
    """
    pre_b_rise, discharge, restore, stuck = pre_b_rise or {}, discharge or {}, restore or {}, stuck or {}
    clocks = [FIRST_CLOCK_PS + index * PERIOD_PS for index in range(len(codes) + 1)]
    time_ps = np.arange(1.0, clocks[-1] + 1000, STEP_PS)

    signals = {"clk_ref": level(time_ps, [(clock, 1) for clock in clocks] +
                                [(clock + PERIOD_PS / 2, 0) for clock in clocks], 0),
               "clk_smpl": level(time_ps, [(clock + CAPTURE, 1) for clock in clocks[:-1]] +
                                 [(clock + CAPTURE + 800, 0) for clock in clocks[:-1]], 0)}
    signals["pre_b"] = level(time_ps, [(clock + PRECHARGE[0], 0) for clock in clocks] +
                             [(clock + pre_b_rise.get(index, PRECHARGE[1]), 1)
                              for index, clock in enumerate(clocks)], 1)
    signals["ref15"] = level(time_ps, [change for index, clock in enumerate(clocks) if index not in no_ref15
                                       for change in ((clock + REF15[0], 1), (clock + REF15[1], 0))], 0)

    for latch in latch_bank.LATCHES:
        output, node, word = [], [], []
        held = 1
        for index, (code, clock) in enumerate(zip(codes, clocks)):
            fires = not latch_bank.expected_word(code) >> latch & 1 and (index, latch) not in no_discharge
            if 1 - fires != held:
                held = 1 - fires
                word.append((clock + CAPTURE + CLOCK_TO_D, held))
            if not fires:
                continue
            fall = clock + discharge.get((index, latch), DISCHARGE)
            following = clocks[index + 1]
            output += [(fall, 0), (following + OUTPUT_RISE, 1)]
            node.append((fall - 50, 0))
            rise = restore.get((index, latch), X_RISE)
            if rise is not None:
                node.append((following + rise, 1, 40))
        signals[f"l{latch}"] = level(time_ps, output, 1)
        signals[f"x{latch}"] = level(time_ps, node, 1)
        signals[f"d{latch}"] = level(time_ps, word, 1)

    for (index, latch), volts in stuck.items():
        start = clocks[index] + DISCHARGE
        held = (time_ps > start) & (time_ps < clocks[index + 1])
        for kind in ("l", "d"):
            signals[f"{kind}{latch}"][held] = volts
    return time_ps * 1e-12, signals


def words(*arguments, **keywords):
    return latch_bank.words(*bank(*arguments, **keywords), VDD)


def write(path, time, signals, names):
    header = ["time"] + list(names)
    rows = np.column_stack([time] + [signals[name] for name in names])
    lines = [" ".join(f"{name:<14}" for name in header)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# EXPECTED WORDS
@pytest.mark.parametrize("code, word", [(0, 0xFFFF), (1, 0xFFFE), (11, 0xFFDF), (14, 0xFF3F), (31, 0x7FFF),
                                        (2, 0xFFFC), (30, 0x3FFF)])
def test_expected_word(code, word):
    assert latch_bank.expected_word(code) == word


@pytest.mark.parametrize("code", [-1, 32, 1.0, True])
def test_expected_word_refuses_other_codes(code):
    with pytest.raises(ValueError, match="code"):
        latch_bank.expected_word(code)


# WORDS AND MARGINS
def test_words_bench_figures():
    found = words()
    assert list(found) == ["wrong_words", *(f"word_{index}" for index in range(6)), "precharge_margin_ps",
                           "settle_margin_ps", "restore_margin_ps"]
    assert found["wrong_words"] == 0
    assert [found[f"word_{index}"] for index in range(6)] == [65535, 65503, 65343, 65503, 65534, 32767]
    assert found["precharge_margin_ps"] == pytest.approx(PRECHARGE_MARGIN, abs=0.01)
    assert found["settle_margin_ps"] == pytest.approx(SETTLE_MARGIN, abs=0.01)
    assert found["restore_margin_ps"] == pytest.approx(RESTORE_MARGIN, abs=0.01)


def test_latch_that_never_discharges_makes_a_wrong_word():
    found = words(no_discharge={(2, 6)})
    assert found["wrong_words"] == 1
    assert found["word_2"] == 0xFF7F and found["word_1"] == 0xFFDF


def test_wrong_latch_makes_a_wrong_word():
    found = latch_bank.words(*bank(codes=(0, 11, 14, 13, 1, 31)), VDD)
    assert found["wrong_words"] == 1 and found["word_3"] == 0xFFBF


def test_output_between_rails_is_a_wrong_word():
    found = words(stuck={(1, 5): 0.3})
    assert found["wrong_words"] == 1


@pytest.mark.parametrize("first, second", [(250, 280), (280, 250)])
def test_precharge_margin_is_the_least_of_two_conversions(first, second):
    rises = {index: 200 for index in range(7)}
    found = words(pre_b_rise={**rises, 1: first, 4: second})
    assert found["precharge_margin_ps"] == pytest.approx(400 - 8 - max(first, second), abs=0.01)


@pytest.mark.parametrize("pair", [((2, 7), (2, 6)), ((2, 6), (2, 7)), ((1, 5), (3, 5)), ((3, 5), (1, 5))],
                         ids=["latch_7_late", "latch_6_late", "first_conversion_late", "later_conversion_late"])
def test_settle_margin_is_the_least_of_two(pair):
    late, early = pair
    found = words(discharge={late: 1700, early: 1500})
    assert found["settle_margin_ps"] == pytest.approx(CAPTURE - 1708, abs=0.01)


def test_output_still_moving_at_the_capture_counts_against_settling():
    found = words(discharge={(3, 5): 2005})
    assert found["settle_margin_ps"] == pytest.approx(-(2013 - CAPTURE), abs=0.01)


def test_output_that_never_settles_counts_to_the_data_end():
    time, signals = bank(stuck={(5, 15): 0.5})
    signals["l15"][time * 1e12 > FIRST_CLOCK_PS + 5 * PERIOD_PS + DISCHARGE] = 0.5 * VDD
    found = latch_bank.words(time, signals, VDD)
    capture = FIRST_CLOCK_PS + 5 * PERIOD_PS + CAPTURE
    assert found["settle_margin_ps"] == pytest.approx(-(time[-1] * 1e12 - capture), abs=0.01)
    assert found["wrong_words"] == 1


@pytest.mark.parametrize("pair", [((2, 7), (2, 6)), ((2, 6), (2, 7)), ((1, 5), (4, 0)), ((4, 0), (1, 5))],
                         ids=["latch_7_late", "latch_6_late", "first_conversion_late", "later_conversion_late"])
def test_restore_margin_is_the_least_of_two(pair):
    late, early = pair
    found = words(restore={late: 260, early: 230})
    assert found["restore_margin_ps"] == pytest.approx(300 - 276, abs=0.01)


def test_restore_after_the_precharge_is_negative():
    found = words(restore={(2, 6): 330})
    assert found["restore_margin_ps"] == pytest.approx(300 - 346, abs=0.01)


def test_node_that_is_never_restored_counts_to_the_data_end():
    time, signals = bank(restore={(5, 15): None})
    found = latch_bank.words(time, signals, VDD)
    release = FIRST_CLOCK_PS + 6 * PERIOD_PS + PRECHARGE[1]
    assert found["restore_margin_ps"] == pytest.approx(release - time[-1] * 1e12, abs=0.01)


def test_last_conversion_without_a_following_precharge_is_left_out():
    time, signals = bank()
    keep = time * 1e12 < FIRST_CLOCK_PS + 6 * PERIOD_PS - 100
    found = latch_bank.words(time[keep], {name: wave[keep] for name, wave in signals.items()}, VDD)
    assert found["restore_margin_ps"] == pytest.approx(RESTORE_MARGIN, abs=0.01)


def test_no_restore_in_the_data_fails():
    with pytest.raises(ValueError, match="no latch discharged .* precharged again"):
        words(codes=(0, 0, 0, 0, 0, 0))


# MISSING EDGES
def test_no_capture_clock_fails():
    time, signals = bank()
    signals["clk_smpl"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="CLK_SMPL never rises"):
        latch_bank.words(time, signals, VDD)


def test_capture_without_a_clock_fails():
    time, signals = bank()
    signals["clk_ref"] = np.where(time * 1e12 < FIRST_CLOCK_PS + 3 * PERIOD_PS - 500, 0, signals["clk_ref"])
    with pytest.raises(ValueError, match="conversion 0 has no CLK_REF rise"):
        latch_bank.words(time, signals, VDD)


def test_precharge_that_never_ends_fails():
    time, signals = bank()
    signals["pre_b"] = np.where(time * 1e12 > FIRST_CLOCK_PS, 0, signals["pre_b"])
    with pytest.raises(ValueError, match=r"PRE_B does not rise .* \(conversion 0\)"):
        latch_bank.words(time, signals, VDD)


def test_precharge_that_stops_short_of_the_rail_fails():
    time, signals = bank()
    signals["pre_b"] = np.minimum(signals["pre_b"], 0.89 * VDD)
    with pytest.raises(ValueError, match=r"PRE_B does not rise through 90% .* \(conversion 0\)"):
        latch_bank.words(time, signals, VDD)


def test_missing_reference_pulse_fails():
    with pytest.raises(ValueError, match=r"REF\[15\] does not rise .* \(conversion 3\)"):
        words(no_ref15={3})


def test_precharge_missing_before_a_restore_fails():
    time, signals = bank()
    last = FIRST_CLOCK_PS + 6 * PERIOD_PS
    signals["pre_b"] = np.where(time * 1e12 > last, 0, signals["pre_b"])
    with pytest.raises(ValueError, match="PRE_B does not rise after the CLK_REF rise .* latch 15 after conversion 5"):
        latch_bank.words(time, signals, VDD)


def test_data_that_end_before_d_is_read_fail():
    time, signals = bank()
    keep = time * 1e12 < FIRST_CLOCK_PS + 5 * PERIOD_PS + CAPTURE + 900
    with pytest.raises(ValueError, match="before D of conversion 5 is read"):
        latch_bank.words(time[keep], {name: wave[keep] for name, wave in signals.items()}, VDD)


def test_conversion_count_must_match_the_codes():
    with pytest.raises(ValueError, match="CLK_SMPL rises 6 times, but the bench converts 5 codes"):
        latch_bank.words(*bank(), VDD, codes=(0, 11, 14, 11, 1))


def test_missing_waveform_is_named():
    time, signals = bank()
    del signals["x3"]
    with pytest.raises(ValueError, match="no waveform for x of latch 3"):
        latch_bank.words(time, signals, VDD)


# SYNTHETIC DELTA RUNS
TAP_PS = 250
DELTA_PERIOD_PS = 3000
DELTA_STARTS = {15: 400, 8: 900, 0: 1400}
DELTA_WIDTHS = {15: 225, 8: 225, 0: 95}
IN_WIDTH_PS = 190
DELTA_CAPTURE = 2000
OUTPUT_FALL_PS = 50                     # a discharging latch's output falls this long after its REF ends


def delta_run(overlaps, thresholds, stuck=None, tap=TAP_PS, settle=None):
    """One run of two conversions: the input pulse rises inside each reference pulse in the first and falls
    inside it in the second. A test discharges when its overlap reaches its threshold."""
    time_ps = np.arange(1.0, 300 + DELTA_PERIOD_PS + DELTA_CAPTURE + 1100, STEP_PS)
    clocks = [300, 300 + DELTA_PERIOD_PS]
    signals = {"clk_ref": level(time_ps, [(clock, 1) for clock in clocks] +
                                [(clock + DELTA_PERIOD_PS / 2, 0) for clock in clocks], 0),
               "clk_smpl": level(time_ps, [(clock + DELTA_CAPTURE, 1) for clock in clocks] +
                                 [(clock + DELTA_CAPTURE + 1500, 0) for clock in clocks], 0),
               "tap": np.full(time_ps.shape, tap * 1e-12)}
    pulses_in = []
    for latch in latch_bank.DELTA_LATCHES:
        start = DELTA_STARTS[latch]
        end = start + DELTA_WIDTHS[latch]
        signals[f"ref{latch}"] = level(time_ps, [(clocks[0] + start, 1), (clocks[0] + end, 0),
                                                 (clocks[1] + start, 1), (clocks[1] + end, 0)], 0)
        on = clocks[0] + end - overlaps[("end", latch)]
        off = clocks[1] + start + overlaps[("start", latch)]
        pulses_in += [(on, 1), (on + IN_WIDTH_PS, 0), (off - IN_WIDTH_PS, 1), (off, 0)]
        word = []
        for index, edge in enumerate(latch_bank.DELTA_EDGES):
            if overlaps[(edge, latch)] >= thresholds[(edge, latch)]:
                word += [(clocks[index] + DELTA_CAPTURE + CLOCK_TO_D, 0),
                         (clocks[index] + DELTA_CAPTURE + DELTA_PERIOD_PS / 2, 1)]
        signals[f"d{latch}"] = level(time_ps, word, 1)
        output = []
        for index, edge in enumerate(latch_bank.DELTA_EDGES):
            if overlaps[(edge, latch)] >= thresholds[(edge, latch)]:
                output += [(clocks[index] + end + OUTPUT_FALL_PS + (settle or {}).get(latch, 0), 0),
                           (clocks[index] + DELTA_PERIOD_PS - 100, 1)]
        signals[f"l{latch}"] = level(time_ps, output, 1)
    signals["in_pulse"] = level(time_ps, pulses_in, 0)
    for latch, volts in (stuck or {}).items():
        signals[f"d{latch}"][time_ps > clocks[0] + DELTA_CAPTURE] = volts
    return time_ps * 1e-12, signals


TESTS = [(edge, latch) for latch in latch_bank.DELTA_LATCHES for edge in latch_bank.DELTA_EDGES]
THRESHOLDS = {("end", 15): 52.0, ("start", 15): 47.0, ("end", 8): 51.0, ("start", 8): 44.0, ("end", 0): 53.5,
              ("start", 0): 43.0}


def sweep(thresholds=THRESHOLDS, steps=np.arange(0, 80, 4.5)):
    found = []
    for step in steps:
        run_trials, tap = latch_bank.trials(*delta_run({test: step for test in TESTS}, thresholds), VDD)
        found += run_trials
    return found, tap


def test_trials_of_one_run():
    found, tap = latch_bank.trials(*delta_run({test: 50.0 for test in TESTS}, THRESHOLDS), VDD)
    assert tap == pytest.approx(TAP_PS)
    assert [(latch, edge) for latch, edge, *_ in found] == [(latch, edge) for edge in latch_bank.DELTA_EDGES
                                                            for latch in latch_bank.DELTA_LATCHES]
    assert [overlap for _, _, overlap, *_ in found] == pytest.approx([50.0] * 6, abs=0.01)
    assert [fired for _, _, _, fired, _ in found] == [False, False, False, True, True, True]

    # the discharged outputs fall OUTPUT_FALL_PS after their REF ends, 10% of their edge before that
    fallen = [DELTA_CAPTURE - DELTA_STARTS[latch] - DELTA_WIDTHS[latch] - OUTPUT_FALL_PS - 0.4 * EDGE_PS
              for latch in latch_bank.DELTA_LATCHES]
    assert [settled for *_, settled in found[3:]] == pytest.approx(fallen, abs=STEP_PS)


@pytest.mark.parametrize("where", [0, -1])
def test_delta_settle_takes_the_least_in_either_order(where):
    found, tap = sweep()
    found = [(*trial[:4], 900.0) for trial in found]
    found[where] = (*found[where][:4], 120.0)
    assert latch_bank.deltas(found, tap)["settle_margin_ps"] == 120.0


def test_delta_output_left_between_rails_is_negative():
    # latch 0's output falls right at the capture, so it is halfway when the edge comes
    found, _ = latch_bank.trials(*delta_run({test: 50.0 for test in TESTS}, THRESHOLDS, settle={0: 455}), VDD)
    assert min(settled for *_, settled in found) < 0


def test_delta_figures():
    figures = latch_bank.deltas(*sweep())
    assert list(figures) == ["delta_end_15_ps", "delta_start_15_ps", "delta_end_8_ps", "delta_start_8_ps",
                             "delta_end_0_ps", "delta_start_0_ps", "delta_ps", "delta_ratio", "settle_margin_ps"]
    expected = {f"delta_{edge}_{latch}_ps": math.ceil(value / 4.5) * 4.5 for (edge, latch), value in THRESHOLDS.items()}
    assert {name: figures[name] for name in expected} == pytest.approx(expected, abs=0.01)
    assert figures["delta_ps"] == pytest.approx(54.0, abs=0.01)
    assert figures["delta_ratio"] == pytest.approx(54.0 / TAP_PS, abs=1e-4)


@pytest.mark.parametrize("largest", [("end", 15), ("start", 0)])
def test_delta_is_the_largest_of_the_six(largest):
    thresholds = {test: 40.0 for test in TESTS}
    thresholds[largest] = 60.0
    figures = latch_bank.deltas(*sweep(thresholds))
    assert figures["delta_ps"] == pytest.approx(63.0, abs=0.01)
    assert figures[f"delta_{largest[0]}_{largest[1]}_ps"] == pytest.approx(63.0, abs=0.01)


def test_latch_that_never_discharges_is_named():
    thresholds = {**THRESHOLDS, ("start", 8): 500.0}
    with pytest.raises(ValueError, match=r"latch 8 \(the IN fall over the REF rise\) never discharges"):
        latch_bank.deltas(*sweep(thresholds))


def test_latch_that_discharges_at_the_first_step_is_named():
    thresholds = {**THRESHOLDS, ("end", 0): -1.0}
    with pytest.raises(ValueError, match=r"latch 0 \(the IN rise over the REF fall\) discharges already"):
        latch_bank.deltas(*sweep(thresholds))


def test_non_monotonic_latch_is_named():
    found, tap = sweep()
    found = [(latch, edge, overlap, not fired if (latch, edge) == (15, "start") and overlap > 70 else fired, settled)
             for latch, edge, overlap, fired, settled in found]
    with pytest.raises(ValueError, match=r"latch 15 \(the IN fall over the REF rise\) is not monotonic"):
        latch_bank.deltas(found, tap)


def test_coarse_bracket_fails():
    with pytest.raises(ValueError, match="bracketed only to 10.0 ps"):
        latch_bank.deltas(*sweep(steps=np.arange(0, 80, 10.0)))


def test_bracket_of_five_ps_passes():
    figures = latch_bank.deltas(*sweep(steps=np.arange(0, 80, 5.0)))
    assert figures["delta_end_15_ps"] == pytest.approx(55.0, abs=0.01)


def test_delta_output_between_rails_fails():
    with pytest.raises(ValueError, match=r"D\[8\] is 0.600 V in conversion 0"):
        latch_bank.trials(*delta_run({test: 50.0 for test in TESTS}, THRESHOLDS, stuck={8: 0.6}), VDD)


def test_input_pulse_covering_a_reference_fails():
    overlaps = {test: 50.0 for test in TESTS}
    overlaps[("end", 0)] = 100.0
    with pytest.raises(ValueError, match=r"covers REF\[0\] or lies within it"):
        latch_bank.trials(*delta_run(overlaps, THRESHOLDS), VDD)


def test_missing_reference_pulse_fails_in_the_delta_run():
    time, signals = delta_run({test: 50.0 for test in TESTS}, THRESHOLDS)
    signals["ref8"] = np.zeros_like(time)
    with pytest.raises(ValueError, match=r"REF\[8\] pulses 0 times in conversion 0"):
        latch_bank.trials(time, signals, VDD)


def test_runs_with_different_taps_fail(tmp_path):
    paths = [write(tmp_path / f"latch_delta_{index}.txt", *delta_run({test: 50.0 for test in TESTS}, THRESHOLDS,
                                                                      tap=tap), latch_bank.DELTA_SIGNALS)
             for index, tap in enumerate((250, 260))]
    with pytest.raises(ValueError, match="different tap delays"):
        latch_bank.delta(paths, VDD)


def test_tap_column_must_be_constant():
    time, signals = delta_run({test: 50.0 for test in TESTS}, THRESHOLDS)
    signals["tap"][5] *= 2
    with pytest.raises(ValueError, match="tap column"):
        latch_bank.trials(time, signals, VDD)


# GARBLED FILES
@pytest.fixture(scope="module")
def words_file(tmp_path_factory):
    return write(tmp_path_factory.mktemp("words") / latch_bank.WORDS_FILE, *bank(), latch_bank.WORDS_SIGNALS)


def garble(source, tmp_path, change):
    path = tmp_path / latch_bank.WORDS_FILE
    path.write_text("\n".join(change(source.read_text().splitlines())) + "\n")
    return path


def replace(lines, number, text):
    return lines[:number - 1] + [text] + lines[number:]


GARBLED = {
    "empty": (lambda lines: [], "is empty"),
    "missing_column": (lambda lines: [lines[0].replace("x7 ", "x77")] + lines[1:], "no column for x of latch 7"),
    "missing_clock": (lambda lines: [lines[0].replace("clk_smpl", "clk_smp ")] + lines[1:], "no column for CLK_SMPL"),
    "word": (lambda lines: replace(lines, 9, lines[8].replace(lines[8].split()[3], "failed", 1)), "line 9 .*'failed'"),
    "short_row": (lambda lines: replace(lines, 5, lines[4].rsplit(maxsplit=1)[0]), "line 5 .* 52 fields, not 53"),
    "time_repeats": (lambda lines: replace(lines, 6, lines[4]), "time does not increase at line 6"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_words_file_fails(words_file, tmp_path, case):
    change, message = GARBLED[case]
    with pytest.raises(ValueError, match=message):
        latch_bank.words(*waveforms.read(garble(words_file, tmp_path, change), latch_bank.WORDS_SIGNALS, latch_bank.label), VDD)


# COMMAND LINE
def command(root, *arguments, **environment):
    variables = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "gibladder.benches.latch_bank", *map(str, arguments)], cwd=root,
                          env=dict(variables, **environment), capture_output=True, text=True)


def test_words_command_prints_every_figure(root, words_file):
    result = command(root, "words", SIGNOFF_DIR=str(words_file.parent), SIGNOFF_VDD="1.2")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:2] == ["wrong_words = 0", "word_0 = 65535"]
    assert f"precharge_margin_ps = {PRECHARGE_MARGIN:.1f}" in lines and len(lines) == 10


def test_delta_command_reads_every_run(root, tmp_path):
    for index, step in enumerate(np.arange(0, 80, 4.5)):
        write(tmp_path / f"latch_delta_{index}.txt", *delta_run({test: step for test in TESTS}, THRESHOLDS),
              latch_bank.DELTA_SIGNALS)
    result = command(root, "delta", "--vdd", "1.2", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-3:-1] == ["delta_ps = 54.0", "delta_ratio = 0.2160"]
    assert result.stdout.splitlines()[-1].startswith("settle_margin_ps = ")


def test_words_command_takes_the_deck_codes(root, tmp_path):
    path = write(tmp_path / latch_bank.WORDS_FILE, *bank(codes=(1, 31, 0)), latch_bank.WORDS_SIGNALS)
    result = command(root, "words", path, "--vdd", "1.2", "--codes", "1,31,0")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:4] == ["wrong_words = 0", "word_0 = 65534", "word_1 = 32767", "word_2 = 65535"]


def test_words_command_with_the_default_codes_refuses_a_shorter_run(root, tmp_path):
    path = write(tmp_path / latch_bank.WORDS_FILE, *bank(codes=(1, 31, 0)), latch_bank.WORDS_SIGNALS)
    result = command(root, "words", path, "--vdd", "1.2")
    assert result.returncode == 1 and "CLK_SMPL rises 3 times, but the bench converts 6 codes" in result.stderr


@pytest.mark.parametrize("arguments, environment, message", [
    (("words", "nothing.txt", "--vdd", "1.2"), {}, "cannot read the waveform file"),
    (("words", "x.txt", "--vdd", "1.2", "--codes", "1,32"), {}, "'32' in --codes is not a code from 0 to 31"),
    (("words", "x.txt", "--vdd", "1.2", "--codes", "1,,0"), {}, "'' in --codes is not a code from 0 to 31"),
    (("words", "x.txt", "--vdd", "1.2", "--codes", "-1"), {}, "--codes"),
    (("delta", "--vdd", "1.2"), {"SIGNOFF_DIR": "tests"}, "no delta run files"),
    (("delta",), {"SIGNOFF_DIR": "tests"}, "SIGNOFF_VDD"),
    (("words", "--vdd", "1.2"), {}, "SIGNOFF_DIR"),
    (("words", "x.txt", "--vdd", "high"), {}, "'high' is not a number"),
    (("power",), {}, "invalid choice"),
])
def test_command_fails_without_its_inputs(root, arguments, environment, message):
    result = command(root, *arguments, **environment)
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr


def test_command_fails_on_a_wrong_file(root, tmp_path, words_file):
    path = garble(words_file, tmp_path, GARBLED["time_repeats"][0])
    result = command(root, "words", path, "--vdd", "1.2")
    assert result.returncode == 1 and "time does not increase" in result.stderr


# HAND ESTIMATE
LATCH_CELLS = ("dynamic_nand", "pulse_inverter", "keeper_nand", "latch_nand")

# delta_ps of benches/latch_bank_delta.sp at tt on the schematic, from
# signoff sim signoff/pulse_adc.toml latch_delta --corner tt --schematic at commit b63f02c; its ramps are
# 0.15 T_tap from 0 to 100%, 41.7 ps at tt.
DELTA_TT_PS = 47.6
EDGE_TT_PS = 0.15 * 277.7


def capacitance_deck(latch):
    """The latch's own cells at the top level, node x held at VDD by a source with a 1 V AC part, IN and REF low
    and PRE_B high: the state in which x waits for an overlap."""
    cells = [f"{name} {' '.join(net.lower() for net in nets)} vdd 0 {cell}" for name, cell, nets in latch.netlist()]
    if not any(cell == "dynamic_nand" and "X" in nets for _, cell, nets in latch.netlist()):
        raise ValueError(f"{latch.name} has no dynamic_nand driving net X")
    return "\n".join(["* nand_latch node x capacitance for the hand estimate of the minimum overlap",
                      "VDD vdd 0 {vdd}", "VIN in 0 0", "VREF ref 0 0", "VPRE pre_b 0 {vdd}",
                      "VX x 0 dc {vdd} ac 1", *cells, ".control", "ac lin 1 1g 1g",
                      "let c_x = abs(imag(i(VX))) / (2 * pi * 1e9)", "print c_x", ".endc", ".end", ""])


def test_capacitance_deck_needs_node_x():
    with pytest.raises(ValueError, match="net X"):
        capacitance_deck(lookup("dff"))


def hand_figures(root, folder):
    cells = [lookup(name).spice() for name in LATCH_CELLS]
    capacitance = sim.run(capacitance_deck(lookup("nand_latch")), cells, folder / "capacitance", corner="tt")
    current = sim.run((root / "tests/cases/latch_stack_current.sp").read_text(), cells, folder / "current",
                      corner="tt")
    (c_x,) = sim.need(capacitance, "c_x")
    (i_stack,) = sim.need(current, "i_stack")
    return c_x, i_stack


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed in signoff/pending as miss:latch_delta_hand")
def test_delta_against_hand_estimate(root, tmp_path):
    c_x, i_stack = hand_figures(root, tmp_path)
    estimate = latch_bank.delta_hand(c_x, sim.corners()["tt"]["vdd"], i_stack) * 1e12
    assert 1 / 1.6 < estimate / DELTA_TT_PS < 1.6, (f"hand estimate {estimate:.1f} ps (C_X {c_x * 1e15:.2f} fF, "
                                                    f"I_stack {i_stack * 1e6:.1f} uA), bench {DELTA_TT_PS} ps")


def test_delta_against_hand_estimate_with_edges(root, tmp_path):
    """The bench's overlap is taken between 50% points, and both gates are fully on for one edge time less."""
    c_x, i_stack = hand_figures(root, tmp_path)
    estimate = latch_bank.delta_hand(c_x, sim.corners()["tt"]["vdd"], i_stack, EDGE_TT_PS * 1e-12) * 1e12
    assert 0.75 < estimate / DELTA_TT_PS < 1.33, (f"hand estimate {estimate:.1f} ps (C_X {c_x * 1e15:.2f} fF, "
                                                  f"I_stack {i_stack * 1e6:.1f} uA, edge {EDGE_TT_PS:.1f} ps), "
                                                  f"bench {DELTA_TT_PS} ps")


def test_hand_formula_on_round_numbers():
    assert latch_bank.delta_hand(4e-15, 1.2, 60e-6) == pytest.approx(40e-12)
    assert latch_bank.delta_hand(4e-15, 1.2, 60e-6, 30e-12) == pytest.approx(70e-12)


@pytest.mark.parametrize("edge", [-1e-12, math.inf, "30p"])
def test_hand_formula_refuses_other_edges(edge):
    with pytest.raises(ValueError, match="edge"):
        latch_bank.delta_hand(1e-15, 1.2, 1e-5, edge)


@pytest.mark.parametrize("arguments", [(0, 1.2, 1e-5), (1e-15, -1.2, 1e-5), (1e-15, 1.2, math.nan)])
def test_hand_formula_refuses_other_values(arguments):
    with pytest.raises(ValueError, match="positive"):
        latch_bank.delta_hand(*arguments)
