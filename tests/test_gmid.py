import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from polesize import gmid, raw, spice, sweep

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "data/gmid"
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)

# one bias per type, off the table's V_DS and V_SB points so that the interpolation is exercised
CHECKS = {"nfet": {"l_um": 0.15, "vds": 0.27, "vsb": 0.3, "gm_id": 15.0},
          "pfet": {"l_um": 0.5, "vds": 0.33, "vsb": 0.1, "gm_id": 10.0}}


def direct_deck(corner, points):
    """Each type alone at the unit width: a 1 mV V_GS sweep, then ac runs at the bias the lookup gave."""
    width = {kind: gmid.load(corner, TEMPS[0], DATA)[kind].width_um for kind in gmid.KINDS}
    lines = [f"direct gm/ID points at {corner}", spice.models(corner), ".temp 27",
             "vgn g 0 0.8", f"vdn d 0 {CHECKS['nfet']['vds']}", f"vbn b 0 {-CHECKS['nfet']['vsb']}",
             "vgp gp 0 -0.8", f"vdp dp 0 {-CHECKS['pfet']['vds']}", f"vbp bp 0 {CHECKS['pfet']['vsb']}",
             "vmgn g gn 0", "vmdn d dn 0", "vmgp gp gpi 0", "vmdp dp dpi 0",
             f"xn dn gn 0 b sky130_fd_pr__nfet_01v8 w={width['nfet']:g} l={CHECKS['nfet']['l_um']:g} nf=1",
             f"xp dpi gpi 0 bp sky130_fd_pr__pfet_01v8 w={width['pfet']:g} l={CHECKS['pfet']['l_um']:g} nf=1",
             ".control", "set filetype=binary",
             "save v(g) v(gp) @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] "
             "@m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] vmgn#branch vmdn#branch vmgp#branch vmdp#branch"]
    for temp in TEMPS:
        nfet, pfet = points["nfet"][temp], points["pfet"][temp]
        lines += [f"option temp={temp}", "dc vgn 0.4 1.4 0.001", f"write n{temp}.raw", "dc vgp -1.6 -0.5 0.001", f"write p{temp}.raw",
                  f"alter vgn dc={nfet.vgs:.6f}", f"alter vgp dc={-pfet.vgs:.6f}",
                  "alter @vgn[acmag]=1", "alter @vgp[acmag]=1", "ac lin 1 1e6 1e6", f"write gate{temp}.raw",
                  "alter @vgn[acmag]=0", "alter @vgp[acmag]=0", "alter @vdn[acmag]=1", "alter @vdp[acmag]=1",
                  "ac lin 1 1e6 1e6", f"write drain{temp}.raw", "alter @vdn[acmag]=0", "alter @vdp[acmag]=0"]
    return "\n".join(lines + [".endc", ".end", ""])


def direct_gate_voltage(sweep_file, kind, target):
    """V_GS and gm where the direct sweep crosses the target gm/ID, taking the highest such V_GS as the lookup does."""
    plot = raw.read(sweep_file)[0]
    instance = f"@m.x{kind[0]}.msky130_fd_pr__{kind}_01v8"
    vgs = np.abs(plot["v(g)" if kind == "nfet" else "v(gp)"])
    order = np.argsort(vgs)
    vgs, current, gm = vgs[order], plot[f"{instance}[id]"][order], plot[f"{instance}[gm]"][order]
    ratio = gm / current
    for index in range(len(ratio) - 2, -1, -1):
        if min(ratio[index], ratio[index + 1]) <= target <= max(ratio[index], ratio[index + 1]):
            weight = (ratio[index] - target) / (ratio[index] - ratio[index + 1])
            return vgs[index] + weight * (vgs[index + 1] - vgs[index]), gm[index] + weight * (gm[index + 1] - gm[index])
    raise AssertionError(f"{sweep_file}: gm/ID never reaches {target}")


