"""gm/ID tables of the kit's 1.8 V devices and their lookup.

A table holds one finger of the unit width per type, at one corner and temperature. Voltages are magnitudes,
so a pfet's V_GS, V_DS and V_SB are its V_SG, V_SD and V_BS.
"""

import io
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FORMAT = 1
KINDS = ("nfet", "pfet")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth")
AXES = ("l_um", "vsb", "vds", "vgs")
LABELS = ("format", "kit", "library", "corner", "temp", "made_by", "simulator")
DATA = Path("data/gmid")
KIT = "sky130"
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
EDGE = 1e-9


class GmidError(Exception):
    """A table that is missing or unusable, or a lookup outside a table."""


def filename(corner, temp):
    return f"{corner}_{temp:g}.npz"


def labels(corner, temp, made_by, simulator):
    return {"format": np.int64(FORMAT), "kit": np.array(KIT), "library": np.array(LIBRARY),
            "corner": np.array(corner), "temp": np.float64(temp), "made_by": np.array(made_by),
            "simulator": np.array(simulator)}


def write(path, arrays):
    """Write ARRAYS as a compressed .npz whose bytes depend on the arrays only."""
    path = Path(path)
    partial = path.with_suffix(".npz.tmp")
    with zipfile.ZipFile(partial, "w", zipfile.ZIP_DEFLATED) as archive:
        for name in sorted(arrays):
            buffer = io.BytesIO()
            np.lib.format.write_array(buffer, np.asarray(arrays[name]), allow_pickle=False)
            entry = zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0))
            entry.compress_type = zipfile.ZIP_DEFLATED
            entry.external_attr = 0o644 << 16
            archive.writestr(entry, buffer.getvalue(), compresslevel=9)
    partial.replace(path)
    return path


@dataclass(frozen=True)
class Point:
    """A device at one bias, with figures per um of width where they scale with it."""

    kind: str
    l_um: float
    vgs: float
    vds: float
    vsb: float
    gm_id: float
    id_per_um: float
    gm_per_um: float
    gds_per_um: float
    gmb_per_um: float
    cgg_per_um: float
    cgd_per_um: float
    cdd_per_um: float
    vth: float

    @property
    def gm_gds(self):
        return self.gm_per_um / self.gds_per_um

    @property
    def ft_hz(self):
        return self.gm_per_um / (2 * math.pi * self.cgg_per_um)

    @property
    def headroom_v(self):
        """2/(gm/ID), the V_DSAT of square-law strong inversion and about 4 kT/q in weak inversion."""
        return 2 / self.gm_id


def _weights(axis, value, name, unit, scale="cubic"):
    """Indices and weights that interpolate AXIS at VALUE, refusing a value outside it.

    "cubic" is four-point Lagrange interpolation, whose stencil moves inward at the ends of the axis, and "log" is
    linear in the logarithm of the axis.
    """
    low, high = axis[0], axis[-1]
    if not math.isfinite(value) or value < low - EDGE or value > high + EDGE:
        raise GmidError(f"{name} = {value:g} {unit} is outside the table, which spans {low:g} to {high:g} {unit}")
    value = min(max(value, low), high)
    upper = min(max(int(np.searchsorted(axis, value, side="right")), 1), len(axis) - 1)
    lower = upper - 1
    if scale == "log":
        weight = (math.log(value) - math.log(axis[lower])) / (math.log(axis[upper]) - math.log(axis[lower]))
        return [(lower, 1 - weight), (upper, weight)]
    if len(axis) < 4:
        weight = (value - axis[lower]) / (axis[upper] - axis[lower])
        return [(lower, 1 - weight), (upper, weight)]
    first = min(max(lower - 1, 0), len(axis) - 4)
    stencil = range(first, first + 4)
    found = []
    for index in stencil:
        weight = 1.0
        for other in stencil:
            if other != index:
                weight *= (value - axis[other]) / (axis[index] - axis[other])
        found.append((index, weight))
    return found


