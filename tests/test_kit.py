import os
from pathlib import Path

import pytest

from gibladder import kit


def test_root_found():
    assert kit.root() == Path(os.environ["PDK_ROOT"]) / kit.NAME


def test_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        kit.root()


def test_root_empty_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError) as error:
        kit.root()
    assert str(tmp_path) in str(error.value)


def test_wrong_kit(monkeypatch, tmp_path):
    # a folder for the wrong kit, so that only its name can be refused
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="nokit"):
        kit.root("nokit")
