import klayout.db as db

from . import kit

DBU = 0.001


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = kit.TECHNOLOGY
    return layout


def to_dbu(value):
    return int(round(value / DBU))


def layer(layout, spec):
    return layout.layer(*spec)


def box(cell, spec, x0, y0, x1, y1):
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    shape = db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))
    cell.shapes(layer(cell.layout(), spec)).insert(shape)
    return shape


def pcell(layout, name, **params):
    """A cell of the kit's PCell library; sizes are strings with a unit ('0.5u'), counts are integers."""
    library = db.Library.library_by_name(kit.PCELL_LIBRARY)
    if library is None:
        raise RuntimeError(f"PCell library {kit.PCELL_LIBRARY} is not loaded; run under "
                           "klayout -zz -r with KLAYOUT_PATH at the kit's klayout folder")
    cell = layout.create_cell(name, kit.PCELL_LIBRARY, params)
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"PCell {name} drew nothing from {params}")
    return cell


def um(value):
    return f"{value:.3f}u"


def place(parent, child, x, y, mirror=False):
    transform = db.Trans(0, mirror, to_dbu(x), to_dbu(y))
    return parent.insert(db.CellInstArray(child.cell_index(), transform))


def region(cell, spec, recursive=True):
    index = layer(cell.layout(), spec)
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes).merged()


def bounds(cell, spec):
    """Bounding box of one layer of a drawn cell, in um, as (x0, y0, x1, y1)."""
    found = region(cell, spec).bbox()
    if found.empty():
        raise ValueError(f"cell {cell.name} has nothing on layer {spec}")
    return (found.left * DBU, found.bottom * DBU, found.right * DBU, found.top * DBU)


def pin(cell, metal, net, x0, y0, x1, y1):
    """Metal, pin box and label of one port, in the top cell."""
    drawing, pin_layer, text_layer = kit.PIN_LAYERS[metal]
    box(cell, drawing, x0, y0, x1, y1)
    box(cell, pin_layer, x0, y0, x1, y1)
    centre = db.Trans(to_dbu((x0 + x1) / 2), to_dbu((y0 + y1) / 2))
    cell.shapes(layer(cell.layout(), text_layer)).insert(db.Text(net, centre))


def poly_contact(layout):
    return pcell(layout, "via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def via1(layout, columns=1, rows=1):
    return pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=columns, vn_rows=rows)


def via2(layout, columns=1, rows=1):
    return pcell(layout, "via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=columns, vn_rows=rows)


def boundary(cell, width, height):
    box(cell, kit.PR_BOUNDARY, 0, 0, width, height)
