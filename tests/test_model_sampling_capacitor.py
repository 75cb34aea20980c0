import math
import shutil

import pytest

from polesize.models import ModelError, sampling_capacitor as sampling

BOLTZMANN = 1.380649e-23


def test_thermal_bound_by_hand():
    # thesis case, single-ended: 10 bits over 2 V, 1 dB of SNR lost at 300 K
    # step 2/1024 V, step²/12 = 3.1789e-7 V², times 10^0.1 - 1 = 0.25893 gives 8.2311e-8 V², kT = 4.1419e-21 J
    # C = 4.1419e-21/8.2311e-8 = 50.32 fF; the thesis prints 49.91 fF
    assert sampling.thermal_bound(2.0, 10, 300.0, 1.0, sides=1) == pytest.approx(50.32e-15, rel=1e-3, abs=0)


def test_two_sides_double_the_bound():
    assert sampling.thermal_bound(1.0, 9, 398.15) == pytest.approx(2 * sampling.thermal_bound(1.0, 9, 398.15, sides=1),
                                                                  rel=1e-12, abs=0)


def test_split_of_the_sampling_capacitance():
    assert sampling.split(2e-12) == pytest.approx((1e-12, 1e-12), rel=1e-12, abs=0)


def test_kit_matching_read_from_the_model():
    matching = sampling.kit_matching()
    # AGAUSS(0, 1.0, 1)·0.01·2.8: 2.8 % of the capacitance over sqrt(W·L) in um
    assert matching.coefficient_um == pytest.approx(0.028, rel=1e-12, abs=0)
    assert matching.source.endswith("sky130_fd_pr__cap_mim_m3_1.model.spice")


def test_kit_density_per_corner():
    assert sampling.kit_density("typical").area_f_per_um2 == pytest.approx(2.0e-15, rel=1e-12, abs=0)
    assert sampling.kit_density("high").area_f_per_um2 > sampling.kit_density("low").area_f_per_um2


def test_mismatch_bound_by_hand():
    bound = sampling.mismatch_bound(0.25, 8)
    # side = sqrt(2)·0.028 um·3/eps and C = 2 fF/um²·side² + 0.19 fF/um·4·side
    side = math.sqrt(2) * 0.028 * 3 / bound.epsilon_limit
    assert bound.side_um == pytest.approx(side, rel=1e-9, abs=0)
    assert bound.capacitance_f == pytest.approx(2e-15 * side**2 + 0.19e-15 * 4 * side, rel=1e-9, abs=0)
    # INL = 0.25 LSB allows about 0.26 % of ratio error at 8 bits after the stage
    assert 0.002 < bound.epsilon_limit < 0.003


def test_epsilon_limit_just_past():
    limit = sampling.epsilon_limit(0.25, 8)
    from polesize.models import finite_gain
    assert max(finite_gain.inl_lsb(math.inf, 8, cs=1 + s * limit) for s in (1, -1)) <= 0.25
    assert max(finite_gain.inl_lsb(math.inf, 8, cs=1 + s * limit * 1.001) for s in (1, -1)) > 0.25


def test_one_picofarad_ratio_sigma():
    density, matching = sampling.kit_density(), sampling.kit_matching()
    # side 22.17 um, sqrt(2)·0.028/22.17 = 0.179 %
    assert sampling.ratio_sigma(1e-12, matching, density) == pytest.approx(1.786e-3, rel=1e-3, abs=0)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        sampling.kit_matching()


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        sampling.kit_matching(tmp_path)


def _kit_copy(tmp_path, replace):
    real = sampling.kit_matching()
    target = tmp_path / sampling.MIM_MODEL
    target.parent.mkdir(parents=True)
    shutil.copy(real.source, target)
    text = target.read_text()
    target.write_text(replace(text))
    return tmp_path


def test_model_without_mismatch_term_fails(tmp_path):
    root = _kit_copy(tmp_path, lambda text: text.replace("AGAUSS", "GAUSS"))
    with pytest.raises(ModelError, match="holds 0 MIM mismatch terms"):
        sampling.kit_matching(root)


def test_model_with_a_garbled_term_fails(tmp_path):
    root = _kit_copy(tmp_path, lambda text: text.replace("AGAUSS(0,1.0,1)", "AGAUSS(0,-1.0,1)"))
    with pytest.raises(ModelError, match="not a zero-mean spread"):
        sampling.kit_matching(root)


def test_unknown_cap_corner_fails():
    with pytest.raises(ModelError, match="cap must be one of"):
        sampling.kit_density("nokit")


@pytest.mark.parametrize("arguments", [
    (math.nan, 9, 300.0), (1.0, 9, -300.0), (0.0, 9, 300.0), (1.0, 0, 300.0), ("1 V", 9, 300.0),
])
def test_garbled_noise_inputs_fail(arguments):
    with pytest.raises(ModelError):
        sampling.thermal_bound(*arguments)


def test_odd_side_count_fails():
    with pytest.raises(ModelError, match="sides"):
        sampling.thermal_bound(1.0, 9, 300.0, sides=3)


@pytest.mark.parametrize("coefficient", [0.001, 0.028, 0.05])
def test_matching_coefficient_inside_its_range(coefficient):
    assert sampling.Matching(coefficient, "case", 1).coefficient_um == coefficient


@pytest.mark.parametrize("coefficient", [0.00099, 0.0501, 1.2, 2.8, 0.0, -0.028, math.nan, "0.028", True, None])
def test_matching_coefficient_outside_its_range_fails(coefficient):
    # 1.2 is the thesis's %·um figure taken as a fraction; it would ask for a 2.76 mm side
    with pytest.raises(ModelError, match="coefficient_um must be a fraction times um from 0.001 to 0.05"):
        sampling.Matching(coefficient, "case", 1)


def test_kit_coefficient_read_in_percent_fails(tmp_path):
    root = _kit_copy(tmp_path, lambda text: text.replace("*0.01*", "*1*", 1))
    with pytest.raises(ModelError, match="got 2.8"):
        sampling.kit_matching(root)
