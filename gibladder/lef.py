import klayout.db as db

from . import kit
from .layout import DBU, layer

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


def pins(cell):
    """Labelled pin boxes of the top cell, as {net: [(metal, box in dbu)]}."""
    found = {}
    layout = cell.layout()
    for metal, (_, pin_spec, text_spec) in kit.PIN_LAYERS.items():
        labels = [(shape.text.string, shape.text.trans.disp)
                  for shape in cell.shapes(layer(layout, text_spec)).each() if shape.is_text()]
        for shape in cell.shapes(layer(layout, pin_spec)).each():
            area = shape.bbox()
            names = {name for name, point in labels if area.contains(point)}
            if len(names) != 1:
                raise ValueError(f"{cell.name}: pin box {area} on {metal} has labels {sorted(names)}, "
                                 "where exactly one is needed")
            found.setdefault(names.pop(), []).append((metal, area))
    return found


def rect(area):
    return f"RECT {area.left * DBU:.3f} {area.bottom * DBU:.3f} {area.right * DBU:.3f} {area.top * DBU:.3f} ;"


def write(cell, ports, directions):
    """LEF text of one drawn cell; every port must have a labelled pin."""
    layout = cell.layout()
    found = pins(cell)
    missing = [port for port in ports if port not in found]
    extra = [net for net in found if net not in ports]
    if missing or extra:
        raise ValueError(f"{cell.name}: ports without a pin {missing}, pins that are no port {extra}")
    size = db.Region(cell.shapes(layer(layout, kit.PR_BOUNDARY))).bbox()
    if size.empty():
        raise ValueError(f"{cell.name}: no boundary drawn on {kit.PR_BOUNDARY}")
    if size.left != 0 or size.bottom != 0:
        raise ValueError(f"{cell.name}: origin must be the lower left corner, not {size.p1}")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {size.width() * DBU:.3f} BY {size.height() * DBU:.3f} ;"]
    for port in ports:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {directions.get(port, 'INOUT')} ;",
                  f"    USE {SUPPLY_USE.get(port, 'SIGNAL')} ;",
                  "    PORT"]
        for metal, area in found[port]:
            lines += [f"      LAYER {metal} ;", f"        {rect(area)}"]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, (drawing, pin_spec, _) in kit.PIN_LAYERS.items():
        metal_region = db.Region(cell.begin_shapes_rec(layer(layout, drawing))).merged()
        pin_region = db.Region(cell.shapes(layer(layout, pin_spec)))
        rest = (metal_region - pin_region).merged()
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        pieces = sorted((piece.bbox() for piece in rest.decompose_trapezoids_to_region().each()),
                        key=lambda area: (area.bottom, area.left))
        lines += [f"      {rect(area)}" for area in pieces]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