class Device:
    """One type's table at one corner and temperature."""

    def __init__(self, kind, width_um, axes, values, corner, temp):
        self.kind = kind
        self.width_um = width_um
        self.corner = corner
        self.temp = temp
        self.l_um, self.vsb, self.vds, self.vgs = (np.asarray(axes[name], dtype=float) for name in AXES)
        current = np.asarray(values["id"], dtype=float)

        # ln ID and the ratios to ID are near linear in V_GS in weak inversion, where ID itself is exponential
        self.curves = {"ln_id": np.log(current)}
        for name in ("gm", "gds", "gmb"):
            self.curves[f"{name}_id"] = np.asarray(values[name], dtype=float) / current
        for name in ("cgg", "cgd", "cdd", "vth"):
            self.curves[name] = np.asarray(values[name], dtype=float)

    def _curves(self, l_um, vds, vsb):
        """Every curve against V_GS at one length, V_DS and V_SB."""
        blend = {name: np.zeros(len(self.vgs)) for name in self.curves}
        # the model changes bin at several table lengths, where a smooth fit across the kink would ring
        for i, wi in _weights(self.l_um, l_um, "L", "um", "log"):
            for j, wj in _weights(self.vsb, vsb, "V_SB", "V"):
                for k, wk in _weights(self.vds, vds, "V_DS", "V"):
                    weight = wi * wj * wk
                    if weight == 0:
                        continue
                    for name, array in self.curves.items():
                        blend[name] += weight * array[i, j, k]
        return blend

    def _point(self, curves, vgs, l_um, vds, vsb):
        stencil = _weights(self.vgs, vgs, "V_GS", "V")
        at = {name: sum(weight * curve[index] for index, weight in stencil) for name, curve in curves.items()}
        current = math.exp(at["ln_id"]) / self.width_um
        return Point(self.kind, l_um, vgs, vds, vsb, at["gm_id"], current, at["gm_id"] * current,
                     at["gds_id"] * current, at["gmb_id"] * current, at["cgg"] / self.width_um,
                     at["cgd"] / self.width_um, at["cdd"] / self.width_um, at["vth"])

    def at_vgs(self, vgs, l_um, vds, vsb=0.0):
        return self._point(self._curves(l_um, vds, vsb), vgs, l_um, vds, vsb)

    def sweep(self, l_um, vds, vsb=0.0):
        """Figures at every V_GS point of the table, as arrays, per um of width where they scale with it."""
        curves = self._curves(l_um, vds, vsb)
        current = np.exp(curves["ln_id"]) / self.width_um
        gm = curves["gm_id"] * current
        return {"vgs": self.vgs.copy(), "gm_id": curves["gm_id"], "id_per_um": current,
                "gm_gds": curves["gm_id"] / curves["gds_id"],
                "ft_hz": gm / (2 * math.pi * curves["cgg"] / self.width_um)}

    def gm_id_span(self, l_um, vds, vsb=0.0):
        """The least and the greatest gm/ID that at_gm_id can give at one length, V_DS and V_SB."""
        ratio = self._curves(l_um, vds, vsb)["gm_id"]
        return float(ratio.min()), float(ratio.max())

    def at_gm_id(self, gm_id, l_um, vds, vsb=0.0):
        """The bias at which the device has the given gm/ID, taking the highest V_GS where several give it.

        The kit's pfet model has a bump in gm/ID in moderate inversion, so one gm/ID can be reached at up to
        three V_GS. The highest is the most strongly inverted of them and is the one that is returned.
        """
        curves = self._curves(l_um, vds, vsb)
        ratio = curves["gm_id"]
        low, high = float(ratio.min()), float(ratio.max())
        if not math.isfinite(gm_id) or gm_id > high + EDGE or gm_id < low - EDGE:
            raise GmidError(f"gm/ID = {gm_id:g} 1/V is outside the table at L = {l_um:g} um, V_DS = {vds:g} V, "
                            f"V_SB = {vsb:g} V, which spans {low:.4g} to {high:.4g} 1/V")
        target = min(max(gm_id, low), high)
        index = _highest_crossing(ratio, target)

        # refine on the cubic curve between the two grid points, which it passes through
        below, above = self.vgs[index], self.vgs[index + 1]
        rising = ratio[index + 1] > ratio[index]
        for _ in range(50):
            middle = (below + above) / 2
            value = sum(share * ratio[point] for point, share in _weights(self.vgs, middle, "V_GS", "V"))
            if (value < target) == rising:
                below = middle
            else:
                above = middle
        return self._point(curves, (below + above) / 2, l_um, vds, vsb)


