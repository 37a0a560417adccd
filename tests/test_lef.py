from pathlib import Path

import klayout.db as db
import pytest

from gibladder.library import REGISTRY

PIN_LAYERS = {"Metal1": ((8, 2), (8, 25)), "Metal2": ((10, 2), (10, 25)), "Metal3": ((30, 2), (30, 25)),
              "Metal4": ((50, 2), (50, 25)), "Metal5": ((67, 2), (67, 25))}
BOUNDARY = (189, 4)

SMALL = """MACRO small
  SIZE 1.000 BY 2.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.200 0.300 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.500 0.500 0.700 0.700 ;
  END
END small
"""


# READERS
def read_lef(path):
    """SIZE of a one-macro LEF and its pins as [(name, [(layer, (x0, y0, x1, y1))])]; a PIN line it cannot read raises."""
    size, pins, name, metal = None, [], None, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if name is None:
            if words[:1] == ["SIZE"]:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}")
                size = (float(words[1]), float(words[3]))
            elif words[:1] == ["PIN"]:
                if len(words) != 2:
                    raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}")
                name, metal = words[1], None
                pins.append((name, []))
            continue
        if words == ["END", name]:
            name = None
        elif words in (["PORT"], ["END"]):
            pass
        elif len(words) == 3 and words[0] in ("DIRECTION", "USE") and words[2] == ";":
            pass
        elif len(words) == 3 and words[0] == "LAYER" and words[2] == ";":
            metal = words[1]
        elif len(words) == 6 and words[0] == "RECT" and words[5] == ";" and metal:
            pins[-1][1].append((metal, tuple(round(float(word), 3) for word in words[1:5])))
        else:
            raise ValueError(f"{path}:{number}: cannot read {line.strip()!r} in PIN {name}")
    if name is not None:
        raise ValueError(f"{path}: PIN {name} has no END")
    if size is None:
        raise ValueError(f"{path}: no SIZE")
    return size, pins


def read_gds(path, name):
    """PR boundary box and labelled pin boxes of the top cell, as {net: [(layer, (x0, y0, x1, y1))]}."""
    layout = db.Layout()
    layout.read(str(path))
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == [name], f"{path}: top cells {tops}"
    top = layout.cell(name)

    def um(area):
        return tuple(round(value * layout.dbu, 3) for value in (area.left, area.bottom, area.right, area.top))

    pins = {}
    for metal, (pin_spec, text_spec) in PIN_LAYERS.items():
        labels = [shape.text for shape in top.shapes(layout.layer(*text_spec)).each() if shape.is_text()]
        for shape in top.shapes(layout.layer(*pin_spec)).each():
            names = {label.string for label in labels if shape.bbox().contains(label.trans.disp)}
            assert len(names) == 1, f"{path}: pin box {shape.bbox()} on {metal} has labels {sorted(names)}"
            pins.setdefault(names.pop(), []).append((metal, um(shape.bbox())))
    boundary = db.Region(top.shapes(layout.layer(*BOUNDARY))).bbox()
    return um(boundary), pins


def compare(lef_pins, gds_pins, ports):
    """Differences between LEF pins, GDS pin boxes and ports, one line each."""
    problems = []
    names = [name for name, _ in lef_pins]
    for port in ports:
        if names.count(port) != 1:
            problems.append(f"port {port} has {names.count(port)} pins in the LEF")
    for name, shapes in lef_pins:
        if name not in ports:
            problems.append(f"LEF pin {name} is no port")
        if sorted(shapes) != sorted(gds_pins.get(name, [])):
            problems.append(f"pin {name}: LEF {sorted(shapes)}, GDS {sorted(gds_pins.get(name, []))}")
    problems += [f"GDS pin {name} is not in the LEF" for name in gds_pins if name not in names]
    return problems


# BUILT VIEWS
@pytest.mark.parametrize("name", sorted(REGISTRY))
def test_pins_match_gds(name, built):
    _, lef_pins = read_lef(built(f"build/lef/{name}.lef"))
    _, gds_pins = read_gds(built(f"build/gds/{name}.gds"), name)
    assert compare(lef_pins, gds_pins, REGISTRY[name].ports) == []


@pytest.mark.parametrize("name", sorted(REGISTRY))
def test_size_is_boundary(name, built):
    size, _ = read_lef(built(f"build/lef/{name}.lef"))
    boundary, _ = read_gds(built(f"build/gds/{name}.gds"), name)
    assert boundary[:2] == (0, 0)
    assert size == (boundary[2], boundary[3])


# CHECKS OF THE CHECKS
def test_small_lef_reads(tmp_path):
    path = tmp_path / "small.lef"
    path.write_text(SMALL)
    assert read_lef(path) == ((1.0, 2.0), [("A", [("Metal1", (0.0, 0.0, 0.2, 0.3))])])


def test_garbled_rect_raises(tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text(SMALL.replace("RECT 0.000 0.000 0.200 0.300 ;", "RECT 0.000 0.000 0.200 ;"))
    with pytest.raises(ValueError, match="RECT"):
        read_lef(path)


def test_missing_pin_caught(tmp_path):
    path = tmp_path / "small.lef"
    path.write_text(SMALL)
    _, lef_pins = read_lef(path)
    gds_pins = {"A": [("Metal1", (0.0, 0.0, 0.2, 0.3))], "B": [("Metal1", (0.5, 0.0, 0.7, 0.3))]}
    problems = compare(lef_pins, gds_pins, ("A", "B"))
    assert any("port B" in problem for problem in problems)
