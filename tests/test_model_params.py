"""Model parameter tests"""

import math

import pytest

from analysis import model_params

# Cs1 and one Ccm1 of the first integrator
INT1 = (0.5e-12, 0.125e-12)


def amp_values(curve=None):
    curve = curve or [40.0] * 17 + [20.0] * 17 + [60.0] * 17 + [0.0] * 17
    return {"gain_curve_db": curve, "rail_low_v": [0.02, 0.03, 0.04, 0.05], "span_low_v": [0.07, 0.08, 0.09, 0.1],
            "span_high_v": [1.7, 1.71, 1.72, 1.73], "rail_high_v": [1.77, 1.76, 1.75, 1.74]}


def test_gain_tables_take_each_side_in_order():
    params = model_params.gain_tables(amp_values())
    assert params["gain1_p0"] == pytest.approx(100.0)
    assert params["gain1_n16"] == pytest.approx(10.0)
    assert params["gain2_p8"] == pytest.approx(1000.0)
    assert params["gain2_n0"] == pytest.approx(1.0)
    assert params["rail1_n_low"] == pytest.approx(0.03)
    assert params["rail2_n_high"] == pytest.approx(1.74)
    assert params["span2_p_low"] == pytest.approx(0.09)
    assert params["span1_p_high"] == pytest.approx(1.7)


def test_gain_tables_need_every_level():
    values = amp_values()
    values["gain_curve_db"] = values["gain_curve_db"][:67]
    with pytest.raises(model_params.ParameterError):
        model_params.gain_tables(values)


def test_gain_tables_refuse_rails_inside_the_span():
    # swapped rail and span of amp1 p
    values = amp_values()
    values["rail_low_v"][0], values["span_low_v"][0] = 0.07, 0.02
    with pytest.raises(model_params.ParameterError):
        model_params.gain_tables(values)
    values = amp_values()
    del values["rail_high_v"]
    with pytest.raises(model_params.ParameterError):
        model_params.gain_tables(values)


def sample_values(error=lambda level, after: 0.01 * level + (0.002 if after > 0.9 else -0.002)):
    levels = [level for level in model_params.SAMPLE_LEVELS for _ in range(2)]
    afters = [1.3, 0.5] * len(model_params.SAMPLE_LEVELS)
    return {"sample_miss_pct": [100 * error(level, after) for level, after in zip(levels, afters)],
            "sample_level": levels, "sample_after_v": afters}


def test_sample_tables_sort_by_level_and_reference():
    params = model_params.sample_tables(sample_values())
    assert params["sample_p8"] == pytest.approx(0.012)
    assert params["sample_n0"] == pytest.approx(-0.012)
    assert params["sample_n4"] == pytest.approx(-0.002)
    assert params["sample_p3"] == pytest.approx(0.001)
    assert params["sample_n5"] == pytest.approx(-0.001)


def test_sample_tables_refuse_a_missing_reference():
    values = sample_values()
    values["sample_after_v"] = [1.3] * 18
    with pytest.raises(model_params.ParameterError):
        model_params.sample_tables(values)


def test_sample_tables_refuse_an_unknown_level():
    values = sample_values()
    values["sample_level"][3] = 0.4
    with pytest.raises(model_params.ParameterError):
        model_params.sample_tables(values)


def settle_values():
    return {"settle_size": [-2.0, -1.0, -0.5, -0.25, 2.0, 1.0, 0.5, 0.25],
            "settle_size_ppm": [-400.0, -40.0, 10.0, 0.0, -100.0, -20.0, 30.0, 0.0]}


def test_settle_tables_by_step_size_positive_when_short():
    params = model_params.settle_tables(settle_values())
    assert params == pytest.approx({"settle1_0": 0.0, "settle1_1": -2e-5, "settle1_2": 3e-5, "settle1_3": 2.5e-4})


def test_settle_tables_mean_of_both_signs_in_either_order():
    values = settle_values()
    values["settle_size"] = values["settle_size"][4:] + values["settle_size"][:4]
    values["settle_size_ppm"] = values["settle_size_ppm"][4:] + values["settle_size_ppm"][:4]
    assert model_params.settle_tables(values)["settle1_3"] == pytest.approx(2.5e-4)


def test_settle_tables_need_every_step():
    values = settle_values()
    values["settle_size"], values["settle_size_ppm"] = [1.0, 0.5], [-40.0, 10.0]
    with pytest.raises(model_params.ParameterError):
        model_params.settle_tables(values)
    values = settle_values()
    values["settle_size"][2] = -0.3
    with pytest.raises(model_params.ParameterError):
        model_params.settle_tables(values)
    values = settle_values()
    values["settle_size_ppm"][0] = float("nan")
    with pytest.raises(model_params.ParameterError):
        model_params.settle_tables(values)
    values = settle_values()
    values["settle_size"][1] = -2.0
    with pytest.raises(model_params.ParameterError):
        model_params.settle_tables(values)
    values = settle_values()
    values["settle_size"][5] = -1.0
    with pytest.raises(model_params.ParameterError):
        model_params.settle_tables(values)