def _highest_crossing(ratio, target):
    """The start of the last segment of RATIO that holds TARGET."""
    for index in range(len(ratio) - 2, -1, -1):
        if min(ratio[index], ratio[index + 1]) <= target <= max(ratio[index], ratio[index + 1]):
            return index
    raise GmidError(f"gm/ID = {target:g} 1/V lies on no segment of the curve")


@dataclass
class Tables:
    corner: str
    temp: float
    path: Path
    devices: dict

    def __getitem__(self, kind):
        if kind not in self.devices:
            raise GmidError(f"{self.path}: no table of {kind!r}; the types are {', '.join(KINDS)}")
        return self.devices[kind]


def _check(path, data):
    missing = [name for name in LABELS + AXES if name not in data]
    missing += [f"{kind}_{name}" for kind in KINDS for name in QUANTITIES + ("width_um",) if f"{kind}_{name}" not in data]
    if missing:
        raise GmidError(f"{path}: not a gm/ID table, it lacks {', '.join(missing)}")
    if int(data["format"]) != FORMAT:
        raise GmidError(f"{path}: table format {int(data['format'])}, this tool reads format {FORMAT}")
    if str(data["kit"]) != KIT:
        raise GmidError(f"{path}: table of kit {str(data['kit'])!r}, not {KIT}")

    axes = {name: np.asarray(data[name], dtype=float) for name in AXES}
    for name, axis in axes.items():
        if axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
            raise GmidError(f"{path}: axis {name} is not a rising list of numbers")
    shape = tuple(len(axes[name]) for name in AXES)
    for kind in KINDS:
        for name in QUANTITIES:
            array = data[f"{kind}_{name}"]
            if array.shape != shape:
                raise GmidError(f"{path}: {kind}_{name} has shape {array.shape}, the axes give {shape}")
            if not np.all(np.isfinite(array)):
                raise GmidError(f"{path}: {kind}_{name} holds NaN or infinite values")
        if not np.all(data[f"{kind}_id"] > 0):
            raise GmidError(f"{path}: {kind}_id is not positive everywhere")
        width = float(data[f"{kind}_width_um"])
        if not math.isfinite(width) or width <= 0:
            raise GmidError(f"{path}: {kind}_width_um is {width}")
    return axes


def read(path):
    """A table file, checked whole."""
    path = Path(path)
    if not path.exists():
        raise GmidError(f"{path}: no such gm/ID table; 'polesize gmid' writes it")
    try:
        with np.load(path, allow_pickle=False) as archive:
            data = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zipfile.LargeZipFile) as error:
        raise GmidError(f"{path}: not a readable gm/ID table ({type(error).__name__}: {error})") from None
    axes = _check(path, data)
    corner, temp = str(data["corner"]), float(data["temp"])
    devices = {kind: Device(kind, float(data[f"{kind}_width_um"]), axes,
                            {name: data[f"{kind}_{name}"] for name in QUANTITIES}, corner, temp)
               for kind in KINDS}
    return Tables(corner, temp, path, devices)


def load(corner, temp, folder=DATA):
    """The table of one corner and temperature from FOLDER, which must say that it is that point."""
    path = Path(folder) / filename(corner, temp)
    tables = read(path)
    if tables.corner != corner or tables.temp != float(temp):
        raise GmidError(f"{path}: holds {tables.corner} at {tables.temp:g} C, not {corner} at {temp:g} C")
    return tables
