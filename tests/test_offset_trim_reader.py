import subprocess
import sys

import numpy as np
import pytest

from gibladder.benches import offset_trim

VDD = 1.2
SEGMENTS = 74
BOTTOM = 45
STEP = VDD / SEGMENTS
CURRENT = 20.5e-6


# SWEEP FILES
def levels():
    return VDD * (BOTTOM + np.arange(16)) / SEGMENTS


def write_sweep(path, vref=None, words=None, supply=VDD, current=CURRENT):
    """One row per operating point, in the order of words; vref and current are indexed by word."""
    words = list(range(16)) if words is None else words
    vref = levels() if vref is None else np.asarray(vref, dtype=float)
    current = np.broadcast_to(np.asarray(current, dtype=float), (16,))
    supplies = np.broadcast_to(np.asarray(supply, dtype=float), (len(words),))
    lines = [" point          word           supply         vref           current"]
    for point, (word, volts) in enumerate(zip(words, supplies)):
        index = int(round(word))
        known = 0 <= index < 16
        row = (point, word, volts, vref[index] if known else 0.0, current[index] if known else 0.0)
        lines.append(" ".join(f"{value: .7e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_path(tmp_path, **changes):
    return write_sweep(tmp_path / offset_trim.SWEEP_FILE, **changes)


def with_steps(steps):
    """Vref from word 0 at the nominal level, rising by the given steps in V."""
    return levels()[0] + np.concatenate([[0], np.cumsum(steps)])


# SWEEP FIGURES
def test_sweep_figures_by_hand(tmp_path):
    figures = offset_trim.sweep(sweep_path(tmp_path))
    expected = {f"ratio_{word}": (BOTTOM + word) / SEGMENTS for word in range(16)}
    expected.update(step_min_mv=STEP * 1e3, step_max_mv=STEP * 1e3, monotonic=1,
                    headroom_mv=VDD * 14 / SEGMENTS * 1e3, power_uw=CURRENT * VDD * 1e6)
    assert list(figures) == list(expected)
    # the file holds eight digits, so a step is good to 0.1 uV
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-7 if name.startswith("ratio_") else 1e-4), name
    assert isinstance(figures["monotonic"], int)


def test_sweep_takes_the_rows_in_any_order(tmp_path):
    words = [8, 3, 15, 0, 1, 2, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14]
    assert offset_trim.sweep(sweep_path(tmp_path, words=words)) == offset_trim.sweep(write_sweep(tmp_path / "plain.txt"))


@pytest.mark.parametrize("small, large", [(0, 14), (14, 0), (0, 7), (7, 14)],
                         ids=["smallest_first_largest_last", "largest_first_smallest_last", "smallest_first",
                              "largest_last"])
def test_sweep_finds_the_smallest_and_largest_step(tmp_path, small, large):
    steps = np.full(15, STEP)
    steps[small], steps[large] = 12e-3, 19e-3
    figures = offset_trim.sweep(sweep_path(tmp_path, vref=with_steps(steps)))
    assert figures["step_min_mv"] == pytest.approx(12, abs=1e-4)
    assert figures["step_max_mv"] == pytest.approx(19, abs=1e-4)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("word", [0, 15, 6])
def test_power_is_the_largest_over_the_words(tmp_path, word):
    current = np.full(16, CURRENT)
    current[word] = 21e-6
    figures = offset_trim.sweep(sweep_path(tmp_path, current=current))
    assert figures["power_uw"] == pytest.approx(21 * VDD, abs=1e-4)


@pytest.mark.parametrize("step, word", [(-2e-3, 6), (0.0, 11), (-1e-3, 0), (-1e-3, 14)])
def test_a_reversed_step_is_a_figure_not_a_failure(tmp_path, step, word):
    steps = np.full(15, STEP)
    steps[word] = step
    figures = offset_trim.sweep(sweep_path(tmp_path, vref=with_steps(steps)))
    assert figures["monotonic"] == 0
    assert figures["step_min_mv"] == pytest.approx(step * 1e3, abs=1e-4)
    assert offset_trim.reversals(with_steps(steps)) == [(word, pytest.approx(step, abs=1e-9))]


def test_reversed_order_is_not_monotonic(tmp_path):
    figures = offset_trim.sweep(sweep_path(tmp_path, vref=levels()[::-1]))
    assert figures["monotonic"] == 0
    assert figures["ratio_0"] == pytest.approx(60 / SEGMENTS, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(-STEP * 1e3, abs=1e-4)


def test_steps_by_word(tmp_path):
    steps = STEP + np.arange(15) * 1e-4
    figures = offset_trim.steps(sweep_path(tmp_path, vref=with_steps(steps)))
    assert list(figures) == [f"step_{word}_mv" for word in range(15)]
    assert list(figures.values()) == pytest.approx(steps * 1e3, abs=1e-4)


# SWEEP FAILURES
@pytest.mark.parametrize("words, message", [
    ([word for word in range(16) if word != 9], "no operating point for word 9$"),
    ([*range(16), 5], "more than one for word 5$"),
    ([0, 1, 2, 3, 3, 5, 6, 7, 8, 9, 10, 11, 12, 12, 14, 15], "no operating point for words 4 and 13; more than "
                                                             "one for words 3 and 12"),
    ([*range(15), -1], "-1 is not a word .*; no operating point for word 15"),
    ([*range(15), 16], "16 is not a word"),
    ([*range(15)], "no operating point for word 15"),
])
def test_sweep_needs_every_word_once(tmp_path, words, message):
    with pytest.raises(ValueError, match=f"must hold one operating point for each OFFSET word .*{message}"):
        offset_trim.sweep(sweep_path(tmp_path, words=words))


def test_sweep_refuses_a_word_between_two(tmp_path):
    with pytest.raises(ValueError, match="operating point 5 of .* applies OFFSET word 4.5000, which is not a whole"):
        offset_trim.sweep(sweep_path(tmp_path, words=[0, 1, 2, 3, 4.5, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]))


@pytest.mark.parametrize("off, fails", [(0.9e-3, False), (1.1e-3, True), (-1.1e-3, True)])
def test_sweep_word_read_back_just_inside_and_past_its_limit(tmp_path, off, fails):
    words = [*range(16)]
    words[4] += off
    path = sweep_path(tmp_path, words=words)
    if fails:
        with pytest.raises(ValueError, match="operating point 5 of .* is not a whole number"):
            offset_trim.sweep(path)
    else:
        assert offset_trim.sweep(path)["monotonic"] == 1


def test_sweep_refuses_a_moving_supply(tmp_path):
    supply = np.full(16, VDD)
    supply[7] = VDD - 2e-3
    with pytest.raises(ValueError, match="supply in .* moves by 2.000 mV"):
        offset_trim.sweep(sweep_path(tmp_path, supply=supply))


@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_sweep_refuses_a_supply_current_that_is_not_drawn(tmp_path, value):
    current = np.full(16, CURRENT)
    current[3] = value
    with pytest.raises(ValueError, match="supply current at word 3 .* must be positive"):
        offset_trim.sweep(sweep_path(tmp_path, current=current))


def garble(path, change):
    lines = path.read_text().splitlines()
    if change == "field":
        fields = lines[5].split()
        fields[3] = "7.9e-01V"
        lines[5] = " ".join(fields)
    elif change == "cut":
        lines = lines[:9] + [" ".join(lines[9].split()[:3])]
    elif change == "rows":
        lines = lines[:1]
    elif change == "column":
        lines[0] = lines[0].replace("vref", "vout")
    elif change == "scale":
        lines[0] = lines[0].replace("point", "index")
    elif change == "nan":
        lines[12] = lines[12].replace(lines[12].split()[3], "nan")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    ("field", "'7.9e-01V', which is not a finite number"),
    ("cut", "line 10 of .* has 3 fields, not 5"),
    ("rows", "0 rows of samples"),
    ("column", "no column for VREF"),
    ("scale", "0 point columns"),
    ("nan", "'nan', which is not a finite number"),
])
def test_sweep_refuses_a_garbled_file(tmp_path, change, message):
    path = garble(sweep_path(tmp_path), change)
    for measure in (offset_trim.sweep, offset_trim.steps):
        with pytest.raises(ValueError, match=message):
            measure(path)


