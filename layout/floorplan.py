"""Picture of the drawn layout, rendered by KLayout from the GDS.

Run by $PYTHON_EXE, which has the klayout module: $PYTHON_EXE layout/floorplan.py GDS --out FOLDER
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 800
HEIGHT_PX = 1600
NOTE = """written by make plots ($PYTHON_EXE layout/floorplan.py); the picture is generated, edit the layout script, not the picture
layout_floorplan.png: every layer of {gds} at all levels of the hierarchy, {width:.2f} x {height:.2f} um, drawn by KLayout {version}
with its default layer colours. The rows and the order of the devices in each row are listed in doc/layout.md.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True, help="folder for layout_floorplan.png and its note")
    arguments = parser.parse_args(argv)

    if not arguments.gds.is_file():
        print(f"floorplan: no GDS at {arguments.gds}", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(str(arguments.gds))
    except RuntimeError as error:
        print(f"floorplan: {arguments.gds} cannot be read: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"floorplan: {arguments.gds} has {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    box = tops[0].dbbox()

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.max_hier()
    view.zoom_fit()
    arguments.out.mkdir(parents=True, exist_ok=True)
    picture = arguments.out / "layout_floorplan.png"
    view.save_image_with_options(str(picture), WIDTH_PX, HEIGHT_PX, 0, 0, 0, db.DBox(), False)
    note = NOTE.format(gds=arguments.gds, width=box.width(), height=box.height(), version=db.__version__)
    (arguments.out / "layout_floorplan.txt").write_text(note)
    print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
