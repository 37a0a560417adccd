import subprocess
import sys

import numpy as np
import pytest

from gibladder.benches import comparator as reader

VDD = 1.2
EDGE = 0.04                     # ns, every edge is linear over this and centred on its 50% point
PERIOD = 12.5
START = 0.5
WINDOW = 2.0
GRID = 0.05                     # ns between samples, besides the corners of every waveform
LEADS = (5, 0.3, 2, 0.3, 5, 1, 0.5, 3)
LEVELS = {"hi": 0.90, "lo": 0.75}
SLOPES = {"hi": 0.08, "lo": 0.07}                       # V/ns
DELAYS = {"hi": (0.150, 0.162, 0.155, 0.170, 0.151, 0.158, 0.165, 0.153),      # mean 158 ps, spread 20 ps
          "lo": (0.180, 0.185, 0.190, 0.182, 0.195, 0.181, 0.188, 0.187)}      # mean 186 ps, spread 15 ps
SATURATED = {"hi": 0.120, "lo": 0.140}
FAR = {"hi": 0.2, "lo": 0.3}                            # V above the level in conversion 10, hi held at its top
FAR_DELAYS = {"hi": 0.090, "lo": 0.105}
CONVERSIONS = 10
RESTORES = {"hi": (0.25, 0.30), "lo": (0.27, 0.26)}     # ns after the reset fall at which OUT and x reach 90%
CURRENTS = {"hi": (20e-6, 10e-6), "lo": (18e-6, 5e-6)}  # base and bump in period 5, A
BUMP = 2.1                      # ns, the area of a bump over its height


# SYNTHETIC FILES
def edge(centre, before, after):
    return [(centre - EDGE / 2, before), (centre + EDGE / 2, after)]


def restore(moment):
    """A rise from 0 to VDD that reaches 90% at the moment."""
    return edge(moment - 0.4 * EDGE, 0, VDD)


