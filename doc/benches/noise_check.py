"""Thermal noise of the noise bench at 10 MHz against a hand figure from the operating point of the schematic."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import raw, spice  # noqa: E402

BENCH = ROOT / "benches/noise.spice"
RAW = "noise_check.raw"
FREQUENCY_HZ = 10e6
TOLERANCE = 0.30
BOLTZMANN = 1.380649e-23

# rnoia and rnoib, the same in every bin of nfet_01v8 and pfet_01v8 in the kit's models_fet.spice (tnoimod = 1)
KIT = {"nfet": (0.94, 0.26), "pfet": (0.69, 0.34)}

# per side: input device, load, the feed of each booster's level shifter and the shifter itself
DEVICES = {
    "input": ("xmni{}", "nfet"),
    "load": ("xmp{}", "pfet"),
    "feed_n": ("xmbn{}f", "pfet"),
    "feed_p": ("xmbp{}f", "nfet"),
    "shifter_n": ("xmbn{}s", "nfet"),
    "shifter_p": ("xmbp{}s", "pfet"),
}
QUANTITIES = ("gm", "gmbs", "gds", "id", "vdsat")

# one noise source per name, each ending in its kind: bsim4 devices, then resistors
GENERATORS = re.compile(r"^onoise[._].*(\.(rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|id|1overf|igs|igd|igb|corl)"
                        r"|_thermal|_1overf)$")
FLICKER = (".1overf", "_1overf")


class CheckError(Exception):
    """A check run that did not run or left no usable result."""


def probe_name(device, quantity):
    return f"{device}_{quantity}"


def check_deck(bench, probes=True):
    """The bench with the noise of every source kept, its spectrum written and the device figures printed."""
    text, count = re.subn(r"(?m)^(noise v\(outp,outn\) vsig .*\S)\s*$", r"\1 1", bench)
    if count != 1:
        raise CheckError("noise bench lacks its one noise line")
    text, count = re.subn(r"(?m)^setplot noise1$", f"setplot noise1\nset filetype=binary\nwrite {RAW}", text)
    if count != 1:
        raise CheckError("noise bench lacks its setplot noise1 line")
    if not probes:
        return text

    # device figures exist only on the schematic, where devices keep their names
    lines = []
    for pattern, kind in DEVICES.values():
        for side in (1, 2):
            device = pattern.format(side)
            for quantity in QUANTITIES:
                probe = f"@m.xdut.{device}.msky130_fd_pr__{kind}_01v8[{quantity}]"
                lines.append(f"let {probe_name(device, quantity)} = {probe}")
    names = " ".join(line.split()[1] for line in lines)
    return text.replace("\n.endc\n", "\n" + "\n".join(lines) + f"\nprint {names}\n.endc\n", 1)


def split(path, frequency_hz=FREQUENCY_HZ):
    """Input-referred total, thermal, flicker and wiring density at one frequency, in V/rtHz, from the raw file.

    The thermal part includes the wiring, the thermal noise of the extracted resistors."""
    try:
        plots = raw.read(path)
    except raw.RawError as error:
        raise CheckError(str(error)) from None
    plot = next((plot for plot in plots if "inoise_spectrum" in plot.data), None)
    if plot is None:
        raise CheckError(f"{path}: no noise spectrum")
    frequency = plot.data["frequency"].real
    index = np.flatnonzero(np.abs(frequency / frequency_hz - 1) < 1e-6)
    if len(index) != 1:
        raise CheckError(f"{path}: no single point at {frequency_hz / 1e6:g} MHz")
    index = index[0]
    total = plot.data["inoise_spectrum"].real[index]
    gain = plot.data["onoise_spectrum"].real[index] / total

    thermal = flicker = wiring = 0.0
    for name in plot.names:
        if not GENERATORS.match(name):
            continue
        share = (plot.data[name].real[index] / gain) ** 2
        if name.endswith(FLICKER):
            flicker += share
        else:
            thermal += share
            if name.startswith("onoise_r"):
                wiring += share
    if not np.isfinite(thermal + flicker) or abs(thermal + flicker - total ** 2) > 1e-3 * total ** 2:
        raise CheckError(f"{path}: the noise sources do not add up to the total at {frequency_hz / 1e6:g} MHz")
    return {"total": total, "thermal": np.sqrt(thermal), "flicker": np.sqrt(flicker), "wiring": np.sqrt(wiring)}


def gamma(kind, gm, gmbs, gds, current, vdsat):
    """Drain thermal noise over 4kT gm, from the kit's tnoimod = 1 equation with vdseff taken as vdsat."""
    rnoia, rnoib = KIT[kind]
    drive = gm + gmbs
    return ((rnoia * drive + gds) ** 2 - (rnoib * (drive + gds)) ** 2) * vdsat / (abs(current) * gm)


