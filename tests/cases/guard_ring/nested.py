import json
import sys

import klayout.db as db

# the layer map of the mutation cases, kept apart from the checker's own so that a wrong layer there still fails
from mutate import LAYERS, um

IMPLANT = {"p+": "psdm", "n+": "nsdm"}

# outer edge of each ring in um, inner ring first, every ring 0.3 um wide
RINGS = ((2.5, 2.0), (4.0, 3.5))
WIDTH = 0.3


def main(target, kind, inner, outer):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nested")
    shapes = {name: top.shapes(layout.layer(*pair)) for name, pair in LAYERS.items()}

    def box(x, y):
        return db.Box(-round(x / layout.dbu), -round(y / layout.dbu), round(x / layout.dbu), round(y / layout.dbu))

    # one device, one finger
    diff = box(1.0, 0.5)
    shapes["diff"].insert(diff)
    shapes["poly"].insert(box(0.15, 0.8))
    shapes["nsdm" if kind == "nmos" else "psdm"].insert(diff.enlarged(125, 125))
    if kind == "pmos":
        shapes["nwell"].insert(box(5.0, 4.5))

    report = {"group": um(diff, layout.dbu)}
    for name, implant, (x, y) in zip(("inner", "outer"), (inner, outer), RINGS):
        if implant == "none":
            continue
        edge = box(x, y)
        ring = db.Polygon(edge)
        ring.insert_hole(box(x - WIDTH, y - WIDTH))
        shapes["tap"].insert(ring)
        shapes[IMPLANT[implant]].insert(db.Region(ring).sized(130))

        # a contact at the middle of each side
        step = round((WIDTH / 2) / layout.dbu)
        for middle in (db.Point(0, edge.bottom + step), db.Point(0, edge.top - step),
                       db.Point(edge.left + step, 0), db.Point(edge.right - step, 0)):
            shapes["licon"].insert(db.Box(middle, middle).enlarged(85, 85))
        report[name] = um(edge, layout.dbu)

    layout.write(target)
    print(json.dumps(report))


if __name__ == "__main__":
    main(*sys.argv[1:])