def write(path, time_ns, columns):
    names = ["time", *columns]
    table = np.column_stack([time_ns * 1e-9, *columns.values()])
    lines = [" ".join(f"{name:<14}" for name in names)] + [" ".join(f"{value: .12e}" for value in row)
                                                           for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def sample(waves, end):
    """Time in ns, on a grid that holds every corner, and each signal as the sum of its piecewise-linear parts."""
    moments = [moment for parts in waves.values() for part in parts for moment, _ in part]
    time = np.unique(np.round(np.concatenate([moments, np.arange(0, end, GRID), [end]]), 9))
    time = time[(time >= 0) & (time <= end)]
    return time, {name: sum(np.interp(time, *zip(*part)) for part in parts) for name, parts in waves.items()}


def reset_wave(falls, rises, glitch=None):
    wave = [(0, VDD)]
    for fall, rise in zip(falls, rises):
        wave += edge(fall, VDD, 0) + edge(rise, 0, VDD)
    if glitch is not None:
        wave += edge(glitch, VDD, 0) + edge(glitch + 0.5, 0, VDD)
    return sorted(wave)


def ramp_wave(falls, rises, level, slope, leads, above=None, flat=(), far=None):
    """The ramp drops to its start level in the first 0.3 ns of each reset and rises at slope from its end;
    above, if given, is where it waits in the reset after the leads, far where it waits from the next reset on,
    and a flat conversion stops 50 mV short of the level."""
    top = level + 0.2
    wave = [(0, top)]
    for index, (fall, rise) in enumerate(zip(falls, rises)):
        if index > len(leads):
            wave += [(fall, wave[-1][1]), (fall + 0.3, level + far)]
            continue
        base = level - slope * leads[index] if index < len(leads) else level + above
        wave += [(fall, wave[-1][1]), (fall + 0.3, base), (rise, base)]
        end = level - 0.05 if index in flat else top
        wave.append((rise + (end - base) / slope, end))
    return wave


def comparator(falls, rises, side, leads=LEADS, delays=None, saturated=None, restores=None, silent=(), flat=(),
               initial=1.0, above=0.03, currents=None, far=None, far_delay=None):
    """Waveforms of one comparator, with conversions numbered from 1 as in the reader."""
    delays = DELAYS[side] if delays is None else delays
    saturated = SATURATED[side] if saturated is None else saturated
    far = FAR[side] if far is None else far
    far_delay = FAR_DELAYS[side] if far_delay is None else far_delay
    restores = restores or {}
    level, slope = LEVELS[side], SLOPES[side]
    crosses = [rise + lead for rise, lead in zip(rises, leads)]
    edges = [cross + delay for cross, delay in zip(crosses, delays)] + [rises[8] + saturated, rises[9] + far_delay]

    out, node = [(0, initial * VDD)], [(0, VDD)]
    held = initial
    for conversion, moment in enumerate(edges, 1):
        if conversion in silent:
            continue
        out += edge(moment, held * VDD, 0)
        node += edge(moment - 0.1, VDD, 0)
        held = 0
        if conversion < len(falls):
            out_time, x_time = restores.get(conversion + 1, RESTORES[side])
            out += restore(falls[conversion] + out_time)
            node += restore(falls[conversion] + x_time)
            held = 1

    base, bump = CURRENTS[side] if currents is None else currents
    current = [(0, base), (falls[-1] + 1, base)]
    spike = []
    for period, height in ((5, bump), (4, 3 * bump)):
        begin = START + (period - 1) * PERIOD + 3
        spike += [(begin, 0), (begin + 0.1, height), (begin + 2.1, height), (begin + 2.2, 0)]
    ramp = ramp_wave(falls, rises, level, slope, leads, above, [conversion - 1 for conversion in flat], far)
    return {f"ramp_{side}": [ramp],
            f"out_{side}": [out], f"x_{side}": [node], f"level_{side}": [[(0, level), (1, level)]],
            f"i_{side}": [current, sorted(spike)]}


def delay_file(path, widths=None, glitch=None, end=None, **changes):
    """The delay bench; changes go to one comparator each, keyed by name with a side, like delays_hi."""
    widths = widths or {}
    falls = [START + index * PERIOD for index in range(CONVERSIONS)]
    rises = [fall + widths.get(index + 1, WINDOW) for index, fall in enumerate(falls)]
    waves = {"supply": [[(0, VDD), (1, VDD)]], "reset_b": [reset_wave(falls, rises, glitch)]}
    for side in reader.SIDES:
        options = {name[:-3]: value for name, value in changes.items() if name.endswith(f"_{side}")}
        waves.update(comparator(falls, rises, side, **options))
    time, signals = sample(waves, START + CONVERSIONS * PERIOD if end is None else end)
    return write(path, time, {name: signals[name] for name in reader.DELAY_SIGNALS})


def delay(tmp_path, **changes):
    return reader.delay(delay_file(tmp_path / reader.DELAY_FILE, **changes))


# DELAY FIGURES
def test_delay_figures_by_hand(tmp_path):
    leads_lo = (4, 0.4, 2.5, 0.6, 4.5, 1.5, 0.8, 3.5)
    figures = delay(tmp_path, leads_lo=leads_lo)
    expected = {
        "delay_hi_ps": 158, "delay_lo_ps": 186, "delay_min_ps": 150, "delay_max_ps": 195,
        "spread_hi_ps": 20, "spread_lo_ps": 15, "delay_spread_ps": 20, "delay_spread_mv": 1.6,
        "slope_mv_per_ns": 80, "saturated_delay_hi_ps": 120, "saturated_delay_lo_ps": 140,
        "saturated_delay_ps": 120, "saturated_far_delay_lo_ps": 105, "restore_ps": 300, "window_ps": 2000,
        "reset_margin_ps": 1700, "power_hi_uw": (20 + 10 * BUMP / PERIOD) * VDD,
        "power_lo_uw": (18 + 5 * BUMP / PERIOD) * VDD, "power_uw": (20 + 10 * BUMP / PERIOD) * VDD,
    }
    for side, leads in (("hi", LEADS), ("lo", leads_lo)):
        for conversion, (lead, lag) in enumerate(zip(leads, DELAYS[side]), 1):
            expected[f"length_{side}_{conversion}_ns"] = lead
            expected[f"delay_{side}_{conversion}_ps"] = lag * 1e3
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("lo, spread_ps, spread_mv", [
    ((0.180, 0.202, 0.190, 0.182, 0.195, 0.181, 0.188, 0.187), 22, 1.6),     # wider in ps, narrower in mV
    ((0.180, 0.210, 0.190, 0.182, 0.195, 0.181, 0.188, 0.187), 30, 2.1),
])
def test_delay_spread_takes_the_wider_comparator(tmp_path, lo, spread_ps, spread_mv):
    figures = delay(tmp_path, delays_lo=lo)
    assert figures["spread_hi_ps"] == pytest.approx(20, abs=1e-3)
    assert figures["delay_spread_ps"] == pytest.approx(spread_ps, abs=1e-3)
    assert figures["delay_spread_mv"] == pytest.approx(spread_mv, abs=1e-4)
    assert figures["delay_max_ps"] == pytest.approx(max(lo) * 1e3, abs=1e-3)


@pytest.mark.parametrize("hi, lo", [(0.120, 0.140), (0.140, 0.120)])
def test_saturated_delay_is_the_earliest_edge(tmp_path, hi, lo):
    figures = delay(tmp_path, saturated_hi=hi, saturated_lo=lo)
    assert figures["saturated_delay_hi_ps"] == pytest.approx(hi * 1e3, abs=1e-3)
    assert figures["saturated_delay_ps"] == pytest.approx(120, abs=1e-3)


@pytest.mark.parametrize("worst", ["hi", "lo"])
def test_restore_is_the_worst_of_both(tmp_path, worst):
    other = "lo" if worst == "hi" else "hi"
    figures = delay(tmp_path, **{f"restores_{worst}": {4: (0.25, 0.9)}, f"restores_{other}": {7: (0.6, 0.26)}})
    assert figures["restore_ps"] == pytest.approx(900, abs=1e-3)
    assert figures["reset_margin_ps"] == pytest.approx(1100, abs=1e-3)


@pytest.mark.parametrize("side", ["hi", "lo"])
def test_restore_leaves_out_the_far_reset(tmp_path, side):
    figures = delay(tmp_path, **{f"restores_{side}": {9: (0.25, 0.8), 10: (0.25, 1.9)}})
    assert figures["restore_ps"] == pytest.approx(800, abs=1e-3)
    assert figures["reset_margin_ps"] == pytest.approx(1200, abs=1e-3)


def test_far_delay_is_read_on_the_lo_side_only(tmp_path):
    figures = delay(tmp_path, far_hi=-0.05, far_delay_hi=0.5, far_delay_lo=0.085)
    assert figures["saturated_far_delay_lo_ps"] == pytest.approx(85, abs=1e-3)
    assert "saturated_far_delay_hi_ps" not in figures


@pytest.mark.parametrize("far", [0.26, 0.24, -0.05])
def test_far_ramp_must_stand_well_above_its_level(tmp_path, far):
    if far > 0.25:
        assert delay(tmp_path, far_lo=far)["saturated_far_delay_lo_ps"] == pytest.approx(105, abs=1e-3)
    else:
        with pytest.raises(ValueError, match=rf"RAMP_LO is at {0.75 + far:.4f} V when RST_B rises at 115.000 ns in "
                                             rf"conversion 10, less than 250 mV above the level of 0.7500 V"):
            delay(tmp_path, far_lo=far)


def test_reset_margin_follows_a_narrow_window(tmp_path):
    figures = delay(tmp_path, widths={6: 1.5}, restores_lo={3: (0.8, 0.26)})
    assert figures["window_ps"] == pytest.approx(1500, abs=1e-3)
    assert figures["restore_ps"] == pytest.approx(800, abs=1e-3)
    assert figures["reset_margin_ps"] == pytest.approx(1200, abs=1e-3)


@pytest.mark.parametrize("hi, lo", [((20e-6, 10e-6), (18e-6, 5e-6)), ((18e-6, 5e-6), (20e-6, 10e-6))])
def test_power_is_the_larger_of_both(tmp_path, hi, lo):
    figures = delay(tmp_path, currents_hi=hi, currents_lo=lo)
    assert figures["power_lo_uw"] == pytest.approx((lo[0] + lo[1] * BUMP / PERIOD) * VDD * 1e6, abs=1e-3)
    assert figures["power_uw"] == pytest.approx((20 + 10 * BUMP / PERIOD) * VDD, abs=1e-3)


# DELAY FAILURES
@pytest.mark.parametrize("changes, message", [
    ({"silent_hi": {3}}, "OUT_HI never falls after RST_B rises at 27.500 ns and before it falls again"),
    ({"silent_lo": {9}}, "OUT_LO never falls after RST_B rises at 102.500 ns and before it falls again"),
    ({"silent_lo": {10}}, "OUT_LO never falls after RST_B rises at 115.000 ns .conversion 10"),
    ({"flat_lo": {6}}, "RAMP_LO never crosses 0.7500 V"),
    ({"delays_hi": (0.150, 0.162, 0.155, -0.025, 0.151, 0.158, 0.165, 0.153)},
     "OUT_HI falls 25.000 ps before RAMP_HI crosses the level in conversion 4"),
    ({"restores_lo": {4: (0.25, 2.1)}}, "X_LO does not reach 90% of the supply during the reset of conversion 4"),
    ({"restores_hi": {5: (2.2, 0.3)}}, "OUT_HI does not reach 90% .* conversion 5"),
    ({"initial_lo": 0.8}, "OUT_LO is not restored when RST_B rises at 2.500 ns .* at 0.9600 V"),
    ({"restores_lo": {10: (2.05, 0.3)}}, r"OUT_LO is not restored when RST_B rises at 115.000 ns \(conversion 10\)"),
    ({"above_hi": -0.03}, r"RAMP_HI is at 0.8700 V .* in the saturated conversion \(9\), not above"),
    ({"glitch": 8.0}, "RST_B falls 11 times .*, not 10"),
    ({"end": 112.5}, "RST_B falls 9 times .*, not 10"),
    ({"end": 114.0}, "does not rise once after each of its 10 falls"),
    ({"leads_hi": (5, -0.2, 2, 0.3, 5, 1, 0.5, 3)},
     "RAMP_HI is already at 0.9160 V, above the level of 0.9000 V, when RST_B rises at 15.000 ns"),
])
def test_delay_fails_clearly(tmp_path, changes, message):
    with pytest.raises(ValueError, match=message):
        delay(tmp_path, **changes)


def test_delay_refuses_a_falling_supply_current(tmp_path):
    with pytest.raises(ValueError, match="I_LO averages -20.000 uA over period 5"):
        delay(tmp_path, currents_lo=(-20e-6, 0))


# GARBLED FILES
def garbled(path, change):
    lines = path.read_text().splitlines()
    if change == "word":
        fields = lines[40].split()
        fields[4] = "1.2e+00V"
        lines[40] = " ".join(fields)
    elif change == "column":
        lines[0] = lines[0].replace("x_lo", "xlo")
    elif change == "rows":
        lines = lines[:1]
    elif change == "short":
        lines = lines[:-1] + [" ".join(lines[-1].split()[:-1])]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    ("word", "'1.2e\\+00V', which is not a finite number"),
    ("column", "no column for X_LO"),
    ("rows", "0 rows of samples"),
    ("short", "has 12 fields, not 13"),
])
def test_delay_refuses_a_garbled_file(tmp_path, change, message):
    path = garbled(delay_file(tmp_path / reader.DELAY_FILE), change)
    with pytest.raises(ValueError, match=message):
        reader.delay(path)
    assert reader.main(["delay", str(path)]) == 1


