"""Lookups of the gm/ID tables against direct ngspice runs at biases between the table's points.

    build/venv/bin/python doc/gmid_tables/lookup_probe.py [--points tt:27,ss:-40,ff:125] [--work build/lookup_probe]

Each point is one ngspice process with one thread, run one after another: every table length of both types at
every V_DS and V_SB below, a 1 mV sweep of V_GS and ac runs at 1 MHz at the V_GS points below. The table of
errors goes to standard output.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import gmid, raw, spice, sweep  # noqa: E402

VDS = (0.12, 0.27, 0.45, 0.7, 1.1)
VSB = (0.0, 0.1, 0.3, 0.5)
GM_ID = tuple(np.linspace(5.0, 20.0, 9))
VGS = tuple(np.round(0.3125 + 0.1 * np.arange(15), 4))
AC_HZ = 1e6

# the sweep starts half a millivolt off the table's grid, so that every point of VGS is a point of the sweep
SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.2005, 1.7995, 0.001
CGD_LEAST_F = 0.1e-15
MISS = 0.02


def devices():
    return [(kind, length, vds, vsb)
            for kind in gmid.KINDS for length in sweep.LENGTHS_UM for vds in VDS for vsb in VSB]


def tag(kind, length, vds, vsb):
    return f"{kind[0]}{sweep.LENGTHS_UM.index(length)}_{VDS.index(vds)}_{VSB.index(vsb)}"


def instance(kind, length, vds, vsb):
    return f"@m.x{tag(kind, length, vds, vsb)}.msky130_fd_pr__{kind}_01v8"


def deck(corner, temp, widths):
    lines = [f"gm/ID lookup probe at {corner} {temp:g} C", spice.models(corner), f".temp {temp:g}",
             "vg g 0 0.9", "egp gp 0 g 0 -1"]
    lines += [f"vd{index} dn{index} 0 {vds:g}\nedp{index} dp{index} 0 dn{index} 0 -1" for index, vds in enumerate(VDS)]
    lines += [f"vb{index} bn{index} 0 {-vsb:g}\nebp{index} bp{index} 0 bn{index} 0 -1" for index, vsb in enumerate(VSB)]

    # own zero-volt gate and drain sources per device, so the ac runs separate their currents
    saves = ["v(g)"]
    for device in devices():
        kind, length, vds, vsb = device
        name, side = tag(*device), kind[0]
        lines += [f"vg{name} g{side if kind == 'pfet' else ''} g{name} 0",
                  f"vd{name} d{side}{VDS.index(vds)} d{name} 0",
                  f"x{name} d{name} g{name} 0 b{side}{VSB.index(vsb)} sky130_fd_pr__{kind}_01v8 "
                  f"w={widths[kind]:g} l={length:g} nf=1"]
        saves += [f"{instance(*device)}[{quantity}]" for quantity in ("id", "gm", "gds")]
        saves += [f"vg{name}#branch", f"vd{name}#branch"]

    # ngspice refuses a single save line of two thousand names ("too many args"), so they go in lines of 100
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 100]) for start in range(0, len(saves), 100)]
    lines += [f"dc vg {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}", "write sweep.raw", "set appendwrite"]
    drains = [f"vd{index}" for index in range(len(VDS))]
    for vgs in VGS:
        lines += [f"alter vg dc={vgs:g}", "alter @vg[acmag]=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "write ac.raw",
                  "alter @vg[acmag]=0", *(f"alter @{drain}[acmag]=1" for drain in drains),
                  f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "write ac.raw", *(f"alter @{drain}[acmag]=0" for drain in drains)]
    return "\n".join(lines + [".endc", ".end", ""])


def highest_crossing(vgs, ratio, target):
    """V_GS at the highest crossing of TARGET by RATIO, and the weight into the next point, or None."""
    for index in range(len(ratio) - 2, -1, -1):
        if min(ratio[index], ratio[index + 1]) <= target <= max(ratio[index], ratio[index + 1]):
            weight = (ratio[index] - target) / (ratio[index] - ratio[index + 1])
            return index, weight
    return None


def compare(corner, temp, folder):
    """Rows (kind, corner, temp, length, vds, vsb, lookup, figure, at, error) of one point."""
    tables = gmid.load(corner, temp, ROOT / "data/gmid")
    plot = raw.read(folder / "sweep.raw")[0]
    swept = np.asarray(plot["v(g)"])
    ac = raw.read(folder / "ac.raw")
    omega = 2 * math.pi * AC_HZ
    rows = []
    for device in devices():
        kind, length, vds, vsb = device
        table, width = tables[kind], tables[kind].width_um
        name = tag(*device)
        current = np.abs(plot[f"{instance(*device)}[id]"])
        gm, gds = plot[f"{instance(*device)}[gm]"], plot[f"{instance(*device)}[gds]"]
        where = (kind, corner, temp, length, vds, vsb)

        for target in GM_ID:
            try:
                point = table.at_gm_id(target, length, vds, vsb)
            except gmid.GmidError:
                continue
            found = highest_crossing(swept, gm / current, target)
            if found is None:
                rows.append((*where, "gm_id", "unreached", target, math.nan))
                continue
            index, weight = found
            direct = [array[index] + weight * (array[index + 1] - array[index]) for array in (swept, current, gm)]
            rows.append((*where, "gm_id", "vgs_mv", target, 1e3 * (point.vgs - direct[0])))
            rows.append((*where, "gm_id", "id", target, point.id_per_um * width / direct[1] - 1))
            rows.append((*where, "gm_id", "gm", target, point.gm_per_um * width / direct[2] - 1))

        sign = 1.0 if kind == "nfet" else -1.0
        for step, vgs in enumerate(VGS):
            index = int(round((vgs - SWEEP_START) / SWEEP_STEP))
            point = table.at_vgs(vgs, length, vds, vsb)
            rows.append((*where, "vgs", "id", vgs, point.id_per_um * width / current[index] - 1))
            rows.append((*where, "vgs", "gm", vgs, point.gm_per_um * width / gm[index] - 1))
            rows.append((*where, "vgs", "gds", vgs, point.gds_per_um * width / gds[index] - 1))

            gate, drain = ac[2 * step], ac[2 * step + 1]
            cgg = sign * complex(gate[f"vg{name}#branch"][0]).imag / omega
            cgd = -sign * complex(drain[f"vg{name}#branch"][0]).imag / omega
            cdd = sign * complex(drain[f"vd{name}#branch"][0]).imag / omega
            rows.append((*where, "ac", "cgg", vgs, point.cgg_per_um * width / cgg - 1))
            if abs(cgd) >= CGD_LEAST_F:
                rows.append((*where, "ac", "cgd", vgs, point.cgd_per_um * width / cgd - 1))
            rows.append((*where, "ac", "cdd", vgs, point.cdd_per_um * width / cdd - 1))
    return rows


def summary(rows):
    print("| lookup | figure | nfet: points, 95th percentile, worst | pfet: points, 95th percentile, worst |")
    print("|---|---|---|---|")
    for lookup, figure in (("gm_id", "vgs_mv"), ("gm_id", "id"), ("gm_id", "gm"), ("vgs", "id"), ("vgs", "gm"),
                           ("vgs", "gds"), ("ac", "cgg"), ("ac", "cgd"), ("ac", "cdd")):
        cells = []
        for kind in gmid.KINDS:
            chosen = [row for row in rows if row[0] == kind and row[6] == lookup and row[7] == figure]
            errors = np.abs([row[9] for row in chosen])
            worst = chosen[int(np.argmax(errors))]
            scale, unit = (1.0, " mV") if figure == "vgs_mv" else (100.0, " %")
            cells.append(f"{len(chosen)}, {scale * np.percentile(errors, 95):.2f}{unit}, "
                         f"{scale * errors.max():.3g}{unit} ({worst[1]} {worst[2]:g} C, L {worst[3]:g}, "
                         f"V_DS {worst[4]:g}, V_SB {worst[5]:g}, at {worst[8]:.4g})")
        print(f"| {lookup} | {figure} | {cells[0]} | {cells[1]} |")

    unreached = [row for row in rows if row[7] == "unreached"]
    misses = [row for row in rows if row[6] == "gm_id" and row[7] == "gm" and abs(row[9]) >= MISS]
    upper = [row for row in rows if row[6] == "gm_id" and row[7] == "gm" and row[4] >= 0.27]
    print(f"\nlookups by gm/ID that the direct sweep never reached: {len(unreached)}")
    print(f"lookups by gm/ID that missed gm by {MISS:.0%} or more: {len(misses)}, "
          f"{sum(row[4] == VDS[0] for row in misses)} of them at V_DS = {VDS[0]} V, "
          f"{sum(row[4] >= 0.27 for row in misses)} of {len(upper)} from V_DS = 0.27 V up")
    for row in sorted(misses, key=lambda row: -abs(row[9])):
        vgs = next(other[9] for other in rows if other[:6] == row[:6] and other[7] == "vgs_mv" and other[8] == row[8])
        print(f"  {row[0]} {row[1]} {row[2]:g} C, L {row[3]:g}, V_DS {row[4]:g}, V_SB {row[5]:g}, gm/ID {row[8]:.2f}: "
              f"gm {100 * row[9]:+.1f} %, V_GS {vgs:+.2f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--points", default="tt:27,ss:-40,ff:125", help="corner:temp pairs, comma separated")
    parser.add_argument("--work", type=Path, default=ROOT / "build/lookup_probe")
    arguments = parser.parse_args(argv)

    rows = []
    for point in arguments.points.split(","):
        corner, temp = point.split(":")
        temp = float(temp)
        tables = gmid.load(corner, temp, ROOT / "data/gmid")
        widths = {kind: tables[kind].width_um for kind in gmid.KINDS}
        folder = arguments.work / f"{corner}_{temp:g}"
        spice.run(deck(corner, temp, widths), folder, timeout_s=3600)
        rows += compare(corner, temp, folder)
    summary(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
