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


def test_seed_switches_to_the_mismatch_section():
    plain, sampled = sim.header("ss"), sim.header("ss", seed=7)
    assert "cornerMOSlv.lib' mos_ss\n" in plain and "seed" not in plain
    assert "cornerMOSlv.lib' mos_ss_mismatch\n" in sampled
    assert sampled.endswith(".option seed=7\n")


@pytest.mark.parametrize("seed", [0, -1, 1.5, "7", True])
def test_garbled_seed_fails(seed):
    with pytest.raises(ValueError, match="seed"):
        sim.header("tt", seed=seed)
