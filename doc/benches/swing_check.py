"""Hand check of the swing bench: the level at which the nearer cascode leaves saturation, against the band edges."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import spice  # noqa: E402

CHECK = Path(__file__).with_name("swing_check.spice")
BENCH = ROOT / "benches/swing.spice"
REST = ("xp1", "xp2", "xn1", "xn2", "vdsat_mpc1", "vdsat_mpc2", "vdsat_mnc1", "vdsat_mnc2", "rest_cm")
EDGES = ("swing_low_v", "swing_high_v", "swing_vpp")


class CheckError(Exception):
    """A deck that did not run or printed no usable figure."""


def figures(output, names):
    """The named 'name = number' figures of an ngspice log, each finite."""
    try:
        return spice.figures(output, names)
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None


def cascode_limit(values, vcm):
    """Differential level at which one output reaches xp - |vdsat| of its pmos cascode or the other output
    xn + vdsat of its nmos cascode, with both cascode sources held by their boosters; the smaller binds."""
    pmos = 2*(values["xp"] - values["vdsat_mpc"] - vcm)
    nmos = 2*(vcm - values["xn"] - values["vdsat_mnc"])
    if pmos <= nmos:
        return {"binding": "mpc", "level_v": pmos, "other_v": nmos}
    return {"binding": "mnc", "level_v": nmos, "other_v": pmos}


def bench_levels(output):
    """Level and gain in dB of the 21 levels that the bench echoes."""
    rows = re.findall(r"(?m)^level (\d+): (\S+) V, (\S+) dB", output)
    if len(rows) != 21:
        raise CheckError(f"bench printed {len(rows)} levels, not 21")
    return [(float(level), float(db)) for _, level, db in rows]


def run(netlist, corner, temp, folder):
    folder = Path(folder)
    bench = spice.run(spice.deck(BENCH.read_text(), corner, temp, [netlist]), folder / "swing")
    edges = figures(bench, EDGES)
    levels = bench_levels(bench)

    # ac point at the last level inside the upper edge
    level, level_db = max((row for row in levels if row[0] < edges["swing_high_v"]), key=lambda row: row[0])
    text = re.sub(r"(?m)^(\.param .*\blevel=)\S+", rf"\g<1>{level:.6f}", CHECK.read_text())
    check = spice.run(spice.deck(text, corner, temp, [netlist]), folder / "swing_check")
    rest = figures(check, REST)
    point = figures(check, ("ac_gain_db", "ac_level"))

    # outp rises above the rest level and outn falls for the upper edge, the other way round for the lower
    upper = cascode_limit({"xp": rest["xp2"], "vdsat_mpc": rest["vdsat_mpc2"], "xn": rest["xn1"],
                           "vdsat_mnc": rest["vdsat_mnc1"]}, rest["rest_cm"])
    lower = cascode_limit({"xp": rest["xp1"], "vdsat_mpc": rest["vdsat_mpc1"], "xn": rest["xn2"],
                           "vdsat_mnc": rest["vdsat_mnc2"]}, rest["rest_cm"])
    return {"rest": rest, "upper": upper, "lower": lower, "edges": edges, "level": level, "level_db": level_db,
            "point": point}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", type=Path, default=ROOT / "netlist/telescopic_ota.spice")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/decks/swing_check")
    arguments = parser.parse_args()
    try:
        found = run(arguments.include, arguments.corner, arguments.temp, arguments.folder)
    except (CheckError, spice.SpiceError) as error:
        sys.exit(f"swing_check: {error}")
    rest, upper, lower, edges = found["rest"], found["upper"], found["lower"], found["edges"]
    print(f"xp2 = {rest['xp2']:.4f}  |vdsat| of mpc2 = {rest['vdsat_mpc2']:.4f}  "
          f"xn1 = {rest['xn1']:.4f}  vdsat of mnc1 = {rest['vdsat_mnc1']:.4f}  common mode = {rest['rest_cm']:.4f}")
    print(f"upper: {upper['binding']} leaves saturation first at {upper['level_v']:+.4f} V "
          f"(the other cascode at {upper['other_v']:+.4f} V)")
    print(f"lower: {lower['binding']} leaves saturation first at {-lower['level_v']:+.4f} V "
          f"(the other cascode at {-lower['other_v']:+.4f} V)")
    print(f"hand_swing_vpp = {upper['level_v'] + lower['level_v']:.4f}")
    print(f"bench swing_low_v = {edges['swing_low_v']:.4f}  swing_high_v = {edges['swing_high_v']:.4f}  "
          f"swing_vpp = {edges['swing_vpp']:.4f}")
    print(f"upper edge past the hand level = {1000*(edges['swing_high_v'] - upper['level_v']):.1f} mV")
    print(f"gain at {found['level']:+.4f} V: bench {found['level_db']:.3f} dB, ac {found['point']['ac_gain_db']:.3f} dB "
          f"at {found['point']['ac_level']:+.4f} V")


if __name__ == "__main__":
    main()
