import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import erdlo_model as model  # noqa: E402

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

def first_order(f, t0, f1):
    return t0 / (1 + 1j * np.asarray(f, dtype=float) / f1)


def one_pole(gm_ea=50e-6, r_ea=10e6, c_ea=1e-12, gc=0.0):
    """A one-pole amplifier, a pass device without capacitances into 100 ohm, and an ideal
    divider of 0.5: T = gm_ea x 0.5 x gm / (gds + 1 / 100 ohm) x r_ea / (1 + s r_ea c_ea)."""
    amplifier = {"gm": gm_ea, "gc": gc, "y_out": 1 / r_ea + 2j * math.pi * LOOP_F * c_ea,
                 "y_fb": 0.0, "y_vout": 0.0, "y_fb_vout": 0.0, "y_vout_fb": 0.0}
    pass_y = model.pass_device(LOOP_F, 0.1, 1e-3, 0.0, 0.0, 0.0)
    divider = {"beta": 0.5, "y_in": 0.0, "z_fb": 0.0, "h_rev": 0.0}
    return amplifier, pass_y, divider, 0.0, (0.01, 0.0)


LOOP_F = np.logspace(1, 8, 141)


def test_one_pole_amplifier_into_a_resistive_load():
    # T0 = 50 uS x 0.5 x 0.1 S / 11 mS x 10 MOhm = 2272.7, pole at 1 / (2 pi 10 MOhm 1 pF)
    t = model.compose_loop(LOOP_F, *one_pole())["loop"]
    expected = first_order(LOOP_F, 50e-6 * 0.5 * 0.1 / 0.011 * 10e6, 1 / (2 * math.pi * 1e-5))
    assert abs(t[0]) == pytest.approx(2272.7, rel=1e-4)
    assert np.allclose(t, expected, rtol=1e-9, atol=0)


def test_pass_gate_capacitance_takes_its_miller_share():
    # gate-drain capacitance C alone: T = gm_ea beta (gm - sC) / (G_ea G_o + s C (G_ea + G_o + gm))
    # with G_o = gds + 1 / 100 ohm: the dominant pole moves down by 1 + gm / G_o and a
    # right-half-plane zero sits at gm / C
    amplifier, _, divider, sink, load = one_pole(c_ea=0.0)
    c = 1e-12
    pass_y = model.pass_device(LOOP_F, 0.1, 1e-3, 0.0, c, 0.0)
    t = model.compose_loop(LOOP_F, amplifier, pass_y, divider, sink, load)["loop"]
    s = 2j * math.pi * LOOP_F
    g_ea, g_o = 1e-7, 0.011
    expected = 50e-6 * 0.5 * (0.1 - s * c) / (g_ea * g_o + s * c * (g_ea + g_o + 0.1))
    assert np.allclose(t, expected, rtol=1e-9, atol=0)
    pole = g_ea * g_o / (2 * math.pi * c * (g_ea + g_o + 0.1))
    k = int(np.argmin(np.abs(LOOP_F - 100 * pole)))
    assert np.angle(t[k], deg=True) == pytest.approx(-90, abs=1.0)


def test_compensation_adds_to_the_forward_path():
    plain = model.compose_loop(LOOP_F, *one_pole())["loop"]
    both = model.compose_loop(LOOP_F, *one_pole(gc=25e-6))["loop"]
    assert np.allclose(both, 2 * plain, rtol=1e-12)


def test_the_amplifier_input_loads_the_divider():
    # beta = (0.5 - 1e5 x 1e-6) / (1 + 1e5 x 1e-5) = 0.2; the divider draws
    # 1e-3 - (-0.5) (1e-5 x 0.2 + 1e-6) = 1.0015e-3 S at VOUT, beside the pass device's 1 mS,
    # the load's 10 mS and the amplifier's VOUT pin of 2e-3 + 4e-3 x 0.2 S
    amplifier, pass_y, _, sink, load = one_pole(c_ea=0.0)
    amplifier.update(y_fb=1e-5, y_fb_vout=1e-6, y_vout=2e-3, y_vout_fb=4e-3)
    divider = {"beta": 0.5, "y_in": 1e-3, "z_fb": 1e5, "h_rev": -0.5}
    out = model.compose_loop(LOOP_F, amplifier, pass_y, divider, sink, load)
    y_vout = 1e-3 + 1.0015e-3 + 2.8e-3 + 0.01
    assert np.allclose(out["beta"], 0.2, rtol=1e-12)
    assert np.allclose(out["admittance"], y_vout, rtol=1e-12)
    assert np.allclose(out["loop"], 50e-6 * 0.2 * 0.1 / y_vout * 1e7, rtol=1e-12)


def test_composed_loop_refuses_positive_feedback():
    amplifier, pass_y, divider, sink, load = one_pole()
    amplifier["gm"] = -50e-6
    with pytest.raises(model.ModelError):
        model.compose_loop(LOOP_F, amplifier, pass_y, divider, sink, load)


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "text", "load"])
def test_composed_loop_refuses_a_garbled_or_missing_figure(garble):
    amplifier, pass_y, divider, sink, load = one_pole()
    if garble == "missing":
        del amplifier["gc"]
    elif garble == "nan":
        divider["beta"] = np.full(LOOP_F.size, 0.5 + 0j)
        divider["beta"][70] = complex("nan")
    elif garble == "short":
        sink = np.zeros(LOOP_F.size - 1)
    elif garble == "text":
        amplifier["y_fb"] = "zero"
    else:
        load = (0.01,)
    with pytest.raises(model.ModelError):
        model.compose_loop(LOOP_F, amplifier, pass_y, divider, sink, load)


@pytest.mark.parametrize("figures", [(0.0, 1e-3, 1e-12, 1e-13, 1e-13),
                                     (0.1, 1e-3, -1e-12, 1e-13, 1e-13),
                                     (0.1, float("nan"), 1e-12, 1e-13, 1e-13)])
def test_pass_device_refuses_a_bad_figure(figures):
    with pytest.raises(model.ModelError):
        model.pass_device(LOOP_F, *figures)


def test_first_order_loop_at_and_above_its_closed_loop_corner():
    corner = 100.0 * (1 + 1e3)
    f = np.array([corner, 10 * corner])
    at, above = np.abs(model.input_to_output(first_order(f, 1e3, 100.0), 1.0))
    assert at == pytest.approx(1e3 / 1001 / math.sqrt(2), rel=1e-3)
    assert above == pytest.approx(at * math.sqrt(2) / math.sqrt(101), rel=1e-3)


def test_input_to_output_is_one_over_beta_inside_the_loop():
    h = model.input_to_output(first_order(np.array([10.0]), 1e5, 1e3), 2 / 3)[0]
    assert h.real == pytest.approx(1.5, rel=1e-4)
    assert abs(h.imag) < 1e-3


def test_output_impedance_falls_by_one_plus_t():
    z = model.output_impedance(first_order(np.array([1.0]), 99.0, 1e6), np.array([1e-3 + 0j]))
    assert abs(z[0]) == pytest.approx(10.0, rel=1e-4)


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
    return {"loop": first_order(F, 1e6, 10.0), "beta": np.full(F.size, 2 / 3 + 0j),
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