def test_delay_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read the waveform file"):
        reader.delay(tmp_path / "comparator_delay.txt")


# KICKBACK BENCH
KICK_FALLS = (0.5, 13.0)
KICK_RISES = (2.5, 15.0)
KICK_END = 25.5
SLOPE_B = 0.075
DELAY_A, DELAY_B = 0.150, 0.190


def kickback_file(path, lead_b=2.0, delay_b=DELAY_B, kicks=(0.003, -0.007), silent_a=False, glitch=None,
                  end=KICK_END):
    """Both ramps cross 0.90 V lead ns after each reset rise. After the second reset rise ramp_b carries kicks at
    0.1 and 0.3 ns past its undisturbed crossing, and vref_b dips by 8 mV there and by 20 mV at the OUT_B fall."""
    level = LEVELS["hi"]
    rises_b = [rise + lead_b for rise in KICK_RISES]
    cross = rises_b[-1]

    def output(crosses, delay, silent):
        wave = [(0, VDD)] + edge(crosses[0] + delay, VDD, 0) + restore(KICK_FALLS[1] + 0.25)
        return wave if silent else wave + edge(crosses[1] + delay, VDD, 0)

    waves = {
        "supply": [[(0, VDD), (1, VDD)]],
        "reset_b": [reset_wave(KICK_FALLS, KICK_RISES, glitch)],
        "ramp_a": [ramp_wave(KICK_FALLS, KICK_RISES, level, SLOPES["hi"], (2, 2))],
        "out_a": [output([rise + 2 for rise in KICK_RISES], DELAY_A, silent_a)],
        "level_a": [[(0, level), (1, level)]],
        "ramp_b": [ramp_wave(KICK_FALLS, KICK_RISES, level, SLOPE_B, (lead_b, lead_b)),
                   [(cross - 0.1, 0), (cross + 0.1, kicks[0]), (cross + 0.3, kicks[1]), (cross + 0.6, 0)]],
        "vref_b": [[(0, level), (1, level)], [(4.5, 0), (5.0, -0.05), (5.5, 0)],
                   [(13.2, 0), (13.4, -0.012), (13.8, 0)],
                   sorted([(cross - 0.2, 0), (cross, -0.008), (cross + delay_b, -0.020), (cross + 0.6, 0)])],
        "out_b": [output(rises_b, delay_b, False)],
        "level_b": [[(0, level), (1, level)]],
    }
    time, signals = sample(waves, end)
    return write(path, time, {name: signals[name] for name in reader.KICKBACK_SIGNALS})


