"""Model parameter tests"""

import math

import pytest

from analysis import model_params

# Cs1, one Ccm1 and a1 of the first integrator
INT1 = (0.5e-12, 0.125e-12, 0.25)


def test_gain_tables_take_each_side_in_order():
    curve = [40.0] * 7 + [20.0] * 7 + [60.0] * 7 + [0.0] * 7
    params = model_params.gain_tables({"gain_curve_db": curve})
    assert params["gain1_p0"] == pytest.approx(100.0)
    assert params["gain1_n6"] == pytest.approx(10.0)
    assert params["gain2_p3"] == pytest.approx(1000.0)
    assert params["gain2_n0"] == pytest.approx(1.0)


def test_gain_tables_need_every_level():
    with pytest.raises(model_params.ParameterError):
        model_params.gain_tables({"gain_curve_db": [40.0] * 27})


def sample_values(error=lambda level, after: 0.01 * level + (0.002 if after > 0.9 else -0.002)):
    levels = [-1.0, -1.0, -0.5, -0.5, 0.0, 0.0, 0.5, 0.5, 1.0, 1.0]
    afters = [1.3, 0.5] * 5
    return {"sample_miss_pct": [100 * error(level, after) for level, after in zip(levels, afters)],
            "sample_level": levels, "sample_after_v": afters}


def test_sample_tables_sort_by_level_and_reference():
    params = model_params.sample_tables(sample_values())
    assert params["sample_p4"] == pytest.approx(0.012)
    assert params["sample_n0"] == pytest.approx(-0.012)
    assert params["sample_n2"] == pytest.approx(-0.002)


def test_sample_tables_refuse_a_missing_reference():
    values = sample_values()
    values["sample_after_v"] = [1.3] * 10
    with pytest.raises(model_params.ParameterError):
        model_params.sample_tables(values)


def test_sample_tables_refuse_an_unknown_level():
    values = sample_values()
    values["sample_level"][3] = 0.3
    with pytest.raises(model_params.ParameterError):
        model_params.sample_tables(values)


def test_settle_error_is_positive_when_short():
    assert model_params.settle_error({"settle_window_ppm": [-250.0]}) == pytest.approx(2.5e-4)
    assert model_params.settle_error({"settle_window_ppm": [100.0]}) == pytest.approx(-1e-4)


def test_leak_takes_the_larger_side():
    # 1.1 nA over 0.35 V for 625 ns on 2 pF
    expected = 1.1e-9 / 0.35 * 625e-9 / 2e-12
    assert model_params.leak_per_cycle({"leak_na": [1.1, 0.2]}, 2e-12) == pytest.approx(expected)
    assert model_params.leak_per_cycle({"leak_na": [0.2, 1.1]}, 2e-12) == pytest.approx(expected)


def test_offset_keeps_its_sign():
    assert model_params.offset_fs({"offset_mv": [-8.0]}) == pytest.approx(-0.01)


def test_missing_or_garbled_values_fail():
    with pytest.raises(model_params.ParameterError):
        model_params.offset_fs({})
    with pytest.raises(model_params.ParameterError):
        model_params.offset_fs({"offset_mv": [float("nan")]})


def test_ktc_of_the_sampling_phase():
    # 4kT/Cs1 over both phases at 125 C gives 82.6 dB at -6 dBFS, so the sampling phase alone 85.6 dB
    ktc, _, _ = model_params.noise_terms(125.0, 0.0, 0.0, *INT1)
    sigma = math.sqrt(ktc / 1.5) / model_params.REFERENCE_V
    assert model_params.noise_snr_db(sigma) == pytest.approx(85.6, abs=0.1)


def test_wideband_term_is_referred_back_by_a1():
    _, _, wideband = model_params.noise_terms(27.0, 0.0, 100e-6, *INT1)
    assert wideband == pytest.approx((400e-6) ** 2)


def test_inband_term_carries_the_trip_factor_and_osr():
    _, inband, _ = model_params.noise_terms(27.0, 2e-6, 0.0, *INT1)
    assert inband == pytest.approx((2e-6 * 1.5) ** 2 * 100)


def test_noise_terms_refuse_negative_noise():
    with pytest.raises(model_params.ParameterError):
        model_params.noise_terms(27.0, -1e-6, 1e-6, *INT1)
    with pytest.raises(model_params.ParameterError):
        model_params.noise_snr_db(0.0)


def test_integrator_gain_from_the_settled_step():
    # 0.4 V for u - v = 2 is a1 = 0.25, less the finite-gain loss that the model adds back
    assert model_params.integrator_gain({"settle_step_v": [0.4]}, 1e12, 0.375) == pytest.approx(0.25)
    assert model_params.integrator_gain({"settle_step_v": [0.39]}, 200.0, 0.375) == pytest.approx(
        0.39 / 1.6 * (1 + 1.375 / 200))
    with pytest.raises(model_params.ParameterError):
        model_params.integrator_gain({"settle_step_v": [-0.4]}, 200.0, 0.375)


def test_parameters_read_back_as_written(tmp_path):
    path = tmp_path / "params.txt"
    model_params.write({"a1": 0.2452, "offset1": -2.5e-5}, path)
    assert model_params.read(path) == pytest.approx({"a1": 0.2452, "offset1": -2.5e-5}, rel=1e-12)


@pytest.mark.parametrize("text", ["a1 0.25\noffset1\n", "a1 0.25 extra\n", "a1 quarter\n", ""])
def test_garbled_or_empty_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(model_params.ParameterError):
        model_params.read(path)