def direct_capacitances(folder, temp, kind):
    # each device's own gate or drain source carries the ac drive here, so the sign is the same for both types
    omega = 2 * math.pi * 1e6
    tag = kind[0]
    gate, drain = raw.read(folder / f"gate{temp}.raw")[0], raw.read(folder / f"drain{temp}.raw")[0]
    return {"cgg": gate[f"vmg{tag}#branch"][0].imag / omega,
            "cgd": -drain[f"vmg{tag}#branch"][0].imag / omega,
            "cdd": drain[f"vmd{tag}#branch"][0].imag / omega}


def check_corner(corner, folder):
    points = {kind: {temp: gmid.load(corner, temp, DATA)[kind].at_gm_id(**CHECKS[kind]) for temp in TEMPS}
              for kind in gmid.KINDS}
    spice.run(direct_deck(corner, points), folder)
    found = []
    for kind in gmid.KINDS:
        for temp in TEMPS:
            point = points[kind][temp]
            width = gmid.load(corner, temp, DATA)[kind].width_um
            vgs, gm = direct_gate_voltage(folder / f"{kind[0]}{temp}.raw", kind, CHECKS[kind]["gm_id"])
            capacitances = direct_capacitances(folder, temp, kind)
            found.append((kind, temp, point, width, vgs, gm, capacitances))
    return found


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = pool.map(lambda corner: (corner, check_corner(corner, folder / corner)), CORNERS)
        return dict(runs)


@pytest.mark.parametrize("corner", CORNERS)
def test_lookup_matches_a_direct_operating_point(direct, corner):
    """Lookup by gm/ID against a 1 mV sweep and ac runs of the same device, at every temperature of the set.

    Not covered here: widths other than the unit finger, lengths between the table's points, other biases, and
    mismatch.
    """
    for kind, temp, point, width, vgs, gm, capacitances in direct[corner]:
        where = f"{kind} {corner} {temp} C"
        shares = " ".join(f"{name} {getattr(point, f'{name}_per_um') * width / value - 1:+.2%}" for name, value in capacitances.items())
        print(f"{where}: V_GS {1e3 * (point.vgs - vgs):+.3f} mV, gm {point.gm_per_um * width / gm - 1:+.3%}, {shares}")
        assert abs(point.vgs - vgs) < 0.005, f"{where}: V_GS {point.vgs:.4f} against {vgs:.4f}"
        assert point.gm_per_um * width == pytest.approx(gm, rel=0.02, abs=0), where
        for name, value in capacitances.items():
            assert getattr(point, f"{name}_per_um") * width == pytest.approx(value, rel=0.02, abs=0), f"{where}: {name}"


def test_nfet_current_density_exceeds_pfet():
    tables = gmid.load("tt", 27, DATA)
    for length in tables["nfet"].l_um:
        nfet = tables["nfet"].at_vgs(0.9, length, 0.9)
        pfet = tables["pfet"].at_vgs(0.9, length, 0.9)
        assert nfet.id_per_um > 1.5 * pfet.id_per_um, f"L = {length} um"


# edges

@pytest.fixture(scope="module")
def nfet():
    return gmid.load("tt", 27, DATA)["nfet"]


@pytest.mark.parametrize("arguments, axis", [
    ({"l_um": 0.1499}, "L = 0.1499 um"), ({"l_um": 8.001}, "L = 8.001 um"),
    ({"vds": 0.0499}, "V_DS = 0.0499 V"), ({"vds": 1.8001}, "V_DS = 1.8001 V"),
    ({"vsb": -0.0001}, "V_SB = -0.0001 V"), ({"vsb": 0.8001}, "V_SB = 0.8001 V"),
    ({"vgs": 0.1999}, "V_GS = 0.1999 V"), ({"vgs": 1.8001}, "V_GS = 1.8001 V"),
    ({"l_um": float("nan")}, "L = nan um"),
])
def test_point_just_past_an_edge_fails(nfet, arguments, axis):
    bias = {"vgs": 0.8, "l_um": 0.5, "vds": 0.5, "vsb": 0.0} | arguments
    with pytest.raises(gmid.GmidError, match=f"{axis} is outside the table, which spans"):
        nfet.at_vgs(**bias)


