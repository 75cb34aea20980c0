"""Settling time of the mdac testbench computed again with NumPy from $SIGNOFF_DIR/mdac.raw, beside ngspice's .meas."""

import os
import sys
from pathlib import Path

import numpy as np

from polesize import raw, waveform

NS = 1e-9
BAND = 1e-3
CLOCK_MID = 0.9

# the deck reads its final value this long before the end of the run
FINAL_LEAD = 0.1e-9


def settle_ns(path):
    time, outp, outn, phi2 = waveform.transient(path, "v(outp)", "v(outn)", "v(phi2)")
    vdiff = outp - outn

    try:
        edge = waveform.last_rise(time, phi2, CLOCK_MID)
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"{path}: v(phi2): {error}") from None

    instant = time[-1] - FINAL_LEAD
    if edge >= instant:
        raise waveform.WaveformError(f"{path}: the last rising edge of v(phi2) at {edge:g} s is not before "
                                     f"the final value at {instant:g} s")
    final = float(np.interp(instant, time, vdiff))

    try:
        settled = waveform.settling_time(time, vdiff, edge, BAND, final=final)
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"{path}: v(outp) - v(outn): {error}") from None
    return settled / NS


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("mdac_post: SIGNOFF_DIR is not set")
    folder = Path(folder)

    try:
        numpy_ns = settle_ns(folder / "mdac.raw")
        meas_ns = waveform.logged_value(folder / "run.log", "settle_ns")
    except (raw.RawError, waveform.WaveformError) as error:
        sys.exit(f"mdac_post: {error}")

    print(f"settle_numpy_ns = {numpy_ns:.6e}")
    print(f"settle_gap_ns = {numpy_ns - meas_ns:.6e}")


if __name__ == "__main__":
    main()
