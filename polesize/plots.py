"""gm/ID charts of a table as PNG, each with a note that names its source."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import gmid  # noqa: E402

VDS = 0.4
VSB = 0.0
GM_ID_LEAST = 3.0
ID_LEAST_A_PER_UM = 1e-9
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def _chart(device, source):
    figure, axes = plt.subplots(1, 3, figsize=(13.5, 4.4), dpi=100, layout="constrained")
    colours = plt.get_cmap("viridis")
    for number, length in enumerate(device.l_um):
        curve = device.sweep(length, VDS, VSB)
        keep = (curve["gm_id"] >= GM_ID_LEAST) & (curve["id_per_um"] >= ID_LEAST_A_PER_UM)
        colour = colours(number / max(1, len(device.l_um) - 1))
        label = f"L = {length:g} um"
        axes[0].semilogy(curve["gm_id"][keep], curve["id_per_um"][keep] * 1e6, color=colour, label=label)
        axes[1].plot(curve["gm_id"][keep], curve["gm_gds"][keep], color=colour, label=label)
        axes[2].semilogy(curve["gm_id"][keep], curve["ft_hz"][keep] / 1e9, color=colour, label=label)

    for axis, name in zip(axes, ("I_D/W (uA/um)", "g_m/g_ds", "f_T (GHz)")):
        axis.set_xlabel("g_m/I_D (1/V)")
        axis.set_ylabel(name)
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes[1].legend(fontsize=8, loc="upper left")
    kind = device.kind
    figure.suptitle(f"{MODELS[kind]}, one finger {device.width_um:g} um wide, {device.corner} {device.temp:g} C, "
                    f"|V_DS| = {VDS:g} V, |V_SB| = {VSB:g} V ({source})", fontsize=10)
    return figure


def write(table_path, folder):
    """The chart of each type in TABLE_PATH as FOLDER/gmid_KIND_CORNER_TEMP.png, with a .txt note beside it."""
    table_path = Path(table_path)
    tables = gmid.read(table_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for kind in gmid.KINDS:
        device = tables[kind]
        stem = f"gmid_{kind}_{tables.corner}_{tables.temp:g}"
        figure = _chart(device, table_path.as_posix())
        picture = folder / f"{stem}.png"
        # no software tag, so that the same table and matplotlib give the same bytes
        figure.savefig(picture, metadata={"Software": None})
        plt.close(figure)
        note = folder / f"{stem}.txt"
        note.write_text(
            f"written by make plots (polesize plot {table_path.as_posix()}); edit the plot code, not the picture\n"
            f"{picture.name}: I_D/W, g_m/g_ds and f_T against g_m/I_D of {MODELS[kind]} from {table_path.as_posix()},\n"
            f"one finger {device.width_um:g} um wide at {tables.corner} {tables.temp:g} C, |V_DS| = {VDS:g} V and "
            f"|V_SB| = {VSB:g} V, one curve for each table length from {device.l_um[0]:g} to {device.l_um[-1]:g} um,\n"
            f"over g_m/I_D from {GM_ID_LEAST:g} 1/V up, where I_D/W is at least {ID_LEAST_A_PER_UM * 1e9:g} nA/um.\n"
            f"f_T is g_m/(2 pi C_gg) with the overlap capacitance.\n")
        written += [picture, note]
    return written