def test_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read the waveform file"):
        offset_trim.sweep(tmp_path / offset_trim.SWEEP_FILE)


# KICK FILES
LEVEL = 0.86
SLOPE = 0.08                    # V/ns
PERIOD = 12.5
START = 0.5
WINDOW = 2.0
EDGE = 0.04
LEADS = (5, 0.3, 2, 0.3, 5)
DELAY = 1.5                     # ns from the crossing to the OUT fall
ERRORS = (0.4e-3, 0.10e-3, -0.15e-3, 0.08e-3, 0.12e-3)     # Vref less its undisturbed level at each crossing, V
GRID = 0.02


def edge(centre, before, after):
    return [(centre - EDGE / 2, before), (centre + EDGE / 2, after)]


def bump(centre, height, width=0.2):
    return [(centre - width, 0), (centre, height), (centre + width, 0)]


def plateau(centre, height):
    """A step of Vref that holds over 0.2 ns either side of the centre, so that the crossing moving with it
    still sees the full height."""
    return [(centre - 0.4, 0), (centre - 0.2, height), (centre + 0.2, height), (centre + 0.4, 0)]


def write_kick(path, leads=LEADS, errors=ERRORS, resets=5, end=None, flat=None, silent=None, peak=-2.5e-3,
               offset=0.0, supply=None, drift=0.0):
    """Five conversions; conversion 1 carries a 5 mV kick, before the judged span, and conversion 3 a peak."""
    falls = [START + index * PERIOD for index in range(resets)]
    rises = [fall + WINDOW for fall in falls]
    crosses = [rise + lead for rise, lead in zip(rises, leads)]
    end = crosses[-1] + 1 if end is None else end
    top = LEVEL + 0.3

    reset, ramp, out = [(0, VDD)], [(0, top)], [(0, VDD)]
    for index, (fall, rise) in enumerate(zip(falls, rises)):
        reset += edge(fall, VDD, 0) + edge(rise, 0, VDD)
        base = LEVEL - SLOPE * (leads[index] if index < len(leads) else 1)
        peak_at = LEVEL - 0.05 if index + 1 == flat else top
        ramp += [(fall, ramp[-1][1]), (fall + 0.3, base), (rise, base), (rise + (peak_at - base) / SLOPE, peak_at)]
        if index < len(crosses) and index + 1 != silent:
            out += edge(crosses[index] + DELAY, VDD, 0)
            if index + 1 < resets:
                out += edge(falls[index + 1] + 0.3, 0, VDD)

    parts = [plateau(cross, error) for cross, error in zip(crosses, errors)]
    parts += [bump(falls[0] + 1, 5e-3), bump(crosses[2] + DELAY, peak)]
    moments = np.concatenate([np.arange(0, end, GRID), [end], *[[moment for moment, _ in part]
                                                               for part in [reset, ramp, out, *parts]]])
    time = np.unique(np.round(moments, 9))
    time = time[time <= end]
    vref = LEVEL + offset + sum(np.interp(time, *zip(*part)) for part in parts)
    columns = {
        "supply": np.full(time.size, VDD) if supply is None else supply(time),
        "reset_b": np.interp(time, *zip(*reset)),
        "ramp": np.interp(time, *zip(*ramp)),
        "level": LEVEL + offset + drift * time / end,
        "vref": vref,
        "out": np.interp(time, *zip(*out)),
    }
    lines = [" ".join(f"{name:<14}" for name in ["time", *columns])]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in np.column_stack([time * 1e-9, *columns.values()])]
    path.write_text("\n".join(lines) + "\n")
    return path