def hand(figures, temp):
    """Hand figure of the thermal noise in V/rtHz, and the share of each device in (V/rtHz)^2."""
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    shares = {}
    for side in (1, 2):
        def get(role, quantity):
            name = probe_name(DEVICES[role][0].format(side), quantity)
            if name not in figures:
                raise CheckError(f"check run printed no {name}")
            return figures[name]

        def noise(role):
            kind = DEVICES[role][1]
            return gamma(kind, *(get(role, quantity) for quantity in QUANTITIES)), get(role, "gm")

        # a feed's current passes the shifter into the cascode source while the booster holds the shifter's other
        # end, so the source also moves by i/(gm + gmbs) of the shifter, and gds of the device below adds to i
        transfer_n = 1 + get("input", "gds") / (get("shifter_n", "gm") + get("shifter_n", "gmbs"))
        transfer_p = 1 + get("load", "gds") / (get("shifter_p", "gm") + get("shifter_p", "gmbs"))
        gm_input = get("input", "gm")
        for role, transfer in (("input", 1), ("load", 1), ("feed_n", transfer_n), ("feed_p", transfer_p)):
            coefficient, gm = noise(role)
            shares[DEVICES[role][0].format(side)] = {
                "gamma": coefficient, "gm": gm, "transfer": transfer,
                "share": kt4 * coefficient * gm * transfer ** 2 / gm_input ** 2,
            }
    return np.sqrt(sum(entry["share"] for entry in shares.values())), shares


def within(hand_density, bench_density, tolerance=TOLERANCE):
    return abs(hand_density / bench_density - 1) <= tolerance


def run(netlist, corner, temp, folder, hand_check=True):
    text = spice.deck(check_deck(BENCH.read_text(), hand_check), corner, temp, [netlist])
    figures = spice.values(spice.run(text, folder))
    if "input_nv_rthz" not in figures:
        raise CheckError("check run printed no input_nv_rthz")
    parts = split(Path(folder) / RAW)
    if not hand_check:
        return figures, parts, None, {}
    density, shares = hand(figures, temp)
    return figures, parts, density, shares


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", type=Path, help="another netlist of the cell, for the split alone")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/decks/noise_check")
    arguments = parser.parse_args()
    netlist = arguments.include or ROOT / "netlist/telescopic_ota.spice"
    try:
        figures, parts, density, shares = run(netlist, arguments.corner, arguments.temp, arguments.folder,
                                              arguments.include is None)
    except (CheckError, spice.SpiceError) as error:
        sys.exit(f"noise_check: {error}")

    print(f"bench_nv_rthz = {figures['input_nv_rthz']:.4g}")
    print(f"bench_thermal_nv_rthz = {1e9 * parts['thermal']:.4g}")
    print(f"bench_flicker_nv_rthz = {1e9 * parts['flicker']:.4g}")
    print(f"bench_wiring_nv_rthz = {1e9 * parts['wiring']:.4g}")
    print(f"flicker_share_percent = {100 * parts['flicker'] ** 2 / parts['total'] ** 2:.3g}")
    if density is None:
        return

    print("device  gm (mS)  gamma  transfer  share (nV/rtHz)")
    for device, entry in shares.items():
        print(f"{device:7s} {1e3 * entry['gm']:8.3f} {entry['gamma']:6.3f} {entry['transfer']:9.3f} "
              f"{1e9 * np.sqrt(entry['share']):16.3f}")
    print(f"hand_thermal_nv_rthz = {1e9 * density:.4g}")
    print(f"hand_difference = {100 * (density / parts['thermal'] - 1):+.1f} %")
    if not within(density, parts["thermal"]):
        sys.exit(f"noise_check: hand and bench thermal noise differ by more than {100 * TOLERANCE:.0f} %")


if __name__ == "__main__":
    main()
