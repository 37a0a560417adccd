import itertools
from pathlib import Path

import klayout.db as db
import pytest

from built_cell import Built, um
from gibladder import kit
from gibladder.primitives.dynamic_nand import DynamicNand

CASES = Path(__file__).parent / "cases"
SIGNALS = ("A", "B", "PRE_B", "Y")

# ROUTER CONTRACT (um)
PAD_WIDTH = 0.29                # Metal2 pad over the Via1 at a pin centre
PAD_HEIGHT = 0.20
STUBS = {"A": ("down", "up"), "B": ("down",), "PRE_B": ("up",), "Y": ("down", "up")}


def dbu(value):
    return round(value * 1e3)


def pad(pin):
    centre = pin.center()
    return db.Box(centre.x - dbu(PAD_WIDTH / 2), centre.y - dbu(PAD_HEIGHT / 2),
                  centre.x + dbu(PAD_WIDTH / 2), centre.y + dbu(PAD_HEIGHT / 2))


def stub(pin, direction, boundary):
    """Metal2 from the pad to the cell edge, which covers a run to any Metal3 track beyond it."""
    area = pad(pin)
    if direction == "down":
        return db.Box(area.left, boundary.bottom, area.right, area.top)
    return db.Box(area.left, area.bottom, area.right, boundary.top)


def space(first, second):
    """Edge-to-edge distance of two boxes in um, 0 when they touch or overlap."""
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return um((dx ** 2 + dy ** 2) ** 0.5)


@pytest.fixture
def cell(built):
    return Built(built("build/gds/dynamic_nand.gds"))


# SCHEMATIC
def test_subcircuit():
    assert DynamicNand().spice() == (CASES / "dynamic_nand.spice").read_text()


# PARAMETERS
@pytest.mark.parametrize("name, value", [
    ("nmos_width", 0.3), ("nmos_width", 4.0), ("nmos_length", 0.13), ("nmos_length", 1.0),
    ("pmos_width", 0.6), ("pmos_width", 4.0), ("pmos_length", 0.13), ("pmos_length", 1.0)])
def test_at_limit(name, value):
    assert getattr(DynamicNand(**{name: value}), name) == value


@pytest.mark.parametrize("name, value, limit", [
    ("nmos_width", 0.295, "0.3"), ("nmos_width", 4.005, "4.0"),
    ("nmos_length", 0.125, "0.13"), ("nmos_length", 1.005, "1.0"),
    ("pmos_width", 0.595, "0.6"), ("pmos_width", 4.005, "4.0"),
    ("pmos_length", 0.125, "0.13"), ("pmos_length", 1.005, "1.0")])
def test_past_limit(name, value, limit):
    with pytest.raises(ValueError, match=rf"{name} = .* limit of {limit} um"):
        DynamicNand(**{name: value})


def test_pmos_finger_off_grid():
    with pytest.raises(ValueError, match=r"pmos_width / 2 = 0\.3025 um is off the 5 nm grid"):
        DynamicNand(pmos_width=0.605)


# BUILT CELL
def test_row_height(cell):
    assert cell.boundary.bottom == cell.boundary.left == 0
    assert um(cell.boundary.height()) == 4.55


def test_no_metal2(cell):
    for spec in (kit.VIA1, kit.METAL2, kit.METAL2_PIN):
        assert cell.region(spec).is_empty(), f"shapes on {spec}"


def test_pins(cell):
    assert set(cell.pins) == set(DynamicNand.ports)
    width = cell.boundary.width()
    for rail in ("VSS", "VDD"):
        assert (cell.pins[rail].left, cell.pins[rail].right) == (0, width)
    assert cell.pins["A"].right < width / 2 < cell.pins["B"].left
    assert cell.pins["PRE_B"].left == cell.pins["B"].left
    assert cell.pins["PRE_B"].bottom > cell.pins["Y"].top > cell.pins["B"].top


def test_pin_takes_a_via(cell):
    """Every signal pin is 0.26 um or more both ways, so the router adds no landing."""
    for port in SIGNALS:
        assert min(um(cell.pins[port].width()), um(cell.pins[port].height())) >= 0.26, port


def test_pre_b_pin_tops_its_extension(cell):
    metal = cell.region(kit.METAL1)
    pin = cell.pins["PRE_B"]
    assert um(pin.height()) == 0.30
    piece = next(item for item in metal.each() if item.bbox().contains(pin.center()))
    assert piece.bbox().top == pin.top
    assert piece.bbox().bottom < cell.pins["Y"].top
    others = metal - db.Region(piece)
    clearance = db.Box(pin.left, pin.top, pin.right, pin.top + dbu(kit.METAL1_SPACE))
    assert (others & db.Region(clearance)).is_empty()


def test_via_pads_apart(cell):
    for first, second in itertools.combinations(SIGNALS, 2):
        gap = space(pad(cell.pins[first]), pad(cell.pins[second]))
        assert gap >= kit.METAL2_SPACE, f"{first} and {second} pads are {gap} um apart"


@pytest.mark.parametrize("port, direction", [(port, way) for port in SIGNALS for way in STUBS[port]])
def test_stub_clears_pads(cell, port, direction):
    run = stub(cell.pins[port], direction, cell.boundary)
    for other in SIGNALS:
        if other != port:
            gap = space(run, pad(cell.pins[other]))
            assert gap >= kit.METAL2_SPACE, f"{port} stub {direction} is {gap} um from the {other} pad"


def test_via_pads_clear_the_edges(cell):
    """Half the Metal2 space at each side, so pads of abutted cells keep the full space."""
    for port in SIGNALS:
        area = pad(cell.pins[port])
        assert um(area.left) >= kit.METAL2_SPACE / 2 and um(cell.boundary.right - area.right) >= kit.METAL2_SPACE / 2


def test_row_merges(built):
    """inverter_tap, dynamic_nand, nand2 and dynamic_nand abutted: each rail and the n-well are one piece."""
    cells = [Built(built(f"build/gds/{name}.gds"))
             for name in ("inverter_tap", "dynamic_nand", "nand2", "dynamic_nand")]
    metal, well, x = db.Region(), db.Region(), 0
    for placed in cells:
        metal += placed.region(kit.METAL1).moved(x, 0)
        well += placed.region(kit.NWELL).moved(x, 0)
        x += placed.boundary.width()

    for rail in ("VSS", "VDD"):
        band = db.Region(db.Box(0, cells[0].pins[rail].bottom, x, cells[0].pins[rail].top))
        assert (band - metal).is_empty(), f"{rail} rail has gaps at {[str(piece) for piece in (band - metal).each()]}"
    assert len(list(well.merged().each())) == 1
