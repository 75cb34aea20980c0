"""Charts of the settling and finite-gain models as PNG, each with a note that names its source."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import spec  # noqa: E402
from .models import settling  # noqa: E402

CS = 1e-12
CF = 1e-12
CIN = 0.2e-12
COUT = 0.75e-12
VREF = 0.5
HOLD = -0.5
GM_ID = 14.5
TOLERANCE = 1e-3
TARGET = 6.5e-9
BITS_AFTER = 8
INL_BOUND = 0.25
TAIL_A = np.geomspace(0.1e-3, 1.2e-3, 241)
GAIN_DB = np.arange(40.0, 90.5, 0.5)
SIZE = (7.0, 4.6)
DPI = 100
NOTE = "written by make plots (polesize model-plots); the picture is generated, edit the plot code, not the picture"


def _save(figure, picture):
    # no software tag, so that the same inputs and matplotlib give the same bytes
    figure.savefig(picture, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def _settling(folder, cs, cf, vref, limit):
    beta = settling.feedback_factor(cs, cf, CIN)
    load = settling.effective_load(cs, cf, CIN, COUT)
    shared = settling.step_left(0.0, -1, HOLD, vref, cs, cf, CIN, COUT)
    slew = settling.tail_slew_rate(TAIL_A, load)
    tau = settling.time_constant(TAIL_A, beta, load, GM_ID)

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    for step, colour in ((shared, "tab:blue"), (1.0, "tab:red")):
        derived = settling.time(step, slew, tau, TOLERANCE)
        printed = settling.printed_time(step, slew, tau, TOLERANCE)
        axes.semilogy(TAIL_A * 1e3, derived * 1e9, color=colour, label=f"{step:.3f} V step, derived")
        axes.semilogy(TAIL_A * 1e3, printed * 1e9, color=colour, linestyle="--",
                      label=f"{step:.3f} V step, equation 3.11 as printed")
    axes.axhline(TARGET * 1e9, color="grey", linewidth=0.8, linestyle=":", label=f"{TARGET * 1e9:g} ns sizing target")
    if limit is not None:
        axes.axhline(limit * 1e9, color="black", linewidth=0.8, linestyle="-.",
                     label=f"{limit * 1e9:g} ns limit of the settling row")
    axes.set_xlabel("tail current (mA)")
    axes.set_ylabel(f"time to {TOLERANCE * 1e3:g} mV (ns)")
    axes.set_xlim(TAIL_A[0] * 1e3, TAIL_A[-1] * 1e3)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8)
    axes.set_title(f"settling against tail current, beta = {beta:.4f}, C_Leff = {load * 1e12:.4f} pF, "
                   f"g_m/I_D = {GM_ID:g} 1/V", fontsize=9)
    picture = folder / "settling_vs_tail.png"
    _save(figure, picture)

    note = folder / "settling_vs_tail.txt"
    reach = "the settling limit" if limit is None else f"the {limit * 1e9:g} ns limit of the specification's settling row"
    note.write_text(
        f"{NOTE}\n"
        f"{picture.name}: time for the differential output to come within {TOLERANCE * 1e3:g} mV of its final value "
        f"against the tail current, from {TAIL_A[0] * 1e3:g} to {TAIL_A[-1] * 1e3:g} mA,\n"
        f"for the {shared:.4f} V step that charge sharing leaves to the ota (D = -1, Vin = 0, {HOLD:g} V hold, "
        f"Vref = {vref:g} V) and for a 1 V step.\n"
        f"Solid lines are the slewing-then-linear model of polesize.models.settling (time), dashed lines solve the "
        f"middle segment of the thesis's equation 3.11 as printed (printed_time).\n"
        f"beta = {beta:.4f} and C_Leff = {load * 1e12:.4f} pF come from feedback_factor and effective_load with "
        f"Cs = {cs * 1e12:g} pF, Cf = {cf * 1e12:g} pF, Cin = {CIN * 1e12:g} pF and Cout = {COUT * 1e12:g} pF,\n"
        f"g_m/I_D = {GM_ID:g} 1/V for each input device carrying half the tail current. No bench points are drawn.\n"
        f"The {TARGET * 1e9:g} ns line is the sizing target of the plan (polesize-ota architecture, Sizing flow), not "
        f"a limit. It lies below {reach} to leave margin for what the layout adds and this model leaves out, the "
        f"wiring capacitance and resistance (doc/layout.md).\n")
    return [picture, note]


def _inl(folder, cs, cf, bits_after):
    from .models import finite_gain

    gains = 10 ** (GAIN_DB / 20)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    lines = []
    for parasitic, colour in ((0.0, "tab:blue"), (CIN, "tab:red")):
        ratios = {"cs": cs / cf, "cf": 1.0, "cp": parasitic / cf}
        inl = [finite_gain.inl_lsb(gain, bits_after, **ratios) for gain in gains]
        least = 20 * np.log10(finite_gain.least_gain(INL_BOUND, bits_after, **ratios))
        label = f"Cp = {parasitic * 1e12:g} pF"
        axes.semilogy(GAIN_DB, inl, color=colour, label=f"{label}, {INL_BOUND:g} LSB from {least:.1f} dB")
        axes.axvline(least, color=colour, linewidth=0.8, linestyle=":")
        lines.append(f"{label}: {INL_BOUND:g} LSB reached from {least:.2f} dB (least_gain)")
    axes.axhline(INL_BOUND, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("DC gain A0 (dB)")
    axes.set_ylabel(f"maximum |INL| (LSB of {bits_after + 1} bits)")
    axes.set_xlim(GAIN_DB[0], GAIN_DB[-1])
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8)
    axes.set_title(f"maximum INL against DC gain, stage and ideal {bits_after}-bit back end, Cs = {cs * 1e12:g} pF, "
                   f"Cf = {cf * 1e12:g} pF", fontsize=9)
    picture = folder / "inl_vs_gain.png"
    _save(figure, picture)

    note = folder / "inl_vs_gain.txt"
    note.write_text(
        f"{NOTE}\n"
        f"{picture.name}: maximum |INL| against the DC gain A0 of the ota, from {GAIN_DB[0]:g} to {GAIN_DB[-1]:g} dB "
        f"in {GAIN_DB[1] - GAIN_DB[0]:g} dB steps, in LSB of the stage and an ideal back end of {bits_after} bits "
        f"({bits_after + 1} bits in all),\n"
        f"from polesize.models.finite_gain (inl_lsb) with Cs = {cs * 1e12:g} pF and Cf = {cf * 1e12:g} pF, "
        f"without and with Cp = {CIN * 1e12:g} pF on the ota input.\n"
        + "".join(f"{line}\n" for line in lines))
    return [picture, note]


def write(folder, stage=None):
    """Write FOLDER/settling_vs_tail.png and FOLDER/inl_vs_gain.png, each with a .txt note, and return the paths.

    STAGE, a stage specification from polesize.spec.read, supplies Cs, Cf, the reference, the bits after the stage
    and the settling limit. Without it they are 1 pF, 1 pF, 0.5 V and 8, with no limit drawn. Cin and Cout stay at
    0.2 and 0.75 pF either way."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if stage is None:
        cs, cf, vref, bits_after, limit = CS, CF, VREF, BITS_AFTER, None
    else:
        cs, cf, vref, bits_after = stage.cs_f, stage.cf_f, stage.reference_v, stage.bits_after
        limit = _settling_limit(stage)
    return _settling(folder, cs, cf, vref, limit) + _inl(folder, cs, cf, bits_after)


def _settling_limit(stage):
    row = stage.limits.row("settling")
    if row.max is None or row.unit != "ns":
        raise spec.SpecError(f"{stage.limits.path}: the settling row holds no maximum in ns")
    return row.max * 1e-9
