"""gm/ID sweeps of the kit's 1.8 V devices in ngspice, one process per corner and temperature."""

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import gmid, raw, spice

LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8)
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.8, 0.025
VDS_STEP = 0.05
ASKED = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgd", "cdd", "capbd")
AC_HZ = 1e6

# ac points, a subset of the table's points, where the overlap part of the capacitances is measured
AC_VGS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
AC_VDS = (0.05, 0.2, 0.4, 0.8, 1.2, 1.8)
AC_VSB = (0.0, 0.4, 0.8)


def _steps(start, stop, step):
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 6)


VGS = tuple(_steps(VGS_START, VGS_STOP, VGS_STEP))


def _instance(kind, index):
    return f"m.x{kind[0]}{index}.msky130_fd_pr__{kind}_01v8"


def deck(corner, temp, widths):
    """The sweep deck: every length of both types in parallel on shared bias sources."""
    lines = [f"gm/ID sweep of nfet_01v8 and pfet_01v8 at {corner} {temp:g} C",
             spice.models(corner), f".temp {temp:g}",
             "vg g 0 0.9", "vd d 0 0.9", "vb b 0 0",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]

    # each device has its own zero-volt gate and drain sources, so the ac runs separate their currents
    saves = ["v(g)", "v(d)", "v(b)"]
    for kind, gate, drain, bulk in (("nfet", "g", "d", "b"), ("pfet", "gp", "dp", "bp")):
        tag = kind[0]
        for index, length in enumerate(LENGTHS_UM):
            lines += [f"vg{tag}{index} {gate} g{tag}{index} 0",
                      f"vd{tag}{index} {drain} d{tag}{index} 0",
                      f"x{tag}{index} d{tag}{index} g{tag}{index} 0 {bulk} sky130_fd_pr__{kind}_01v8 "
                      f"w={widths[kind]:g} l={length:g} nf=1"]
            saves += [f"@{_instance(kind, index)}[{name}]" for name in ASKED]
            saves += [f"vg{tag}{index}#branch", f"vd{tag}{index}#branch"]

    lines += [".control", "set filetype=binary", "save " + " ".join(saves)]
    for step, vsb in enumerate(VSB):
        lines += [f"alter vb dc={-vsb:g}",
                  f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP} vd {VDS_STEP} {VDS[-1]} {VDS_STEP}",
                  f"write sweep{step}.raw"]

    # the model's capacitances leave out the overlap part, which an ac run sees, driven on the gates, then the drains
    lines.append("set appendwrite")
    for vsb in AC_VSB:
        for vds in AC_VDS:
            for vgs in AC_VGS:
                lines += [f"alter vg dc={vgs:g}", f"alter vd dc={vds:g}", f"alter vb dc={-vsb:g}",
                          "alter @vg[acmag]=1", "alter @vd[acmag]=0", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "write ac.raw",
                          "alter @vg[acmag]=0", "alter @vd[acmag]=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", "write ac.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def _one(plots, path, name):
    if len(plots) != 1:
        raise gmid.GmidError(f"{path}: {len(plots)} plots where one was written")
    try:
        return plots[0][name]
    except KeyError as error:
        raise gmid.GmidError(f"{path}: {error.args[0]}") from None


def _grid(folder, step, vsb):
    """A function giving each vector of the sweep at one V_SB as an array [V_DS, V_GS] on the table's V_DS points."""
    path = folder / f"sweep{step}.raw"
    plots = raw.read(path)
    vg, vd, vb = (_one(plots, path, f"v({node})") for node in ("g", "d", "b"))
    sweep_vds = _steps(VDS_STEP, VDS[-1], VDS_STEP)
    shape = (len(sweep_vds), len(VGS))
    if vg.size != shape[0] * shape[1]:
        raise gmid.GmidError(f"{path}: {vg.size} points where the sweep has {shape[0] * shape[1]}")
    vg, vd = vg.reshape(shape), vd.reshape(shape)
    if (np.abs(vg - np.array(VGS)[None, :]).max() > 1e-6 or np.abs(vd - sweep_vds[:, None]).max() > 1e-6
            or np.abs(vb + vsb).max() > 1e-6):
        raise gmid.GmidError(f"{path}: the swept voltages are not the table's grid")
    rows = [int(np.flatnonzero(np.isclose(sweep_vds, value))[0]) for value in VDS]
    return lambda name: _one(plots, path, name).reshape(shape)[rows, :]


def _resample(array, coarse, fine, axis):
    """ARRAY along AXIS, given at the points COARSE, taken linearly at the points FINE."""
    upper = np.clip(np.searchsorted(coarse, fine, side="right"), 1, len(coarse) - 1)
    lower = upper - 1
    weight = (np.asarray(fine) - np.asarray(coarse)[lower]) / (np.asarray(coarse)[upper] - np.asarray(coarse)[lower])
    shape = [1] * array.ndim
    shape[axis] = len(fine)
    weight = weight.reshape(shape)
    return np.take(array, lower, axis=axis) * (1 - weight) + np.take(array, upper, axis=axis) * weight


def _ac_totals(folder, kind):
    """Gate, gate-drain and drain capacitance of each length at the ac points, as [L, V_SB, V_DS, V_GS] arrays."""
    path = folder / "ac.raw"
    plots = raw.read(path)
    count = len(AC_VSB) * len(AC_VDS) * len(AC_VGS)
    if len(plots) != 2 * count:
        raise gmid.GmidError(f"{path}: {len(plots)} ac plots where the deck writes {2 * count}")
    tag = kind[0]
    sign = 1.0 if kind == "nfet" else -1.0
    omega = 2 * math.pi * AC_HZ
    shape = (len(LENGTHS_UM), len(AC_VSB), len(AC_VDS), len(AC_VGS))
    totals = {name: np.zeros(shape) for name in ("cgg", "cgd", "cdd")}
    for number in range(count):
        place = np.unravel_index(number, shape[1:])
        gate, drain = plots[2 * number], plots[2 * number + 1]
        for index in range(len(LENGTHS_UM)):
            where = (index,) + place
            try:
                totals["cgg"][where] = sign * complex(gate[f"vg{tag}{index}#branch"][0]).imag / omega
                totals["cgd"][where] = -sign * complex(drain[f"vg{tag}{index}#branch"][0]).imag / omega
                totals["cdd"][where] = sign * complex(drain[f"vd{tag}{index}#branch"][0]).imag / omega
            except KeyError as error:
                raise gmid.GmidError(f"{path}: {error.args[0]}") from None
    return totals


def collect(folder, widths):
    """Table arrays of one corner and temperature from the raw files of its run folder."""
    folder = Path(folder)
    shape = (len(LENGTHS_UM), len(VSB), len(VDS), len(VGS))
    grids = [_grid(folder, step, vsb) for step, vsb in enumerate(VSB)]
    picks = [[VSB.index(value) for value in AC_VSB], [VDS.index(value) for value in AC_VDS],
             [VGS.index(value) for value in AC_VGS]]
    arrays = {}
    for kind in gmid.KINDS:
        values = {name: np.zeros(shape) for name in gmid.QUANTITIES + ("capbd",)}
        for step, grid in enumerate(grids):
            for index in range(len(LENGTHS_UM)):
                asked = {name: grid(f"@{_instance(kind, index)}[{name}]") for name in ASKED}
                values["id"][index, step] = asked["id"]
                values["gm"][index, step] = asked["gm"]
                values["gds"][index, step] = asked["gds"]
                values["gmb"][index, step] = asked["gmbs"]
                values["vth"][index, step] = asked["vth"]
                values["cgg"][index, step] = asked["cgg"]
                values["cgd"][index, step] = -asked["cgd"]
                values["cdd"][index, step] = asked["cdd"]
                values["capbd"][index, step] = asked["capbd"]
        values["cdd"] += values.pop("capbd")

        # the part the ac run sees beyond the model's own figures varies slowly, so it is spread linearly
        for name, total in _ac_totals(folder, kind).items():
            intrinsic = values[name][:, picks[0]][:, :, picks[1]][:, :, :, picks[2]]
            rest = total - intrinsic
            for axis, (coarse, fine) in enumerate(((AC_VSB, VSB), (AC_VDS, VDS), (AC_VGS, VGS)), start=1):
                rest = _resample(rest, coarse, fine, axis)
            values[name] += rest

        for name, value in values.items():
            arrays[f"{kind}_{name}"] = value.astype(np.float32)
        arrays[f"{kind}_width_um"] = np.float64(widths[kind])
    arrays["l_um"] = np.array(LENGTHS_UM)
    arrays["vsb"] = np.array(VSB)
    arrays["vds"] = np.array(VDS)
    arrays["vgs"] = np.array(VGS)
    return arrays


def simulator():
    """The first line in which ngspice names its version."""
    if shutil.which("ngspice") is None:
        raise spice.SpiceError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if not found:
        raise spice.SpiceError("ngspice -v printed no version")
    return found.group(0)


def table(corner, temp, widths, work, made_by, version):
    """Sweep one corner and temperature in its own folder and return the table's arrays."""
    folder = Path(work) / f"{corner}_{temp:g}"
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(corner, temp, widths), folder)
    arrays = collect(folder, widths)
    arrays.update(gmid.labels(corner, temp, made_by, version))
    return arrays


def build(points, widths, out, work, made_by, jobs=1):
    """Write the table of every (corner, temperature) point under OUT, JOBS ngspice processes at a time."""
    version = simulator()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    def one(point):
        corner, temp = point
        arrays = table(corner, temp, widths, work, made_by, version)
        path = out / gmid.filename(corner, temp)
        gmid.write(path, arrays)
        return path

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, points))
