import numpy as np
import pytest

from gibladder.benches import waveforms


# The readers' own tests cover the parser, the edges, the resets and the output fall through their benches; these
# cases hold what no reader reaches at its limit.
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