def kick(tmp_path, **changes):
    return offset_trim.kick(write_kick(tmp_path / offset_trim.KICK_FILE, **changes))


# KICK FIGURES
def test_kick_figures_by_hand(tmp_path):
    figures = kick(tmp_path)
    expected = {"kick_error_mv": 0.15, "kick_peak_mv": 2.5, "kick_error_2_mv": 0.10, "kick_error_3_mv": 0.15,
                "kick_error_4_mv": 0.08, "kick_error_5_mv": 0.12}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("errors, largest", [
    ((0, 0.5e-3, 0.1e-3, 0.1e-3, 0.1e-3), 0.5),
    ((0, 0.1e-3, 0.1e-3, 0.1e-3, -0.5e-3), 0.5),
    ((0, -0.3e-3, 0.1e-3, 0.2e-3, 0.29e-3), 0.3),
    ((0, 0.1e-3, 0.2e-3, 0.29e-3, 0.3e-3), 0.3),
], ids=["largest_first", "largest_last_negative", "largest_first_negative", "rising"])
def test_kick_error_is_the_largest_of_the_judged_crossings(tmp_path, errors, largest):
    assert kick(tmp_path, errors=errors)["kick_error_mv"] == pytest.approx(largest, abs=1e-6)


def test_kick_is_read_against_the_undisturbed_level(tmp_path):
    assert kick(tmp_path, offset=3e-3) == pytest.approx(kick(tmp_path))


@pytest.mark.parametrize("peak", [4e-3, -0.05e-3])
def test_kick_peak_leaves_out_the_start_up(tmp_path, peak):
    figures = kick(tmp_path, peak=peak)
    assert figures["kick_peak_mv"] == pytest.approx(max(abs(peak), 0.15e-3) * 1e3, abs=1e-6)


