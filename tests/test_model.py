import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import erdlo_model as model  # noqa: E402
import post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F = np.logspace(1, 5, 81)


# THERMAL NOISE

def test_thermal_noise_of_10k_at_27c():
    # 4 k T R = 1.657e-16 V^2/Hz, 12.87 nV/rtHz
    assert math.sqrt(model.thermal_psd(10e3, 27.0)) == pytest.approx(12.87e-9, rel=2e-3)


def test_thermal_noise_follows_temperature():
    ratio = model.thermal_psd(1e3, 120.0) / model.thermal_psd(1e3, -40.0)
    assert ratio == pytest.approx(393.15 / 233.15, rel=1e-9)


@pytest.mark.parametrize("r, t", [(-1e3, 27.0), (0.0, 27.0), (1e3, -300.0), (1e3, float("nan"))])
def test_thermal_noise_refuses_a_bad_input(r, t):
    with pytest.raises(model.ModelError):
        model.thermal_psd(r, t)


# LOOP

def first_order(t0, f1):
    return {"t0": t0, "f1": f1, "f2": 1e15}


def test_first_order_loop_at_and_above_its_closed_loop_corner():
    loop = first_order(1e3, 100.0)
    corner = 100.0 * (1 + 1e3)
    at = abs(model.input_to_output(np.array([corner]), loop, 1.0)[0])
    above = abs(model.input_to_output(np.array([10 * corner]), loop, 1.0)[0])
    assert at == pytest.approx(1e3 / 1001 / math.sqrt(2), rel=1e-3)
    assert above == pytest.approx(at * math.sqrt(2) / math.sqrt(101), rel=1e-3)


def test_input_to_output_is_one_over_beta_inside_the_loop():
    h = model.input_to_output(np.array([10.0]), first_order(1e5, 1e3), 2 / 3)[0]
    assert h.real == pytest.approx(1.5, rel=1e-4)
    assert abs(h.imag) < 1e-3


def test_output_impedance_falls_by_one_plus_t():
    z = model.output_impedance(np.array([1.0]), first_order(99.0, 1e6), np.array([1e-3 + 0j]))
    assert abs(z[0]) == pytest.approx(10.0, rel=1e-4)


def test_fit_loop_recovers_two_poles():
    gain = model.loop_gain(F, 3e5, 3.0, 4e6)
    fit = model.fit_loop(F, gain, 1e5)
    assert fit["t0"] == pytest.approx(3e5, rel=1e-3)
    assert fit["f1"] == pytest.approx(3.0, rel=1e-3)
    assert fit["f2"] == pytest.approx(4e6, rel=1e-2)


def test_fit_loop_refuses_positive_feedback():
    with pytest.raises(model.ModelError):
        model.fit_loop(F, -model.loop_gain(F, 3e5, 3.0, 4e6), 1e5)


def test_fit_loop_refuses_a_garbled_gain():
    gain = model.loop_gain(F, 3e5, 3.0, 4e6)
    gain[10] = complex("nan")
    with pytest.raises(model.ModelError):
        model.fit_loop(F, gain, 1e5)
    with pytest.raises(model.ModelError):
        model.fit_loop(F, gain[:20], 1e5)


def test_fit_loop_of_the_regulator_below_100k():
    f, gain = post.loop_gain_table(CASES, "noise_loop_tt_20m")
    fit = model.fit_loop(f, gain, 1e5)
    f = np.array(f)
    band = f <= 1e5
    err = np.abs(np.log(model.loop_gain(f[band], **fit) / np.array(gain)[band]))
    assert np.max(err) < math.log(10 ** (1 / 20))


@pytest.mark.xfail(strict=True, reason="listed miss: two poles fitted below 100 kHz do not hold "
                   "the regulator's loop to its unity-gain frequency; above 300 kHz the loop has "
                   "a pole-zero doublet that the model leaves out, so it serves noise to 100 kHz only")
def test_fit_loop_holds_to_the_unity_gain_frequency():
    f, gain = post.loop_gain_table(CASES, "noise_loop_tt_20m")
    fit = model.fit_loop(f, gain, 1e5)
    f, gain = np.array(f), np.array(gain)
    k = int(np.nonzero(np.abs(gain) < 1)[0][0])
    assert abs(20 * math.log10(abs(model.loop_gain(f[k], **fit)) / abs(gain[k]))) < 1.0