@pytest.mark.parametrize("edge", [{"l_um": 0.15}, {"l_um": 8.0}, {"vds": 0.05}, {"vds": 1.8}, {"vsb": 0.0}, {"vsb": 0.8},
                                  {"vgs": 0.2}, {"vgs": 1.8}])
def test_point_on_an_edge_passes(nfet, edge):
    bias = {"vgs": 0.8, "l_um": 0.5, "vds": 0.5, "vsb": 0.0} | edge
    assert nfet.at_vgs(**bias).id_per_um > 0


@pytest.mark.parametrize("length", [0.1501, 0.2, 0.42, 5.0])
def test_length_between_table_lengths_fails(nfet, length):
    with pytest.raises(gmid.GmidError, match=f"L = {length:g} um is not a table length; the table has 0.15, 0.18, "):
        nfet.at_gm_id(12.0, length, 0.5)


def test_every_table_length_is_taken(nfet):
    for length in nfet.l_um:
        assert nfet.at_gm_id(12.0, float(length), 0.5).l_um == float(length)


def test_gm_id_just_past_either_end_of_the_curve_fails(nfet):
    low, high = nfet.gm_id_span(0.5, 0.5)
    for inside in (low, high):
        assert nfet.at_gm_id(inside, 0.5, 0.5).gm_id == pytest.approx(inside, rel=1e-6)
    for outside in (low * 0.999, high * 1.001):
        with pytest.raises(gmid.GmidError, match=r"gm/ID = .* is outside the table at L = 0.5 um, V_DS = 0.5 V"):
            nfet.at_gm_id(outside, 0.5, 0.5)


# files

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such gm/ID table"):
        gmid.load("tt", 27, tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "tt_27.npz").write_bytes(b"PK\x03\x04 not a table at all")
    with pytest.raises(gmid.GmidError, match="not a readable gm/ID table"):
        gmid.load("tt", 27, tmp_path)


@pytest.mark.parametrize("case", ["text", "array"])
def test_file_that_is_not_a_table_fails(case, tmp_path):
    path = ROOT / "tests/cases/gmid/text_table.npz"
    if case == "array":
        path = tmp_path / "array.npy"
        np.save(path, np.arange(4.0))
    with pytest.raises(gmid.GmidError, match=r"not a gm/ID table, which is a NumPy .npz archive") as caught:
        gmid.read(path)
    assert "allow_pickle" not in str(caught.value)


def test_text_file_as_a_table_gives_one_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "polesize", "plot", "tests/cases/gmid/text_table.npz", "--out",
                           str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr == ("polesize plot: tests/cases/gmid/text_table.npz: not a gm/ID table, which is a NumPy .npz "
                           "archive written by 'polesize gmid'\n")