def test_leak_takes_the_larger_side():
    # 1.1 nA over 0.35 V for 625 ns on 2 pF
    expected = 1.1e-9 / 0.35 * 625e-9 / 2e-12
    assert model_params.leak_per_cycle({"leak_na": [1.1, 0.2]}, 2e-12) == pytest.approx(expected)
    assert model_params.leak_per_cycle({"leak_na": [0.2, 1.1]}, 2e-12) == pytest.approx(expected)


def test_offset_keeps_its_sign():
    assert model_params.offset_fs({"offset_mv": [-8.0], "offset_tied_mv": [4.0]}) == pytest.approx(-0.01)


def test_missing_or_garbled_values_fail():
    with pytest.raises(model_params.ParameterError):
        model_params.offset_fs({})
    with pytest.raises(model_params.ParameterError):
        model_params.offset_fs({"offset_tied_mv": [1.0]})
    with pytest.raises(model_params.ParameterError):
        model_params.offset_fs({"offset_mv": [float("nan")]})


def test_ktc_of_the_sampling_phase():
    # 4kT/Cs1 over both phases at 125 C gives 82.6 dB at -6 dBFS, so the sampling phase alone 85.6 dB
    ktc, _, _ = model_params.noise_terms(125.0, 0.0, 0.0, *INT1)
    sigma = math.sqrt(ktc / 1.5) / model_params.REFERENCE_V
    assert model_params.noise_snr_db(sigma) == pytest.approx(85.6, abs=0.1)


def test_wideband_term_is_the_summing_node_charge():
    # 100 uV on the summing node leaves with Cs1 + 2 Ccm = 0.75 pF, 150 uV at the input.
    # Referring an output figure by a1 = 0.25 would read 400 uV.
    _, _, wideband = model_params.noise_terms(27.0, 0.0, 100e-6, *INT1)
    assert wideband == pytest.approx((150e-6) ** 2)
    _, _, wideband = model_params.noise_terms(27.0, 0.0, 100e-6, 0.5e-12, 0.25e-12)
    assert wideband == pytest.approx((200e-6) ** 2)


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


def track_values(lag=0.03, slope=0.125, static=0.01):
    """Readings of a triangle ramp whose plates lag by lag cycles everywhere."""
    up = [-0.875 + slope * k for k in range(15)]
    levels = up + [1.0] + up[::-1]
    signs = [1.0] * 15 + [0.0] + [-1.0] * 15
    misses = [100 * (static * level - sign * lag * slope) for level, sign in zip(levels, signs)]
    return {"sample_track_level": levels, "sample_track_miss_pct": misses}


def test_track_lag_in_cycles():
    params = model_params.track_tables(track_values(lag=0.03))
    assert len(params) == 15
    assert all(value == pytest.approx(0.03, rel=1e-9) for value in params.values())
    assert model_params.track_tables(track_values(lag=0.03, slope=0.0625 * 2))["track_7"] == pytest.approx(0.03)


def test_track_lag_sign_and_level():
    values = track_values(lag=0.0)
    levels, misses = values["sample_track_level"], values["sample_track_miss_pct"]
    # a lag only near mid-scale, larger falling than rising
    for index, level in enumerate(levels):
        if abs(level) < 0.01:
            misses[index] += -100 * 0.02 * 0.125 if index < 15 else 100 * 0.02 * 0.125
    params = model_params.track_tables(values)
    assert params["track_7"] == pytest.approx(0.02)
    assert params["track_0"] == pytest.approx(0.0, abs=1e-12)
    assert params["track_5"] == pytest.approx(0.0, abs=1e-12)


def test_track_needs_a_rising_and_falling_ramp():
    values = track_values()
    with pytest.raises(model_params.ParameterError):
        model_params.track_tables({"sample_track_level": values["sample_track_level"][:5],
                                   "sample_track_miss_pct": values["sample_track_miss_pct"][:5]})
    garbled = track_values()
    garbled["sample_track_miss_pct"][3] = float("nan")
    with pytest.raises(model_params.ParameterError):
        model_params.track_tables(garbled)
    flat = track_values()
    flat["sample_track_level"][4] = flat["sample_track_level"][3]
    with pytest.raises(model_params.ParameterError):
        model_params.track_tables(flat)
    with pytest.raises(model_params.ParameterError):
        model_params.track_tables({})
