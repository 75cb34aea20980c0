import sys
from dataclasses import dataclass, field
from pathlib import Path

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

NEEDS = {
    "NMOS": ("psdm", "outside nwell"),
    "PMOS": ("nsdm", "inside nwell"),
}

RING_KIND = {"NMOS": "p+", "PMOS": "n+"}


class InputError(Exception):
    pass


@dataclass
class Ring:
    polygon: db.Polygon
    region: db.Region
    implant: str
    well: str
    contacts: int
    holes: list = field(default_factory=list)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: needs exactly one top cell, found {len(tops)}")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(tops[0].begin_shapes_rec(index)).merged()
    return layout.dbu, regions


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def implant_of(region, regions):
    under_p = (region - regions["psdm"]).is_empty()
    under_n = (region - regions["nsdm"]).is_empty()
    touches_p = not (region & regions["psdm"]).is_empty()
    touches_n = not (region & regions["nsdm"]).is_empty()
    if under_p and not touches_n:
        return "psdm"
    if under_n and not touches_p:
        return "nsdm"
    if touches_p and touches_n:
        return "both psdm and nsdm"
    return "partial or no implant"


def well_of(region, regions):
    if (region & regions["nwell"]).is_empty():
        return "outside nwell"
    if (region - regions["nwell"]).is_empty():
        return "inside nwell"
    return "across the nwell edge"


def find_rings(regions):
    rings = []
    for polygon in regions["tap"].each():
        if polygon.holes() == 0:
            continue
        region = db.Region(polygon)
        ring = Ring(
            polygon=polygon,
            region=region,
            implant=implant_of(region, regions),
            well=well_of(region, regions),
            contacts=regions["licon"].inside(region).count(),
        )
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            ring.holes.append((hole.area(), hole.bbox(), db.Region(hole)))
        rings.append(ring)
    return rings


def innermost_ring(group, rings):
    region = db.Region(group)
    best = None
    for ring in rings:
        for area, bbox, hole in ring.holes:
            if not bbox.contains(group.bbox().p1) or not bbox.contains(group.bbox().p2):
                continue
            if region.inside(hole).is_empty():
                continue
            if best is None or area < best[0]:
                best = (area, ring)
    return None if best is None else best[1]


def check_group(group, rings, regions, dbu):
    """Device kind, ring and problem of one diffusion group; the problem is None when it passes."""
    region = db.Region(group)
    well = well_of(region, regions)
    device = {"inside nwell": "PMOS", "outside nwell": "NMOS"}.get(well)
    if device is None:
        return "MOS", None, "its diffusion runs across the nwell edge"

    ring = innermost_ring(group, rings)
    if ring is None:
        around = [polygon.bbox() for polygon in regions["tap"].each()
                  if polygon.holes() == 0 and polygon.bbox().contains(group.bbox().p1)
                  and polygon.bbox().contains(group.bbox().p2)]
        if around:
            box = min(around, key=lambda box: box.area())
            return device, None, f"no closed tap ring encloses it, and the tap {box_text(box, dbu)} around it is open"
        return device, None, "no closed tap ring encloses it"
    where = f"ring {box_text(ring.polygon.bbox(), dbu)}"
    implant, ring_well = NEEDS[device]
    if (ring.implant, ring.well) != (implant, ring_well):
        return device, ring, (f"innermost {where} is tap under {ring.implant} {ring.well}, "
                              f"needs tap under {implant} {ring_well}")
    if ring.contacts == 0:
        return device, ring, f"{where} carries no licon1, so it ties nothing"
    if device == "PMOS":
        # the ring must tie the very well that holds the group
        own_well = regions["nwell"].interacting(region)
        if not (ring.region - own_well).is_empty():
            return device, ring, f"{where} lies in another nwell than the group"
    return device, ring, None


def main(arguments):
    if len(arguments) != 1:
        print("usage: check_guard_ring.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        dbu, regions = load(arguments[0])
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    gates = regions["diff"] & regions["poly"]
    groups = list(regions["diff"].interacting(gates).each())
    if not groups:
        print(f"error: {arguments[0]}: no devices (poly over diff) found", file=sys.stderr)
        return 2
    groups.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    rings = find_rings(regions)

    passed = []
    failed = []
    for group in groups:
        device, ring, problem = check_group(group, rings, regions, dbu)
        name = f"{device} group {box_text(group.bbox(), dbu)}"
        if problem:
            failed.append(f"{name}: {problem}")
        else:
            passed.append(f"{name}: {RING_KIND[device]} ring {box_text(ring.polygon.bbox(), dbu)}, "
                          f"{ring.contacts} contacts")

    if failed:
        for line in failed:
            print(f"error: {line}", file=sys.stderr)
        print(f"{len(failed)} of {len(groups)} device groups lack a proper guard ring", file=sys.stderr)
        return 1
    for line in passed:
        print(line)
    print(f"{len(groups)} device groups, {len(rings)} rings, every group enclosed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
