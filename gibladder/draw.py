"""Writes one cell's GDS and LEF; run as klayout -zz -r gibladder/draw.py -rd cell=NAME -rd gds=PATH -rd lef=PATH."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gibladder import library, lef as lef_writer  # noqa: E402
from gibladder.layout import new_layout  # noqa: E402


def main(name, gds_path, lef_path):
    cell = library.lookup(name)
    layout = new_layout()
    top = cell.draw(layout)
    flat = layout.cell(top.cell_index())
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(gds_path)
    if lef_path:
        Path(lef_path).parent.mkdir(parents=True, exist_ok=True)
        Path(lef_path).write_text(lef_writer.write(flat, cell.ports, cell.directions))


if __name__ == "__main__" or "cell" in globals():
    try:
        main(globals()["cell"], globals()["gds"], globals().get("lef", ""))
    except Exception as error:
        print(f"draw: {error}", file=sys.stderr)
        sys.exit(1)