def test_truncated_table_fails(tmp_path):
    whole = (DATA / "tt_27.npz").read_bytes()
    (tmp_path / "tt_27.npz").write_bytes(whole[:len(whole) // 2])
    with pytest.raises(gmid.GmidError, match="not a readable gm/ID table"):
        gmid.load("tt", 27, tmp_path)


def rewritten(tmp_path, change):
    with np.load(DATA / "tt_27.npz", allow_pickle=False) as archive:
        arrays = {name: archive[name] for name in archive.files}
    change(arrays)
    return gmid.write(tmp_path / "tt_27.npz", arrays)


def test_table_without_a_quantity_fails(tmp_path):
    rewritten(tmp_path, lambda arrays: arrays.pop("pfet_gm"))
    with pytest.raises(gmid.GmidError, match="lacks pfet_gm"):
        gmid.load("tt", 27, tmp_path)


def test_table_with_nan_fails(tmp_path):
    def spoil(arrays):
        arrays["nfet_gds"] = arrays["nfet_gds"].copy()
        arrays["nfet_gds"][1, 2, 3, 4] = np.nan
    rewritten(tmp_path, spoil)
    with pytest.raises(gmid.GmidError, match="nfet_gds holds NaN"):
        gmid.load("tt", 27, tmp_path)


def test_table_of_another_corner_fails(tmp_path):
    rewritten(tmp_path, lambda arrays: arrays.update(corner=np.array("ss")))
    with pytest.raises(gmid.GmidError, match="holds ss at 27 C, not tt at 27 C"):
        gmid.load("tt", 27, tmp_path)


def test_table_of_another_kit_fails(tmp_path):
    rewritten(tmp_path, lambda arrays: arrays.update(kit=np.array("nokit")))
    with pytest.raises(gmid.GmidError, match="table of kit 'nokit'"):
        gmid.load("tt", 27, tmp_path)


def test_written_bytes_depend_on_the_arrays_only(tmp_path):
    first = rewritten(tmp_path, lambda arrays: None).read_bytes()
    second = gmid.write(tmp_path / "again.npz", dict(np.load(tmp_path / "tt_27.npz", allow_pickle=False))).read_bytes()
    assert first == second


# hand calculation on a synthetic table

def synthetic():
    """An EKV-shaped device: ID = I0 ln(1 + e^x)^2 with x = (V_GS - 0.5)/(2 n U_T), I0 proportional to 1/L."""
    axes = {"l_um": np.array([1.0, 2.0, 4.0]), "vsb": np.array([0.0, 1.0]), "vds": np.array([0.5, 1.0]),
            "vgs": np.round(np.arange(0.2, 1.8001, 0.025), 6)}
    slope = 2 * 1.3 * 0.02585
    x = (axes["vgs"] - 0.5) / slope
    shape = tuple(len(axes[name]) for name in gmid.AXES)
    current = np.broadcast_to(1e-6 / axes["l_um"][:, None, None, None] * np.log1p(np.exp(x)) ** 2, shape)
    gm = current * (2 / slope) / np.log1p(np.exp(x)) / (1 + np.exp(-x))
    values = {name: np.full(shape, 1e-15) for name in gmid.QUANTITIES}
    values.update(id=current, gm=gm, gds=current * 0.05, vth=np.full(shape, 0.5))
    return gmid.Device("nfet", 1.0, axes, values, "tt", 27.0)


def exact_vgs(target):
    """Bisection of the closed-form gm/ID = (2/slope) / (ln(1 + e^x) (1 + e^-x)), which falls with V_GS."""
    slope = 2 * 1.3 * 0.02585
    low, high = 0.2, 1.8
    for _ in range(60):
        middle = (low + high) / 2
        x = (middle - 0.5) / slope
        if (2 / slope) / (math.log1p(math.exp(x)) * (1 + math.exp(-x))) > target:
            low = middle
        else:
            high = middle
    return middle


def test_lookup_against_the_closed_form():
    device = synthetic()
    point = device.at_gm_id(10.0, 2.0, 0.7, 0.3)
    # strong inversion gives about V_GS = 0.5 + 2/10 V; the closed form places it exactly
    assert point.vgs == pytest.approx(exact_vgs(10.0), abs=0.001)
    assert 0.68 < point.vgs < 0.72
    x = (point.vgs - 0.5) / (2 * 1.3 * 0.02585)
    assert point.id_per_um == pytest.approx(1e-6 / 2.0 * math.log1p(math.exp(x)) ** 2, rel=0.005, abs=0)
    assert point.gm_per_um == pytest.approx(10.0 * point.id_per_um, rel=1e-9, abs=0)
    assert point.gm_gds == pytest.approx(200.0, rel=1e-9)
    assert point.headroom_v == pytest.approx(0.2, rel=1e-9)
    assert point.ft_hz == pytest.approx(point.gm_per_um / (2 * math.pi * 1e-15), rel=1e-9)


def with_ratio(ratio):
    """A one-curve device whose gm/ID against V_GS is RATIO, with ID rising steadily."""
    vgs = 0.2 + 0.1 * np.arange(len(ratio))
    axes = {"l_um": np.array([1.0, 2.0]), "vsb": np.array([0.0, 1.0]), "vds": np.array([0.5, 1.0]), "vgs": vgs}
    shape = (2, 2, 2, len(ratio))
    current = np.broadcast_to(np.exp(vgs), shape)
    values = {name: np.full(shape, 1e-15) for name in gmid.QUANTITIES}
    values.update(id=current, gm=current * np.asarray(ratio), gds=current * 0.1)
    return gmid.Device("pfet", 1.0, axes, values, "tt", 27.0)


# V_GS steps by 0.1 V from 0.2 V, and the answer must lie on the last segment that holds the target
@pytest.mark.parametrize("ratio, target, segment", [
    ([20, 18, 16, 14, 12, 10], 15, (0.4, 0.5)),
    ([16, 18, 20, 14, 12, 10], 15, (0.4, 0.5)),
    ([20, 17, 19, 14, 12, 10], 18, (0.4, 0.5)),
    ([12, 17, 19, 16, 18, 10], 17, (0.6, 0.7)),
    ([12, 18, 16, 17, 15, 10], 17, (0.5, 0.6)),
])
def test_the_highest_crossing_is_taken(ratio, target, segment):
    point = with_ratio(ratio).at_gm_id(target, 1.0, 0.5)
    assert segment[0] - 1e-9 <= point.vgs <= segment[1] + 1e-9
    assert point.gm_id == pytest.approx(target, rel=1e-6)


@pytest.mark.parametrize("ratio, span", [([20, 18, 16, 14, 12, 10], (10, 20)), ([10, 12, 20, 14, 16, 11], (10, 20)),
                                         ([11, 12, 20, 14, 16, 10], (10, 20))])
def test_span_is_least_and_greatest_in_either_order(ratio, span):
    assert with_ratio(ratio).gm_id_span(1.0, 0.5) == pytest.approx(span)


# raw files

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "garbled.raw").write_bytes(b"\x00\x01 not spice")
    with pytest.raises(raw.RawError, match="not an ngspice raw file"):
        raw.read(tmp_path / "garbled.raw")


def test_truncated_raw_file_fails(tmp_path):
    header = ("Title: cut\nDate: none\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n").encode()
    whole = header + np.arange(6, dtype="<f8").tobytes()
    (tmp_path / "whole.raw").write_bytes(whole)
    (tmp_path / "cut.raw").write_bytes(whole[:-8])
    assert list(raw.read(tmp_path / "whole.raw")[0]["v(b)"]) == [1.0, 3.0, 5.0]
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(tmp_path / "cut.raw")


# command line refusals, which must come before any ngspice run

def gmid_command(*arguments, folder):
    return subprocess.run([sys.executable, "-m", "polesize", "gmid", *arguments, "--out", str(folder / "out"),
                           "--work", str(folder / "work")], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, message", [
    (["tests/cases/spec/kit_unknown.toml", "--sizes", "design/telescopic_ota/sizes.toml"], "kit_unknown.toml: kit:"),
    (["specs/first_stage.toml", "--sizes", "tests/cases/sizes/garbled.toml"], "garbled.toml: not valid TOML"),
    (["specs/first_stage.toml", "--sizes", "tests/cases/sizes/minimal.toml"], "sizes block tiny_ota, specs/first_stage.toml names telescopic_ota"),
    (["specs/first_stage.toml", "--sizes", "design/telescopic_ota/sizes.toml", "--corner", "sf"], "has no point at corner sf"),
    (["specs/first_stage.toml", "--sizes", "design/telescopic_ota/sizes.toml", "--temp", "85"], "has no point at 85 C; its points are tt -40 C, tt 27 C"),
    (["specs/first_stage.toml", "--sizes", "design/telescopic_ota/sizes.toml", "--jobs", "-3"], "polesize gmid: --jobs must be 1 or more, got -3\n"),
    (["specs/first_stage.toml", "--sizes", "design/telescopic_ota/sizes.toml", "--jobs", "0"], "polesize gmid: --jobs must be 1 or more, got 0\n"),
])
def test_gmid_command_refuses_bad_input(tmp_path, arguments, message):
    done = gmid_command(*arguments, folder=tmp_path)
    assert done.returncode == 1
    assert message in done.stderr, done.stderr
    assert not (tmp_path / "out").exists() and not (tmp_path / "work").exists()
