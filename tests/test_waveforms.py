import numpy as np
import pytest

from gibladder.benches import waveforms

VDD = 1.2


def label(signal):
    return signal.upper()


def write(path, header, rows):
    path.write_text("\n".join([header, *(" ".join(f"{value:.9e}" for value in row) for row in rows)]) + "\n")
    return path


# READING
def test_read_keys_columns_by_name(tmp_path):
    path = write(tmp_path / "wave.txt", "time v(a) v(b)", [(0, 1, 2), (1e-9, 3, 4)])
    time, signals = waveforms.read(path, ("b", "a"), label)
    assert time.tolist() == [0, 1e-9]
    assert signals["a"].tolist() == [1, 3] and signals["b"].tolist() == [2, 4]


@pytest.mark.parametrize("header, rows, message", [
    ("time v(a)", [(0, 1), (1e-9, 2)], "no column for B"),
    ("time v(a) v(a) v(b)", [(0, 1, 1, 2), (1e-9, 2, 2, 3)], "has A twice"),
    ("time v(a) v(b)", [(1e-9, 1, 2), (0, 2, 3)], "time does not increase"),
    ("time v(a) v(b)", [(0, 1, 2)], "fewer than two"),
])
def test_read_refuses_a_garbled_file(tmp_path, header, rows, message):
    with pytest.raises(ValueError, match=message):
        waveforms.read(write(tmp_path / "wave.txt", header, rows), ("a", "b"), label)


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        waveforms.read(tmp_path / "nothing.txt", ("a",), label)


# SOURCES
def test_constant_just_inside_and_just_past_its_spread():
    assert waveforms.constant(np.array([0.9, 0.9 + 0.99 * waveforms.CONSTANT]), "level", "f") == pytest.approx(0.9)
    with pytest.raises(ValueError, match="level in f moves by"):
        waveforms.constant(np.array([0.9, 0.9 + 1.01 * waveforms.CONSTANT]), "level", "f")


@pytest.mark.parametrize("supply", [0.0, -1.2])
def test_measured_supply_must_be_positive(supply):
    with pytest.raises(ValueError, match="positive number of volts"):
        waveforms.measured_supply({"supply": np.full(4, supply)}, "f")


def test_supply_from_the_argument_before_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert waveforms.supply("1.32") == 1.32
    assert waveforms.supply(None) == 1.08
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(ValueError, match="SIGNOFF_VDD is not set"):
        waveforms.supply(None)
    with pytest.raises(ValueError, match="not a number"):
        waveforms.supply("1.2 V")


# EDGES
def test_crossings_in_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveforms.crossings(time, values, 0.25, rising=True).tolist() == [0.25]
    assert waveforms.crossings(time, values, 0.25, rising=False).tolist() == [2.75]


def test_first_after_takes_the_earliest_inside_the_window():
    times = np.array([1.0, 2.0, 3.0])
    assert waveforms.first_after(times, 1.0) == 2.0
    assert waveforms.first_after(times, 0.0, 1.0) is None


def test_output_fall_needs_a_restored_output():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    falling = np.array([VDD, VDD, VDD, 0.0])
    assert waveforms.output_fall(time, falling, VDD, 1.0, np.inf, "OUT", 1) == pytest.approx(2.5)
    low = np.array([0.85 * VDD, 0.85 * VDD, VDD, 0.0])
    with pytest.raises(ValueError, match="OUT is not restored"):
        waveforms.output_fall(time, low, VDD, 1.0, np.inf, "OUT", 1)
    with pytest.raises(ValueError, match="OUT never falls"):
        waveforms.output_fall(time, falling, VDD, 1.0, 2.4, "OUT", 1)


def test_resets_counts_falls_and_rises():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    reset_b = np.array([VDD, 0.0, VDD, 0.0, VDD])
    falls, rises = waveforms.resets(time, reset_b, VDD, 2, "f")
    assert falls.tolist() == [0.5, 2.5] and rises.tolist() == [1.5, 3.5]
    with pytest.raises(ValueError, match="falls 2 times in f, not 3"):
        waveforms.resets(time, reset_b, VDD, 3, "f")
