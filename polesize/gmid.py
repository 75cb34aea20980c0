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


def _inside(axis, value, name, unit):
    """VALUE, moved onto AXIS where it lies within rounding of an end, or an error naming the axis and its span."""
    low, high = axis[0], axis[-1]
    if not math.isfinite(value) or value < low - EDGE or value > high + EDGE:
        raise GmidError(f"{name} = {value:g} {unit} is outside the table, which spans {low:g} to {high:g} {unit}")
    return min(max(value, low), high)


def _hermite(values, points, value):
    """VALUES along their first axis, given at POINTS, taken at VALUE.

    The curve is a cubic Hermite one through every point, with the slopes of Fritsch and Carlson: the weighted
    harmonic mean of the two secants at a point, and zero where they differ in sign. It cannot overshoot between
    two points, which a Lagrange cubic does across the knee between triode and saturation.
    """
    count = len(points)
    upper = min(max(int(np.searchsorted(points, value, side="right")), 1), count - 1)
    lower = upper - 1
    steps = np.diff(points)
    secants = np.diff(values, axis=0) / steps.reshape((-1,) + (1,) * (values.ndim - 1))

    def slope(node):
        if node == 0:
            return secants[0]
        if node == count - 1:
            return secants[-1]
        left, right = secants[node - 1], secants[node]
        before, after = steps[node - 1], steps[node]
        first, second = 2 * after + before, after + 2 * before
        same = left * right > 0
        safe_left = np.where(same, left, 1.0)
        safe_right = np.where(same, right, 1.0)
        return np.where(same, (first + second) / (first / safe_left + second / safe_right), 0.0)

    width = points[upper] - points[lower]
    t = (value - points[lower]) / width
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * values[lower] + (t ** 3 - 2 * t ** 2 + t) * width * slope(lower)
            + (3 * t ** 2 - 2 * t ** 3) * values[upper] + (t ** 3 - t ** 2) * width * slope(upper))


def _lagrange(values, points, value):
    """VALUES along their first axis, given at POINTS, taken at VALUE by a four-point Lagrange cubic.

    The four points are the two either side of VALUE, moved inward at the ends of the axis.
    """
    count = len(points)
    upper = min(max(int(np.searchsorted(points, value, side="right")), 1), count - 1)
    lower = upper - 1
    if count < 4:
        weight = (value - points[lower]) / (points[upper] - points[lower])
        return (1 - weight) * values[lower] + weight * values[upper]
    first = min(max(lower - 1, 0), count - 4)
    stencil = range(first, first + 4)
    total = 0.0
    for index in stencil:
        weight = 1.0
        for other in stencil:
            if other != index:
                weight *= (value - points[other]) / (points[index] - points[other])
        total = total + weight * values[index]
    return total


# the forms that are interpolated; a logarithm keeps a positive figure positive and follows exponential parts
FORMS = ("ln_id", "gm_id", "ln_gds_id", "ln_gmb_id", "ln_cgg", "cgd", "ln_cdd", "vth")
GM_ID = FORMS.index("gm_id")


