"""Least sampling capacitance from kT/C noise and from the matching of the kit's MIM capacitors.

The thesis (Design of Low-Supply-Voltage, Low-Power Pipeline A/D Converters), section 3.3.3. The noise bound
lets the sampled noise cost at most a given loss of the ideal SNR of the stage's resolution. In the flip-around
stage both Cs and Cf sample, so the noise is kT/(Cs + Cf) per side at the input, and a differential stage has
two sides. The mismatch bound asks that the Cs/Cf error ε at k sigma keeps the INL of the stage and an ideal
back end within a bound; ε enters through the residue (1 + Cs/Cf)·vin − (Cs/Cf)·D·vref, derived in
finite_gain, and not through equation 3.16, which leaves out the DAC term's share of ε.

The MIM matching comes from the kit: sky130_fd_pr__cap_mim_m3_1 in
$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice adds
AGAUSS(0, 1, 1)·0.01·2.8·C/sqrt(W·L·mf) to each capacitor, W and L in um, so one capacitor has a relative
sigma of 2.8 %·um/sqrt(W·L). The capacitance per area and per perimeter comes from the r+c corner files in
$PDK_ROOT/sky130A/libs.tech/ngspice/r+c.
"""

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy as sp

from . import finite_gain
from .common import ModelError, check_unit, largest_within, number, numeric, positive, scalar

BOLTZMANN = 1.380649e-23
MIM_MODEL = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice"
CORNER_FOLDER = "sky130A/libs.tech/ngspice/r+c"
CAP_CORNERS = ("typical", "high", "low")
# 0.1 to 5 %·um as a fraction times um; a coefficient printed in %·um (such as 1.2) lies far above it
COEFFICIENT_UM_RANGE = (0.001, 0.05)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MISMATCH_TERM = re.compile(
    rf"AGAUSS\(\s*({NUMBER})\s*,\s*({NUMBER})\s*,\s*({NUMBER})\s*\)\s*\*\s*({NUMBER})\s*\*\s*({NUMBER})\s*\*\s*"
    r"\(\s*carea\s*\+\s*cperim\s*\)\s*/\s*sqrt\(\s*wc\s*\*\s*lc\s*\*\s*mf\s*\)", re.IGNORECASE)


@dataclass(frozen=True)
class Derivation:
    noise: sp.Expr
    least_total: sp.Expr


@dataclass(frozen=True)
class Matching:
    """Relative sigma of one MIM capacitor times sqrt(W·L), in um, and where it was read."""

    coefficient_um: float
    source: str
    line: int

    def __post_init__(self):
        low, high = COEFFICIENT_UM_RANGE
        value = self.coefficient_um
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise ModelError(f"coefficient_um must be a fraction times um from {low:g} to {high:g} "
                             f"(0.028 for 2.8 %·um), got {value!r} from {self.source}")


@dataclass(frozen=True)
class Density:
    area_f_per_um2: float
    perimeter_f_per_um: float
    source: str


@dataclass(frozen=True)
class MismatchBound:
    capacitance_f: float
    side_um: float
    epsilon_limit: float
    sigma_limit: float
    matching: Matching
    density: Density


@functools.cache
def derivation():
    boltzmann, temperature, c_total, sides = sp.symbols("k_B temperature c_total sides", positive=True)
    full_scale, bits, loss_db = sp.symbols("full_scale bits loss_db", positive=True)
    units = {boltzmann: "J/K", temperature: "K", c_total: "F", sides: "1", full_scale: "V", bits: "1", loss_db: "1"}

    # equipartition on the sampling capacitance of each side; the sides add in power
    noise = sides * boltzmann * temperature / c_total
    check_unit("sampled noise", noise, units, "V2")
    quantization = (full_scale / 2**bits) ** 2 / 12
    allowed = (10 ** (loss_db / 10) - 1) * quantization
    least = sp.solve(sp.Eq(noise, allowed), c_total)[0]
    check_unit("least sampling capacitance", least, units, "F")
    return Derivation(noise, least)


@functools.cache
def _least_total():
    boltzmann, temperature, sides = sp.symbols("k_B temperature sides", positive=True)
    full_scale, bits, loss_db = sp.symbols("full_scale bits loss_db", positive=True)
    return numeric((boltzmann, temperature, sides, full_scale, bits, loss_db), derivation().least_total)


def thermal_bound(full_scale_v, bits, temperature_k, snr_loss_db=1.0, sides=2):
    """Least sampling capacitance per side (Cs + Cf in the flip-around stage), in F.

    FULL_SCALE_V is the peak-to-peak input span, BITS the resolution that the noise is judged against."""
    full_scale = positive("full_scale_v", full_scale_v)
    bits = number("bits", bits, low=1, high=24, low_open=False, high_open=False)
    temperature = positive("temperature_k", temperature_k)
    loss = positive("snr_loss_db", snr_loss_db)
    if sides not in (1, 2) or isinstance(sides, bool):
        raise ModelError(f"sides must be 1 or 2, got {sides!r}")
    return scalar(_least_total()(BOLTZMANN, temperature, sides, full_scale, bits, loss))


