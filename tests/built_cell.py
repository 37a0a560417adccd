import klayout.db as db

from gibladder import kit


class Built:
    """Top cell of a built GDS: its boundary, labelled Metal1 pins and merged layers, in dbu."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = self.layout.top_cells()
        assert len(tops) == 1, f"{path}: top cells {[cell.name for cell in tops]}"
        self.top = tops[0]
        self.boundary = self.region(kit.PR_BOUNDARY, recursive=False).bbox()
        assert not self.boundary.empty(), f"{path}: no boundary"
        self.pins = {}
        labels = [shape.text for shape in self.top.shapes(self.index(kit.METAL1_TEXT)).each() if shape.is_text()]
        for shape in self.top.shapes(self.index(kit.METAL1_PIN)).each():
            for label in labels:
                if shape.bbox().contains(label.trans.disp):
                    self.pins[label.string] = shape.bbox()

    def index(self, spec):
        return self.layout.layer(*spec)

    def region(self, spec, recursive=True):
        index = self.index(spec)
        shapes = self.top.begin_shapes_rec(index) if recursive else self.top.shapes(index)
        return db.Region(shapes).merged()


def um(value):
    return round(value * 1e-3, 3)