class Device:
    """One type's table at one corner and temperature."""

    def __init__(self, kind, width_um, axes, values, corner, temp):
        self.kind = kind
        self.width_um = width_um
        self.corner = corner
        self.temp = temp
        self.l_um, self.vsb, self.vds, self.vgs = (np.asarray(axes[name], dtype=float) for name in AXES)
        value = {name: np.asarray(values[name], dtype=float) for name in QUANTITIES}
        current = value["id"]
        forms = {"ln_id": np.log(current), "gm_id": value["gm"] / current, "ln_gds_id": np.log(value["gds"] / current),
                 "ln_gmb_id": np.log(value["gmb"] / current), "ln_cgg": np.log(value["cgg"]), "cgd": value["cgd"],
                 "ln_cdd": np.log(value["cdd"]), "vth": value["vth"]}
        self.forms = np.stack([forms[name] for name in FORMS], axis=-1)

    def _length(self, l_um):
        """The index of a table length, which L must be."""
        l_um = _inside(self.l_um, l_um, "L", "um")
        nearest = int(np.argmin(np.abs(np.log(self.l_um) - math.log(l_um))))
        if abs(math.log(l_um / self.l_um[nearest])) > EDGE:
            raise GmidError(f"L = {l_um:g} um is not a table length; the table has "
                            f"{', '.join(f'{value:g}' for value in self.l_um)} um")
        return nearest

    def _curves(self, l_um, vds, vsb):
        """Every form against V_GS at one table length, V_DS and V_SB, as an array [V_GS, form]."""
        index = self._length(l_um)
        body = _inside(self.vsb, vsb, "V_SB", "V")
        drain = _inside(self.vds, vds, "V_DS", "V")
        # the figures bend sharply where V_DS passes V_DSAT, where a Lagrange cubic would overshoot
        return _hermite(_lagrange(self.forms[index], self.vsb, body), self.vds, drain)

    def _point(self, curves, vgs, l_um, vds, vsb):
        vgs = _inside(self.vgs, vgs, "V_GS", "V")
        at = dict(zip(FORMS, (float(value) for value in _lagrange(curves, self.vgs, vgs))))
        current = math.exp(at["ln_id"]) / self.width_um
        return Point(self.kind, l_um, vgs, vds, vsb, at["gm_id"], current, at["gm_id"] * current,
                     math.exp(at["ln_gds_id"]) * current, math.exp(at["ln_gmb_id"]) * current,
                     math.exp(at["ln_cgg"]) / self.width_um, at["cgd"] / self.width_um,
                     math.exp(at["ln_cdd"]) / self.width_um, at["vth"])

    def at_vgs(self, vgs, l_um, vds, vsb=0.0):
        return self._point(self._curves(l_um, vds, vsb), vgs, l_um, vds, vsb)

    def sweep(self, l_um, vds, vsb=0.0):
        """Figures at every V_GS point of the table, as arrays, per um of width where they scale with it."""
        at = dict(zip(FORMS, self._curves(l_um, vds, vsb).T))
        current = np.exp(at["ln_id"]) / self.width_um
        gm = at["gm_id"] * current
        return {"vgs": self.vgs.copy(), "gm_id": at["gm_id"], "id_per_um": current,
                "gm_gds": at["gm_id"] / np.exp(at["ln_gds_id"]),
                "ft_hz": gm / (2 * math.pi * np.exp(at["ln_cgg"]) / self.width_um)}

    def gm_id_span(self, l_um, vds, vsb=0.0):
        """The least and the greatest gm/ID that at_gm_id can give at one length, V_DS and V_SB."""
        ratio = self._curves(l_um, vds, vsb)[:, GM_ID]
        return float(ratio.min()), float(ratio.max())

    def at_gm_id(self, gm_id, l_um, vds, vsb=0.0):
        """The bias at which the device has the given gm/ID, taking the highest V_GS where several give it.

        The kit's pfet model has a bump in gm/ID in moderate inversion, so one gm/ID can be reached at up to
        three V_GS. The highest is the most strongly inverted of them and is the one that is returned.
        """
        curves = self._curves(l_um, vds, vsb)
        ratio = curves[:, GM_ID]
        low, high = float(ratio.min()), float(ratio.max())
        if not math.isfinite(gm_id) or gm_id > high + EDGE or gm_id < low - EDGE:
            raise GmidError(f"gm/ID = {gm_id:g} 1/V is outside the table at L = {l_um:g} um, V_DS = {vds:g} V, "
                            f"V_SB = {vsb:g} V, which spans {low:.4g} to {high:.4g} 1/V")
        return self._point(curves, self._solve(curves, min(max(gm_id, low), high)), l_um, vds, vsb)

    def _solve(self, curves, target):
        """The highest V_GS at which the curves give gm/ID = TARGET."""
        ratio = curves[:, GM_ID]
        index = _highest_crossing(ratio, target)

        # refine on the interpolated curve between the two grid points, which it passes through
        below, above = self.vgs[index], self.vgs[index + 1]
        rising = ratio[index + 1] > ratio[index]
        for _ in range(50):
            middle = (below + above) / 2
            if (float(_lagrange(ratio, self.vgs, middle)) < target) == rising:
                below = middle
            else:
                above = middle
        return (below + above) / 2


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
        for name in ("id", "gm", "gds", "gmb", "cgg", "cdd"):
            if not np.all(data[f"{kind}_{name}"] > 0):
                raise GmidError(f"{path}: {kind}_{name} is not positive everywhere")
        width = float(data[f"{kind}_width_um"])
        if not math.isfinite(width) or width <= 0:
            raise GmidError(f"{path}: {kind}_width_um is {width}")
    return axes


def read(path):
    """A table file, checked whole."""
    path = Path(path)
    if not path.exists():
        raise GmidError(f"{path}: no such gm/ID table; 'polesize gmid' writes it")

    # np.load takes any other file for a pickle and advises allow_pickle, which is the wrong advice here
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise GmidError(f"{path}: cannot be read ({error.strerror or error})") from None
    if start != b"PK\x03\x04":
        raise GmidError(f"{path}: not a gm/ID table, which is a NumPy .npz archive written by 'polesize gmid'")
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