def kickback(tmp_path, **changes):
    return reader.kickback(kickback_file(tmp_path / reader.KICKBACK_FILE, **changes))


def test_kickback_figures_by_hand(tmp_path):
    figures = kickback(tmp_path)
    expected = {"vref_kick_mv": 20, "vref_kick_at_crossing_mv": 8, "ramp_kick_mv": 7, "kick_shift_ps": 40,
                "kick_shift_mv": 40 * 75 / 1000, "delay_a_ps": 150, "delay_b_ps": 190}
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("kicks", [(0.003, -0.007), (-0.007, 0.003), (0.007, -0.003)])
def test_ramp_kick_is_the_largest_either_way(tmp_path, kicks):
    assert kickback(tmp_path, kicks=kicks)["ramp_kick_mv"] == pytest.approx(7, abs=1e-3)


def test_kickback_takes_an_output_slightly_ahead_of_the_crossing(tmp_path):
    figures = kickback(tmp_path, delay_b=-0.1)
    assert figures["delay_b_ps"] == pytest.approx(-100, abs=1e-3)
    assert figures["kick_shift_ps"] == pytest.approx(-250, abs=1e-3)


@pytest.mark.parametrize("changes, message", [
    ({"lead_b": 0.7, "kicks": (0, 0)}, "leaves 0.200 ns to fit its slope, less than 0.3 ns"),
    ({"delay_b": -0.35}, "OUT_B falls 350.000 ps before the undisturbed crossing"),
    ({"silent_a": True}, "OUT_A never falls after RST_B rises at 15.000 ns"),
    ({"glitch": 8.0}, "RST_B falls 3 times .*, not 2"),
    ({"end": 12.0}, "RST_B falls 1 times .*, not 2"),
])
def test_kickback_fails_clearly(tmp_path, changes, message):
    with pytest.raises(ValueError, match=message):
        kickback(tmp_path, **changes)


def test_kickback_refuses_a_missing_column(tmp_path):
    path = kickback_file(tmp_path / reader.KICKBACK_FILE)
    path.write_text(path.read_text().replace("vref_b", "vref", 1))
    with pytest.raises(ValueError, match="no column for VREF_B"):
        reader.kickback(path)


# COMMAND LINE
def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    delay_file(tmp_path / reader.DELAY_FILE)
    kickback_file(tmp_path / reader.KICKBACK_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reader.main(["delay"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 51 and lines[0] == "delay_hi_ps = 158.000" and "power_uw = 26.016" in lines
    assert "saturated_far_delay_lo_ps = 105.000" in lines and lines[-1] == "delay_lo_8_ps = 187.000"
    assert reader.main(["kickback"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "delay_b_ps = 190.000"


@pytest.mark.parametrize("arguments, message", [
    (["delay"], "SIGNOFF_DIR is not set"),
    (["kickback", "nothing.txt"], "cannot read the waveform file nothing.txt"),
    (["power"], "invalid choice"),
])
def test_command_fails_without_its_inputs(root, arguments, message):
    result = subprocess.run([sys.executable, "-m", "gibladder.benches.comparator", *arguments], capture_output=True,
                            text=True, cwd=root, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr
