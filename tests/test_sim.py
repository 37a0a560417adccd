import subprocess
import sys

import pytest

from gibladder import sim


def test_figures_read_name_value_lines():
    output = "Circuit: * bench\ntap_delay_ps        =  2.480100e+02\nron_max_ohm = 5518.4\n"
    assert sim.figures(output) == {"tap_delay_ps": 248.01, "ron_max_ohm": 5518.4}


@pytest.mark.parametrize("line", ["tap_delay_ps = failed", "ron_max_ohm = nan", "c_node = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError, match=line.split()[0]):
        sim.figures(line)


def test_missing_figure_is_named():
    with pytest.raises(ValueError, match="c_node"):
        sim.need({"in_full": 1.0}, "in_full", "c_node")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner 'sf'"):
        sim.header("sf")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="does not exist"):
        sim.run("* title\n.end\n", [], tmp_path / "run")


def test_failing_deck_fails(tmp_path):
    deck = "* deck with an unknown subcircuit\nX1 a b nosuchcell\n.tran 1p 10p\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        sim.run(deck, [], tmp_path / "run")


def test_failed_measurement_is_missing(tmp_path):
    deck = ("* measurement that never triggers\nV1 a 0 0\nR1 a 0 1k\n.tran 1p 10p\n"
            ".meas tran t_cross when v(a)=0.5 rise=1\n.end\n")
    found = sim.run(deck, [], tmp_path / "run")
    with pytest.raises(ValueError, match="t_cross"):
        sim.need(found, "t_cross")


def test_corners_come_from_the_specification():
    found = sim.corners()
    assert (found["ss"]["process"], found["ss"]["vdd"], found["ss"]["temp"]) == ("ss", 1.08, 125)


@pytest.mark.parametrize("text", ["", "[[corner]]\nname = \"tt\"\n", "[[corner]\nname = \"tt\""])
def test_garbled_limits_fail(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ValueError, match="cannot read the corners"):
        sim.header("tt", limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read the corners"):
        sim.header("tt", tmp_path / "nothing.toml")


def test_seed_switches_to_the_mismatch_sections():
    plain, sampled = sim.header("ss"), sim.header("ss", seed=7)
    assert "cornerMOSlv.lib' mos_ss\n" in plain and "seed" not in plain
    assert "cornerRES.lib' res_wcs\n" in plain and "cornerCAP.lib' cap_wcs\n" in plain
    assert "cornerMOSlv.lib' mos_ss_mismatch\n" in sampled
    assert "cornerRES.lib' res_wcs_mismatch\n" in sampled and "cornerCAP.lib' cap_wcs_mismatch\n" in sampled
    assert sampled.endswith(".option seed=7\n")


@pytest.mark.parametrize("seed", [0, -1, 1.5, "7", True])
def test_garbled_seed_fails(seed):
    with pytest.raises(ValueError, match="seed"):
        sim.header("tt", seed=seed)


# RESISTOR AND CAPACITOR CORNERS
@pytest.mark.parametrize("corner, res, cap", [("tt", "typ", "typ"), ("ss", "wcs", "wcs"), ("ff", "bcs", "bcs")])
def test_passive_sections_follow_the_corner(corner, res, cap):
    text = sim.header(corner)
    assert f"cornerRES.lib' res_{res}\n" in text
    assert f"cornerCAP.lib' cap_{cap}\n" in text


def one_corner(folder, extra):
    limits = folder / "limits.toml"
    limits.write_text(f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n{extra}\n')
    return limits


@pytest.mark.parametrize("extra, res, cap", [('res = "wcs"', "wcs", "typ"), ('cap = "bcs"', "typ", "bcs")])
def test_absent_passive_key_is_typ(tmp_path, extra, res, cap):
    text = sim.header("tt", one_corner(tmp_path, extra))
    assert f"cornerRES.lib' res_{res}\n" in text
    assert f"cornerCAP.lib' cap_{cap}\n" in text


@pytest.mark.parametrize("key", ["res", "cap"])
@pytest.mark.parametrize("value", ['"nokit"', '"WCS"', '""', "3", '["wcs"]', '{ corner = "wcs" }'])
def test_unknown_passive_corner_fails(tmp_path, key, value):
    with pytest.raises(ValueError, match=f"corner tt of .* sets {key} = "):
        sim.header("tt", one_corner(tmp_path, f"{key} = {value}"))


@pytest.mark.parametrize("missing", ["cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"])
def test_missing_corner_library_fails(monkeypatch, tmp_path, missing):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in {"cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"} - {missing}:
        (models / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match=f"{missing} does not exist"):
        sim.header("tt")


# WIDEST MISMATCH FIGURE
PATTERN = r"tap_error_\d+_ppm"


def summary(folder, entries, name="summary.txt"):
    path = folder / name
    path.write_text(f"tap_ratio tt mismatch: {', '.join(entries)}\n"
                    "Not a sign-off. Extracted netlists; runs in build/signoff/pulse_adc.sim.tap_ratio/spec\n")
    return path


def test_spreads_read_the_summary_line(tmp_path):
    line = ("pair_offset tt mismatch: offset_mv=-5.2062..3.4168(sigma 4.78), tail_v=0.40316..0.4098(sigma 0.0034), "
            "offset_magnitude_mv=2.6734..5.2062(sigma 1.3)\n")
    assert sim.spreads(line) == {"offset_mv": (-5.2062, 3.4168, 4.78), "tail_v": (0.40316, 0.4098, 0.0034),
                                 "offset_magnitude_mv": (2.6734, 5.2062, 1.3)}


LOW_WIDE = ["tap_error_2_ppm=-1210..988(sigma 412)", "tap_error_11_ppm=-640..702(sigma 297)"]
HIGH_WIDE = ["tap_error_2_ppm=-640..702(sigma 297)", "tap_error_11_ppm=-1210..988(sigma 412)"]


@pytest.mark.parametrize("entries, name", [(LOW_WIDE, "tap_error_2_ppm"), (HIGH_WIDE, "tap_error_11_ppm")])
def test_widest_picks_the_largest_sigma(tmp_path, entries, name):
    path = summary(tmp_path, ["tap_error_worst_ppm=95..1210(sigma 530)", *entries, "tap_worst=0..15(sigma 6.1)"])
    assert sim.widest(path, PATTERN) == (name, 412)


def test_widest_just_above_the_rest(tmp_path):
    path = summary(tmp_path, ["tap_error_0_ppm=-1..1(sigma 412)", "tap_error_1_ppm=-1..1(sigma 412.01)"])
    assert sim.widest(path, PATTERN) == ("tap_error_1_ppm", 412.01)


def test_missing_summary_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read the mismatch summary"):
        sim.widest(tmp_path / "nothing.txt", PATTERN)


@pytest.mark.parametrize("text", ["", "tap_ratio tt: tap_error_0_ppm=-0.41, tap_worst=0\n",
                                  "tap_ratio tt mismatch: tap_error_0_ppm=-1..1(sigma 2)\n" * 2])
def test_summary_without_one_mismatch_line_fails(tmp_path, text):
    path = tmp_path / "summary.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="mismatch summary lines"):
        sim.widest(path, PATTERN)


@pytest.mark.parametrize("entry", ["tap_error_3_ppm=failed", "tap_error_3_ppm=-1..1", "tap_error_3_ppm=-1..1(sigma x)",
                                   "tap_error_3_ppm=nan..1(sigma 2)", "tap_error_3_ppm=-1..1(sigma -2)",
                                   "tap_error_3_ppm=1..-1(sigma 2)", "tap_error_0_ppm=-1..1(sigma 2)"])
def test_garbled_entry_fails(tmp_path, entry):
    path = summary(tmp_path, ["tap_error_0_ppm=-1..1(sigma 2)", entry])
    with pytest.raises(ValueError, match="tap_error_[03]_ppm"):
        sim.widest(path, PATTERN)


@pytest.mark.parametrize("pattern", ["tap_error_ppm", "tap_error_\\d+", "tap_error_(\\d+_ppm"])
def test_pattern_without_a_match_fails(tmp_path, pattern):
    path = summary(tmp_path, LOW_WIDE)
    with pytest.raises(ValueError, match="pattern|matches"):
        sim.widest(path, pattern)


def widest_command(root, *arguments):
    return subprocess.run([sys.executable, "-m", "gibladder", "widest", *map(str, arguments)], cwd=root,
                          capture_output=True, text=True)


@pytest.mark.parametrize("entries, name", [(LOW_WIDE, "tap_error_2_ppm"), (HIGH_WIDE, "tap_error_11_ppm")])
def test_widest_command_prints_one_line(root, tmp_path, entries, name):
    result = widest_command(root, summary(tmp_path, entries), PATTERN)
    assert (result.returncode, result.stdout, result.stderr) == (0, f"{name} sigma 412\n", "")


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("", "mismatch summary lines"),
                                           ("tap_ratio tt mismatch: tap_error_0_ppm=open\n", "tap_error_0_ppm=open"),
                                           ("tap_ratio tt mismatch: tap_worst=0..15(sigma 6)\n", "no figure"),
                                           ("tap_ratio tt mismatch: tap_error_0_ppm=-1..1(sigma 2), "
                                            "tap_error_1_ppm=-1..1(sigma 3) and 4 more\n", "and 4 more")])
def test_widest_command_fails_on_stderr(root, tmp_path, text, message):
    path = tmp_path / "summary.txt"
    if text is not None:
        path.write_text(text)
    result = widest_command(root, path, PATTERN)
    assert result.returncode != 0 and result.stdout == ""
    assert message in result.stderr
