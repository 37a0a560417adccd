import dataclasses
import re

import pytest

from gibladder.library import REGISTRY

CELLS = [type(REGISTRY[name]) for name in sorted(REGISTRY)]


def sized(cell, *kinds):
    return [item for item in dataclasses.fields(cell) if item.metadata.get("kind") in kinds]


def cases(kinds, values):
    return [pytest.param(cell, item, value, id=f"{cell.__name__}-{item.name}-{value!r}")
            for cell in CELLS for item in sized(cell, *kinds) for value in values(item)]


def outside(item):
    step = 0.005 if item.metadata["kind"] == "length" else 1
    return [round(item.metadata["low"] - step, 3), round(item.metadata["high"] + step, 3)]


def limits(item):
    return [item.metadata["low"], item.metadata["high"]]


def garbled(item):
    return ["0.5u", None, True]


# a limit that only holds with another parameter moved along, so that the cell's own rules still hold
COMPANIONS = {
    ("ReferenceTimeGenerator", "short_delay", 5): {"delay": 7},
    ("CmimArray", "rows", 16): {"groups": (32,)},
    ("Nand2", "nmos_length", 2.0): {"pmos_length": 2.0},
    ("Nand2", "pmos_length", 2.0): {"nmos_length": 2.0},
    ("DevicePair", "pmos_length", 0.13): {"nmos_length": 0.5},
    ("RppdString", "taps", 64): {"stack": 63, "bottom": 63},
    ("RppdString", "stack", 1): {"taps": 2},
    ("RppdString", "bottom", 1): {"taps": 15},
    ("RppdString", "bottom", 512): {"taps": 1},
}


def keeping_fingers(cell, name, value):
    """Arguments that set one parameter and keep every finger at least 0.5 um wide."""
    arguments = {name: value, **COMPANIONS.get((cell.__name__, name, value), {})}
    if not any(item.name.endswith("fingers") for item in sized(cell, "count")):
        return arguments
    if name in {item.name for item in sized(cell, "count")}:
        arguments.update({item.name: 0.5 * value for item in sized(cell, "length") if item.name.endswith("width")})
    elif name.endswith("width"):
        arguments.update({item.name: 1 for item in sized(cell, "count")})
    return arguments


# LIMITS
@pytest.mark.parametrize("cell, item, value", cases(("length", "count"), outside))
def test_past_limit(cell, item, value):
    limit = item.metadata["low"] if value < item.metadata["low"] else item.metadata["high"]
    with pytest.raises(ValueError) as error:
        cell(**{item.name: value})
    assert item.name in str(error.value)
    assert str(limit) in str(error.value)


@pytest.mark.parametrize("cell, item, value", cases(("length", "count"), limits))
def test_at_limit(cell, item, value):
    assert getattr(cell(**keeping_fingers(cell, item.name, value)), item.name) == value


# TYPES AND GRID
@pytest.mark.parametrize("cell, item, value", cases(("length", "count"), garbled))
def test_garbled_type(cell, item, value):
    with pytest.raises(ValueError, match=item.name):
        cell(**{item.name: value})


@pytest.mark.parametrize("cell, item, value", cases(("length",), lambda item: [item.metadata["low"] + 0.0012]))
def test_off_grid(cell, item, value):
    with pytest.raises(ValueError, match=f"{item.name} .* 5 nm grid"):
        cell(**{item.name: value})


# FINGER RULE
def narrow_fingers():
    """Device widths: the width parameters of cells that have fingers."""
    return [pytest.param(cell, item.name, id=f"{cell.__name__}-{item.name}")
            for cell in CELLS if any(item.name.endswith("fingers") for item in sized(cell, "count"))
            for item in sized(cell, "length") if item.name.endswith("width")]


def narrow_width(cell, name):
    """A width that two fingers split below the narrowest finger the cell draws, and still inside its limits."""
    item = next(item for item in sized(cell, "length") if item.name == name)
    return max(0.2, item.metadata["low"])


@pytest.mark.parametrize("cell, name", narrow_fingers())
def test_finger_too_narrow(cell, name):
    with pytest.raises(ValueError, match=rf"{name}\b.*0\.15 um"):
        cell(**{name: narrow_width(cell, name)}, **{item.name: 2 for item in sized(cell, "count")})


@pytest.mark.parametrize("cell, name", narrow_fingers())
def test_finger_message_names_count(cell, name):
    counts = [item.name for item in sized(cell, "count")]
    with pytest.raises(ValueError) as error:
        cell(**{name: narrow_width(cell, name)}, **{count: 2 for count in counts})
    assert any(re.search(rf"\b{count}\b", str(error.value)) for count in counts), \
        f"{error.value} names none of {counts}"
