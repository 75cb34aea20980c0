"""Voltage on the CMFB's C2 against its DC relation through the first periods of the mdac bench, with and without
a change of residue sign between the held phi1 and the amplify phase."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from polesize import spice  # noqa: E402

BENCH = ROOT / "benches/mdac.spice"
FIGURES = ("s_phi1_mv", "s_phi2_mv", "cm_phi1_mv", "cm_phi2_mv", "input_dip_mv")

# s is the voltage on c2 against the dc relation cmfb = cmref + common mode - vcm, read 0.1 ns before phi1e falls
# in the second phi1, at the end of the first amplify phase, and the least input common mode of the phase change.
# The bench's own measures follow no more, because a held residue of +0.5 V leaves no step for them
MEASURES = """let s = v(cmfb) - v(xdut.cmref) - (v(outp) + v(outn))/2 + vcm
let common = (v(outp) + v(outn))/2
let input = (v(xinp) + v(xinn))/2
let tphi1 = 1.5*tper - 0.7n
let tphi2 = tper - 0.45n
let tfrom = tper/2 - 1n
let tto = tper/2 + 1n
meas tran s_phi1 find s at=$&tphi1
meas tran s_phi2 find s at=$&tphi2
meas tran cm_phi1 find common at=$&tphi1
meas tran cm_phi2 find common at=$&tphi2
meas tran input_low min input from=$&tfrom to=$&tto
let s_phi1_mv = 1000*s_phi1
let s_phi2_mv = 1000*s_phi2
let cm_phi1_mv = 1000*(cm_phi1 - vcm)
let cm_phi2_mv = 1000*(cm_phi2 - vcm)
let input_dip_mv = 1000*(input_low - vcm)
print s_phi1_mv s_phi2_mv cm_phi1_mv cm_phi2_mv input_dip_mv
quit 0
"""


class StudyError(Exception):
    """A bench without one of the lines this study edits."""


def study_deck(bench, vhold):
    """The mdac bench with cmfb, cmref and the ota inputs saved, the study's figures in place of its own after the
    run, and the held residue set to vhold."""
    text, saves = re.subn(r"(?m)^save v\(outp\) v\(outn\)", "save v(cmfb) v(xdut.cmref) v(xinp) v(xinn) v(outp) v(outn)",
                          bench)
    text, runs = re.subn(r"(?m)^run$", "run\n" + MEASURES.rstrip("\n"), text)
    text, holds = re.subn(r"(?m)^(\.param .*\bvhold=)\S+", rf"\g<1>{vhold:g}", text)
    if (saves, runs, holds) != (1, 1, 1):
        raise StudyError(f"{BENCH.name} lacks one of its save, run and vhold lines")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", type=Path, default=ROOT / "build/extracted/telescopic_ota.spice")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/decks/mdac_common_mode")
    arguments = parser.parse_args()
    print(f"# {arguments.corner} {arguments.temp:g} C, {arguments.include.name}; mV")
    print("| held residue | s, end of phi1 | s, end of phi2 | common mode, phi1 | common mode, phi2 | input common mode, least |")
    print("|---|---|---|---|---|---|")
    for vhold in (-0.5, 0.5):
        try:
            deck = spice.deck(study_deck(BENCH.read_text(), vhold), arguments.corner, arguments.temp,
                              [arguments.include])
            found = spice.figures(spice.run(deck, arguments.folder / f"hold_{vhold:+g}"), FIGURES)
        except (StudyError, spice.SpiceError) as error:
            sys.exit(f"mdac_common_mode: {error}")
        print(f"| {vhold:+g} V | " + " | ".join(f"{found[name]:+.2f}" for name in FIGURES) + " |")


if __name__ == "__main__":
    main()
