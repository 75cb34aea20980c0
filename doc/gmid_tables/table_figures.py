"""Figures of doc/gmid_tables.md read from the committed tables: the negative C_gd of the short pfet and the
bump of the pfet's gm/ID in moderate inversion.

    build/venv/bin/python doc/gmid_tables/table_figures.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import gmid  # noqa: E402

DATA = ROOT / "data/gmid"


def main():
    pfet = gmid.load("ff", 27, DATA)["pfet"]
    point = pfet.at_vgs(1.0, 0.15, 1.8, 0.0)
    print(f"pfet at ff 27 C, L 0.15 um, V_SG 1.0 V, V_SD 1.8 V: C_gd {point.cgd_per_um * pfet.width_um * 1e15:+.3f} fF "
          f"for one {pfet.width_um:g} um finger")

    # gm/ID falls as V_SG rises out of weak inversion; a bump is a dip followed by a peak on the table's points
    pfet = gmid.load("tt", 27, DATA)["pfet"]
    for length in pfet.l_um:
        curve = pfet.sweep(float(length), 0.4)
        vgs, ratio = curve["vgs"], curve["gm_id"]
        inner = range(1, len(ratio) - 1)
        dips = [index for index in inner if ratio[index - 1] > ratio[index] <= ratio[index + 1]]
        peaks = [index for index in inner if ratio[index - 1] < ratio[index] >= ratio[index + 1]]
        peaks = [index for index in peaks if dips and index > dips[0]]
        if not peaks:
            print(f"pfet at tt 27 C, L {length:g} um, V_SD 0.4 V: no bump")
            continue
        dip, peak = dips[0], peaks[0]
        print(f"pfet at tt 27 C, L {length:g} um, V_SD 0.4 V: gm/ID dips to {ratio[dip]:.2f} 1/V at "
              f"V_SG {vgs[dip]:.3f} V and rises to {ratio[peak]:.2f} 1/V at V_SG {vgs[peak]:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