def split(total_f, cs_over_cf=1.0):
    """Cs and Cf of a flip-around stage whose sampling capacitance per side is TOTAL_F."""
    total = positive("total_f", total_f)
    ratio = positive("cs_over_cf", cs_over_cf)
    return scalar(total * ratio / (1 + ratio)), scalar(total / (1 + ratio))


def _root(pdk_root):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's MIM matching cannot be read")
    return Path(root)


def kit_matching(pdk_root=None):
    """The mismatch coefficient of sky130_fd_pr__cap_mim_m3_1 read from the kit."""
    path = _root(pdk_root) / MIM_MODEL
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's MIM model {path}: {error.strerror or error}") from None
    found = []
    for number_, line in enumerate(text.split("\n"), 1):
        if line.lstrip().startswith("*"):
            continue
        match = MISMATCH_TERM.search(line)
        if match:
            found.append((number_, match))
    if len(found) != 1:
        raise ModelError(f"{path} holds {len(found)} MIM mismatch terms of the form "
                         "AGAUSS(0, a, n)*x*y*(carea + cperim)/sqrt(wc*lc*mf), not exactly one")
    line, match = found[0]
    mean, variation, sigmas, first, second = (float(value) for value in match.groups())
    if mean != 0 or variation <= 0 or sigmas <= 0 or first <= 0 or second <= 0:
        raise ModelError(f"{path}:{line}: the MIM mismatch term {match.group(0)!r} is not a zero-mean spread")
    return Matching(variation / sigmas * first * second, str(path), line)


def kit_density(cap="typical", pdk_root=None):
    """MIM capacitance per area (F/um²) and per perimeter (F/um) at the kit's capacitor corner CAP."""
    if cap not in CAP_CORNERS:
        raise ModelError(f"cap must be one of {', '.join(CAP_CORNERS)}, got {cap!r}")
    folder = _root(pdk_root) / CORNER_FOLDER
    paths = sorted(folder.glob(f"res_*__cap_{cap}__lin.spice"))
    if not paths:
        raise ModelError(f"no r+c corner file for cap {cap} in {folder}")
    read = set()
    for path in paths:
        text = path.read_text()
        values = {}
        for name in ("camimc", "cpmimc"):
            match = re.search(rf"(?im)^\s*\+?\s*{name}\s*=\s*({NUMBER})", text)
            if not match:
                raise ModelError(f"{path} does not set {name}")
            values[name] = float(match.group(1))
        read.add((values["camimc"], values["cpmimc"]))
    if len(read) != 1:
        raise ModelError(f"the r+c files for cap {cap} in {folder} disagree on camimc and cpmimc")
    area, perimeter = read.pop()
    if area <= 0 or perimeter < 0:
        raise ModelError(f"camimc {area:g} and cpmimc {perimeter:g} in {paths[0]} are not a capacitance")
    return Density(area, perimeter, str(paths[0]))


def square_capacitance(side_um, density):
    side = positive("side_um", side_um)
    return scalar(density.area_f_per_um2 * side**2 + density.perimeter_f_per_um * 4 * side)


def square_side(capacitance_f, density):
    """Side in um of the square MIM capacitor of CAPACITANCE_F."""
    capacitance = positive("capacitance_f", capacitance_f)
    a, p = density.area_f_per_um2, density.perimeter_f_per_um
    return scalar((-4 * p + np.sqrt(16 * p**2 + 4 * a * capacitance)) / (2 * a))


def ratio_sigma(capacitance_f, matching, density):
    """Sigma of ε = Cs/Cf − 1 for two equal square capacitors of CAPACITANCE_F each."""
    side = square_side(capacitance_f, density)
    return scalar(np.sqrt(2.0) * matching.coefficient_um / side)


def epsilon_limit(inl_bound_lsb, bits_after):
    """Largest |Cs/Cf − 1| at which the INL of the stage and an ideal back end stays within the bound, the
    worse of a larger and a smaller Cs."""
    bound = float(positive("inl_bound_lsb", inl_bound_lsb))

    def worst(epsilon):
        return max(finite_gain.inl_lsb(float("inf"), bits_after, cs=1 + sign * epsilon, cf=1.0) for sign in (1, -1))

    return largest_within(worst, bound, 0.5, "Cs/Cf off by")


def mismatch_bound(inl_bound_lsb, bits_after, sigmas=3.0, cap="typical", pdk_root=None):
    """Least Cs (= Cf, square MIM capacitors) at which SIGMAS times the ratio's sigma stays within the ε that
    the INL bound allows."""
    count = float(positive("sigmas", sigmas))
    limit = epsilon_limit(inl_bound_lsb, bits_after)
    matching = kit_matching(pdk_root)
    density = kit_density(cap, pdk_root)
    sigma = limit / count
    side = np.sqrt(2.0) * matching.coefficient_um / sigma
    return MismatchBound(float(square_capacitance(side, density)), float(side), limit, sigma, matching, density)
