"""Chart of the measured phase of the mdac bench at every point of a signoff run.

    build/venv/bin/python doc/benches/mdac_plot.py build/signoff/telescopic_ota/spec/mdac --out doc/figures

Reads POINT/mdac.raw under the run folder, writes mdac_step.png with its note mdac_step.txt, and prints a table of
the step at each point: the move of the output in the first 0.2 ns (charge sharing and the start of the slew), the overshoot and its time, the first entry into a
10 mV band and the settling time into the 1 mV band.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mdac_post  # noqa: E402
from polesize import raw, waveform  # noqa: E402

NS = 1e-9
BOOSTERS = ("gn1", "gn2", "gp1", "gp2")


def point_key(folder):
    corner, _, temp = folder.name.partition("_temp_")
    return ("tt", "ss", "ff").index(corner) if corner in ("tt", "ss", "ff") else 9, float(temp or 0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", type=Path, help="folder with one subfolder per point, each holding mdac.raw")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/figures")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = sorted((folder for folder in arguments.runs.iterdir() if (folder / "mdac.raw").is_file()), key=point_key)
    if not points:
        sys.exit(f"mdac_plot: no POINT/mdac.raw under {arguments.runs}")

    figure, (step, error, booster) = plt.subplots(3, 1, figsize=(8, 10), sharex=True)
    print("| point | move in the first 0.2 ns (mV) | overshoot (mV) | peak (ns) | within 10 mV (ns) | within 1 mV (ns) |")
    print("|---|---|---|---|---|---|")
    for index, folder in enumerate(points):
        try:
            time, outp, outn, phi2, *nodes = waveform.transient(
                folder / "mdac.raw", "v(outp)", "v(outn)", "v(phi2)", *(f"v(xdut.{name})" for name in BOOSTERS))
            edge = waveform.last_rise(time, phi2, mdac_post.CLOCK_MID)
        except (raw.RawError, waveform.WaveformError) as fault:
            sys.exit(f"mdac_plot: {fault}")
        vdiff = outp - outn
        final = np.interp(time[-1] - mdac_post.FINAL_LEAD, time, vdiff)
        before = np.interp(edge - 0.1 * NS, time, vdiff)
        jump = np.interp(edge + 0.2 * NS, time, vdiff) - before
        later = time > edge
        peak = time[later][np.argmax(vdiff[later])] - edge
        try:
            within_10 = waveform.settling_time(time, vdiff, edge, 10e-3, final=final)
            within_1 = waveform.settling_time(time, vdiff, edge, 1e-3, final=final)
        except waveform.WaveformError as fault:
            sys.exit(f"mdac_plot: {folder}: {fault}")
        overshoot = waveform.overshoot(time, vdiff, edge, final=final)
        print(f"| {folder.name.replace('_temp_', ' ')} C | {jump * 1e3:.1f} | {overshoot * 1e3:.1f} | {peak / NS:.2f} | "
              f"{within_10 / NS:.2f} | {within_1 / NS:.2f} |")
        shown = time >= edge - 1 * NS
        after = (time[shown] - edge) / NS
        colour = f"C{index}"
        label = folder.name.replace("_temp_", " ") + " C"
        step.plot(after, vdiff[shown], color=colour, label=label)
        error.semilogy(after, np.maximum(np.abs(vdiff[shown] - final), 1e-7) * 1e3, color=colour, linewidth=0.8)
        for node, values in zip(BOOSTERS, nodes):
            booster.plot(after, values[shown], color=colour, linewidth=0.8, linestyle="-" if node[1] == "n" else "--")

    error.axhline(1, color="black", linewidth=0.8)
    error.text(19.5, 1.3, "1 mV band", horizontalalignment="right")
    step.set_ylabel("v(outp) - v(outn) (V)")
    error.set_ylabel("distance from the settled value (mV)")
    error.set_ylim(1e-4, 2e3)
    booster.set_ylabel("booster outputs (V)\nsolid gn1, gn2, dashed gp1, gp2")
    booster.set_xlabel("time after the rising phi2 edge of the measured phase (ns)")
    booster.set_xlim(-1, 20)
    step.legend(fontsize=7, ncol=3)
    for axis in (step, error, booster):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()

    arguments.out.mkdir(parents=True, exist_ok=True)
    picture = arguments.out / "mdac_step.png"
    figure.savefig(picture, dpi=90, metadata={"Software": None})
    note = arguments.out / "mdac_step.txt"
    source = arguments.runs.resolve().relative_to(ROOT) if arguments.runs.resolve().is_relative_to(ROOT) else arguments.runs
    note.write_text(f"written by doc/benches/mdac_plot.py {source.as_posix()} --out {arguments.out.as_posix()}\n"
                    "The measured phase of the mdac bench on the extracted RC netlist at every point of the run: the "
                    "differential output, its distance from the settled value with the 1 mV band, and the four "
                    "booster outputs.\n")
    print(f"wrote {picture}")
    print(f"wrote {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