# NOISE SOURCES AND THE INTEGRAL

def test_fit_source_recovers_white_and_flicker():
    psd = model.source_psd(F, 4e-15, 4e-12, 1.0, 1e7)
    fit = model.fit_source(F, psd)
    assert fit["white"] == pytest.approx(4e-15, rel=1e-2)
    assert fit["flicker"] == pytest.approx(4e-12, rel=2e-2)
    assert fit["alpha"] == pytest.approx(1.0, abs=1e-2)


@pytest.mark.parametrize("psd", [np.full(81, -1e-16), np.full(81, np.nan), np.full(3, 1e-16)])
def test_fit_source_refuses_a_bad_spectrum(psd):
    with pytest.raises(model.ModelError):
        model.fit_source(F[:psd.size], psd)


def test_integral_of_white_noise():
    rms = model.integrated_rms(F, np.full(F.size, 10e-9), 10.0, 1e5)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e5 - 10), rel=1e-4)


def test_integral_of_flicker_noise():
    density = np.sqrt(1e-12 / F)
    rms = model.integrated_rms(F, density, 10.0, 1e5)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-3)


def test_integral_refuses_a_band_outside_the_data():
    with pytest.raises(model.ModelError):
        model.integrated_rms(F, np.full(F.size, 1e-8), 1.0, 1e5)
    with pytest.raises(model.ModelError):
        model.integrated_rms(F[::-1], np.full(F.size, 1e-8), 10.0, 1e5)


def block_figures():
    white = {"white": 1e-16, "flicker": 0.0, "alpha": 1.0, "pole": 1e12}
    silent = dict(white, white=1e-40)
    return {"loop": first_order(1e6, 10.0), "beta": np.full(F.size, 2 / 3 + 0j),
            "amplifier": white, "reference": silent, "divider": silent, "bias": [],
            "admittance": np.full(F.size, 1e-3 + 0j), "current": [silent]}


def test_output_noise_is_the_input_noise_times_one_over_beta():
    density = model.output_noise(F, block_figures())
    assert density[40] == pytest.approx(1.5e-8, rel=1e-4)


def test_output_noise_adds_sources_in_power():
    block = block_figures()
    block["divider"] = dict(block["amplifier"])
    assert model.output_noise(F, block)[40] == pytest.approx(1.5e-8 * math.sqrt(2), rel=1e-4)


def test_output_noise_refuses_a_missing_block():
    block = block_figures()
    del block["divider"]
    with pytest.raises(model.ModelError):
        model.output_noise(F, block)


# OUTPUT ERROR

def test_vout_mean_and_the_sign_of_the_offset():
    assert model.vout_mean(1.2, 0.0, 2 / 3) == pytest.approx(1.8, rel=1e-12)
    assert model.vout_mean(1.2, 1e-3, 2 / 3) == pytest.approx(1.8015, rel=1e-12)
    assert model.vout_mean(1.2, -1e-3, 2 / 3) == pytest.approx(1.7985, rel=1e-12)


def test_threshold_sigma_of_a_pair_unit():
    # 8.2 mV um over sqrt(20 um x 6 um)
    assert model.vth_sigma(model.AVT_NFET, 20, 6) == pytest.approx(0.749e-3, rel=2e-3)


def test_divider_unit_sigma_of_eight_segments():
    # error budget line 4: a unit of eight 1.41 x 80 um segments is 0.072 %
    assert model.unit_sigma([(1.41, 80)] * 8) == pytest.approx(7.2e-4, rel=0.03)


def test_vout_sigma_of_the_budget():
    # budget lines 1 to 3 at the input (0.75, 0.80, 0.52 mV) and line 4 (0.53 mV at VOUT)
    offset = model.offset_sigma([(1, 0.75e-3), (1, 0.80e-3), (1, 0.52e-3)])
    top = 7.2e-4
    bottom = top / math.sqrt(2)
    assert model.vout_sigma(offset, 2 / 3, 1.8, top, bottom) == pytest.approx(1.89e-3, rel=0.02)


@pytest.mark.parametrize("beta", [0.0, 1.0, -0.5])
def test_output_error_refuses_a_ratio_outside_0_and_1(beta):
    with pytest.raises(model.ModelError):
        model.vout_mean(1.2, 0.0, beta)
    with pytest.raises(model.ModelError):
        model.vout_sigma(1e-3, beta, 1.8, 1e-3, 1e-3)
