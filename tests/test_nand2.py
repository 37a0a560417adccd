import klayout.db as db
import pytest

from built_cell import Built, um
from gibladder import kit
from gibladder.primitives.nand2 import Nand2


# PARAMETERS
@pytest.mark.parametrize("nmos_length, pmos_length", [(0.13, 0.28), (0.28, 0.13)])
def test_length_step_at_limit(nmos_length, pmos_length):
    cell = Nand2(nmos_length=nmos_length, pmos_length=pmos_length)
    assert (cell.nmos_length, cell.pmos_length) == (nmos_length, pmos_length)


@pytest.mark.parametrize("nmos_length, pmos_length", [(0.13, 0.285), (0.285, 0.13)])
def test_length_step_past_limit(nmos_length, pmos_length):
    with pytest.raises(ValueError, match=r"nmos_length = .* and pmos_length = .* 0\.155 um, above .* 0\.15 um"):
        Nand2(nmos_length=nmos_length, pmos_length=pmos_length)


# BUILT CELL
def test_height_of_inverter(built):
    nand = Built(built("build/gds/nand2.gds"))
    inverter = Built(built("build/gds/inverter_tap.gds"))
    assert nand.boundary.bottom == inverter.boundary.bottom == 0
    assert um(nand.boundary.height()) == um(inverter.boundary.height()) == 4.55


@pytest.mark.parametrize("rail", ["VSS", "VDD"])
def test_rail_spans_width(built, rail):
    nand = Built(built("build/gds/nand2.gds"))
    inverter = Built(built("build/gds/inverter_tap.gds"))
    box = nand.pins[rail]
    assert (box.left, box.right) == (0, nand.boundary.right)
    assert (box.bottom, box.top) == (inverter.pins[rail].bottom, inverter.pins[rail].top)


@pytest.mark.parametrize("port", ["A", "B", "Y"])
def test_pin_takes_a_via(built, port):
    box = Built(built("build/gds/nand2.gds")).pins[port]
    short, long = sorted((um(box.width()), um(box.height())))
    assert short >= 0.26 and long >= 0.5


def test_row_merges(built):
    """inverter_tap, nand2, nand2 and inverter_tap abutted: each rail and the n-well are one piece."""
    inverter = Built(built("build/gds/inverter_tap.gds"))
    nand = Built(built("build/gds/nand2.gds"))
    metal, well, x = db.Region(), db.Region(), 0
    for cell in (inverter, nand, nand, inverter):
        metal += cell.region(kit.METAL1).moved(x, 0)
        well += cell.region(kit.NWELL).moved(x, 0)
        x += cell.boundary.width()

    for rail in ("VSS", "VDD"):
        band = db.Region(db.Box(0, inverter.pins[rail].bottom, x, inverter.pins[rail].top))
        assert (band - metal).is_empty(), f"{rail} rail has gaps at {[str(piece) for piece in (band - metal).each()]}"
    pieces = list(well.merged().each())
    assert len(pieces) == 1
    assert pieces[0].bbox().left <= 0 and pieces[0].bbox().right >= x
