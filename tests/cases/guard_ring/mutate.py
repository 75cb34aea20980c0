import json
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon": (66, 44),
}


def um(box, dbu):
    return [box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu]


def pick_ring(layers, kind):
    """Lowest, then leftmost, single-hole tap ring of the kind that encloses gates and no other ring."""
    groups = layers["diff"].interacting(layers["diff"] & layers["poly"])
    rings = [polygon for polygon in layers["tap"].each() if polygon.holes() == 1]
    holes = [db.Region(db.Polygon(list(ring.each_point_hole(0)))) for ring in rings]
    found = []
    for ring, hole in zip(rings, holes):
        in_well = not (db.Region(ring) & layers["nwell"]).is_empty()
        if in_well != (kind == "pmos"):
            continue
        inner = sum(1 for other in rings if other is not ring and not db.Region(other).inside(hole).is_empty())
        enclosed = groups.inside(hole)
        if inner == 0 and not enclosed.is_empty():
            found.append((ring.bbox().bottom, ring.bbox().left, ring, hole, enclosed))
    if not found:
        sys.exit(f"no {kind} ring found")
    return min(found, key=lambda item: item[:2])[2:]


def main(source, target, action, kind):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
    layers = {name: db.Region(top.shapes(index[name])).merged() for name in LAYERS}
    report = {}

    def units(microns):
        return round(microns / layout.dbu)

    if action == "no-top":
        layout = db.Layout()
    elif action == "two-tops":
        layout.create_cell("spare")
    elif action == "no-devices":
        layers["poly"] = db.Region()
    else:
        ring, hole, enclosed = pick_ring(layers, kind)
        report = {"ring": um(ring.bbox(), layout.dbu), "groups": enclosed.count()}
        ring_region = db.Region(ring)
        if action == "remove":
            layers["licon"] -= layers["licon"].inside(ring_region)
            layers["tap"] -= ring_region
        elif action in ("gap", "notch"):
            # a 0.5 um cut across the bottom side, stopping 20 nm short of the hole for a notch
            middle = ring.bbox().center().x
            stop = hole.bbox().bottom + (1 if action == "gap" else -units(0.02))
            cut = db.Region(db.Box(middle - units(0.25), ring.bbox().bottom - 1, middle + units(0.25), stop))
            layers["licon"] -= layers["licon"].interacting(cut)
            layers["tap"] -= cut
        elif action == "swap":
            right, wrong = ("psdm", "nsdm") if kind == "nmos" else ("nsdm", "psdm")
            implant = layers[right] & ring_region.sized(units(0.13))
            layers[right] -= implant
            layers[wrong] += implant
        elif action == "uncontact":
            layers["licon"] -= layers["licon"].inside(ring_region)
        elif action == "island":
            # a 0.1 um slot in the nwell just inside the ring parts the devices' well from the ring's
            layers["nwell"] -= hole - hole.sized(-units(0.1))
        elif action == "straddle":
            group = min(enclosed.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)).bbox()
            layers["nwell"] -= db.Region(db.Box(group.left - 1, group.bottom - 1, group.right + 1, group.center().y))
            report["groups"] = 1
        else:
            sys.exit(f"unknown action {action}")

    if action != "no-top":
        for name in ("tap", "poly", "nwell", "nsdm", "psdm", "licon"):
            top.shapes(index[name]).clear()
            top.shapes(index[name]).insert(layers[name])
    layout.write(target)
    print(json.dumps(report))


if __name__ == "__main__":
    main(*sys.argv[1:])