@pytest.mark.parametrize("drift, fails", [(9.5e-6, False), (10.5e-6, True)])
def test_kick_level_drift_just_inside_and_past_its_limit(tmp_path, drift, fails):
    if fails:
        with pytest.raises(ValueError, match="the undisturbed Vref in .* moves by 0.0105 mV"):
            kick(tmp_path, drift=drift)
    else:
        assert kick(tmp_path, drift=drift)["kick_error_mv"] == pytest.approx(0.15, abs=0.01)


# KICK FAILURES
@pytest.mark.parametrize("changes, message", [
    ({"resets": 6, "leads": (*LEADS, 1)}, "RST_B falls 6 times .*, not 5"),
    ({"resets": 4, "end": 52.0}, "RST_B falls 4 times .*, not 5"),
    ({"flat": 3}, "RAMP never crosses VREF after RST_B rises at 27.500 ns and before RST_B falls again at "
                  "38.000 ns \\(conversion 3\\)"),
    ({"end": 54.0}, "RAMP never crosses VREF after RST_B rises at 52.500 ns \\(conversion 5\\)"),
    ({"leads": (5, 0.3, -0.1, 0.3, 5)}, "RAMP is already 8.150 mV above VREF when RST_B rises at 27.500 ns "
                                        "\\(conversion 3\\)"),
    ({"silent": 2}, "OUT never falls after RST_B rises at 15.000 ns and before it falls again at 25.500 ns "
                    "\\(conversion 2\\)"),
    ({"supply": lambda time: VDD + 1e-3 * (time > 30)}, "supply in .* moves by 1.000 mV"),
    ({"drift": 20e-6}, "the undisturbed Vref in .* moves by 0.0200 mV over the run, more than 0.01 mV"),
])
def test_kick_fails_clearly(tmp_path, changes, message):
    with pytest.raises(ValueError, match=message):
        kick(tmp_path, **changes)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("level", "stray", 1), "no column for the undisturbed Vref"),
    (lambda text: "\n".join(text.splitlines()[:-1] + [text.splitlines()[-1][:40]]), "has 3 fields, not 7"),
    (lambda text: text.replace("1.200000000e+00", "1.2V", 1), "'1.2V', which is not a finite number"),
])
def test_kick_refuses_a_garbled_file(tmp_path, change, message):
    path = write_kick(tmp_path / offset_trim.KICK_FILE)
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError, match=message):
        offset_trim.kick(path)


def test_kick_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read the waveform file"):
        offset_trim.kick(tmp_path / offset_trim.KICK_FILE)


# COMMAND LINE
def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    sweep_path(tmp_path)
    write_kick(tmp_path / offset_trim.KICK_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert offset_trim.main(["sweep"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 21 and lines[0] == "ratio_0 = 0.608108" and "monotonic = 1" in lines
    assert "power_uw = 24.6000" in lines

    assert offset_trim.main(["steps"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 15 and lines[-1] == "step_14_mv = 16.2162"

    assert offset_trim.main(["kick"]) == 0
    assert capsys.readouterr().out.splitlines()[:2] == ["kick_error_mv = 0.1500", "kick_peak_mv = 2.5000"]


def test_command_names_the_words_of_a_reversal(tmp_path, capsys):
    steps = np.full(15, STEP)
    steps[6], steps[11] = -2e-3, 0.0
    path = sweep_path(tmp_path, vref=with_steps(steps))
    assert offset_trim.main(["sweep", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("Vref does not rise from word 6 to 7 (-2.000 mV) and from word 11 to 12 (+0.000 mV), so the "
                        "sweep is not monotonic")
    assert "monotonic = 0" in lines and "step_min_mv = -2.0000" in lines


@pytest.mark.parametrize("arguments, message", [
    (["sweep"], "SIGNOFF_DIR is not set"),
    (["kick"], "SIGNOFF_DIR is not set"),
    (["steps", "nothing.txt"], "cannot read the waveform file nothing.txt"),
    (["offset"], "invalid choice"),
    ([], "the following arguments are required"),
])
def test_command_fails_without_its_inputs(root, arguments, message):
    result = subprocess.run([sys.executable, "-m", "gibladder.benches.offset_trim", *arguments], capture_output=True, text=True,
                            cwd=root, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr


def test_command_fails_on_a_missing_word(tmp_path, capsys):
    path = sweep_path(tmp_path, words=[word for word in range(16) if word != 2])
    assert offset_trim.main(["sweep", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no operating point for word 2" in captured.err
