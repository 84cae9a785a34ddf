import math

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15

# KIT MISMATCH COEFFICIENTS
# sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 and ..._pfet_..., one device, V um
AVT_NFET = 8.2e-3
AVT_PFET = 12e-3
# res_high_po: body 2.06 % um / sqrt(W L), heads 6.3 % / sqrt(W) of their resistance
RES_BODY = 2.06e-2
RES_HEAD = 6.3e-2
# rhead_ps: both heads of a segment are 345.8 / (W + 0.156) ohm, W in um; body 325 ohm/sq
RES_HEAD_OHM_UM = 345.8
RES_HEAD_DW = 0.156
RES_SHEET = 325.0
RES_BODY_DL = 0.247


class ModelError(Exception):
    """An input the model cannot use: missing, garbled or out of its range."""


def _array(values, name, positive=False):
    x = np.asarray(values, dtype=float if not np.iscomplexobj(values) else complex)
    if x.ndim != 1 or x.size < 2:
        raise ModelError(f"{name}: needs a list of at least two values")
    if not np.all(np.isfinite(x)):
        raise ModelError(f"{name}: holds a value that is not a number")
    if positive and np.any(np.real(x) <= 0):
        raise ModelError(f"{name}: holds a value that is not positive")
    return x


# NOISE SOURCES

def thermal_psd(resistance, temp_c):
    """4kTR in V^2/Hz."""
    if not resistance > 0 or not temp_c > -ZERO_CELSIUS:
        raise ModelError(f"no thermal noise for R = {resistance} ohm at {temp_c} C")
    return 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * resistance


def source_psd(f, white, flicker, alpha, pole):
    """S(f) = (S_w + S_f / f^alpha) / (1 + (f / f_p)^2), in V^2/Hz or A^2/Hz."""
    f = np.asarray(f, dtype=float)
    return (white + flicker / f ** alpha) / (1 + (f / pole) ** 2)


def fit_source(f, psd):
    """White level, flicker coefficient and slope, and pole of a block's noise spectrum,
    fitted on log S. Returns a dict of source_psd's parameters."""
    f = _array(f, "frequency", positive=True)
    psd = _array(psd, "noise spectrum", positive=True)
    if f.size != psd.size or f.size < 5:
        raise ModelError("noise spectrum: needs five or more points, one a frequency")
    hi = psd[-1]
    lo = psd[0]

    def residual(p):
        white, flicker, alpha, pole = np.exp(p[0]), np.exp(p[1]), p[2], np.exp(p[3])
        return np.log(source_psd(f, white, flicker, alpha, pole)) - np.log(psd)

    start = [math.log(hi), math.log(max(lo - hi, hi * 1e-3) * f[0]), 1.0, math.log(f[-1] * 10)]
    fit = optimize.least_squares(residual, start,
                                 bounds=([-np.inf, -np.inf, 0.3, math.log(f[0])],
                                         [np.inf, np.inf, 2.0, math.log(f[-1] * 1e4)]))
    if not fit.success:
        raise ModelError(f"noise spectrum: the fit did not converge ({fit.message})")
    return {"white": math.exp(fit.x[0]), "flicker": math.exp(fit.x[1]),
            "alpha": float(fit.x[2]), "pole": math.exp(fit.x[3]),
            "fit_db": float(10 / math.log(10) * np.max(np.abs(fit.fun)))}


# LOOP

def loop_gain(f, t0, f1, f2):
    """T(f) = T0 / ((1 + j f/f1) (1 + j f/f2)); positive T0 is negative feedback."""
    s = 1j * np.asarray(f, dtype=float)
    return t0 / ((1 + s / f1) * (1 + s / f2))


def fit_loop(f, gain, f_max):
    """DC gain and two poles of a measured loop gain, fitted on log T up to f_max."""
    f = _array(f, "loop frequency", positive=True)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != f.shape or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ModelError("loop gain: garbled or not one value a frequency")
    if np.real(gain[0]) <= 0:
        raise ModelError("loop gain: positive feedback at the lowest frequency")
    band = f <= f_max
    if band.sum() < 5:
        raise ModelError(f"loop gain: fewer than five points below {f_max} Hz")
    fb, gb = f[band], gain[band]
    t0 = abs(gb[0])
    below = np.nonzero(np.abs(gb) < t0 / math.sqrt(2))[0]
    f1 = fb[below[0]] if below.size else fb[-1]

    def residual(p):
        d = np.log(loop_gain(fb, math.exp(p[0]), math.exp(p[1]), math.exp(p[2]))) - np.log(gb)
        d = np.concatenate([np.real(d), np.angle(np.exp(1j * np.imag(d)))])
        return d

    fit = optimize.least_squares(residual, [math.log(t0), math.log(f1), math.log(f_max * 10)])
    if not fit.success:
        raise ModelError(f"loop gain: the fit did not converge ({fit.message})")
    t0, f1, f2 = np.exp(fit.x)
    if f2 < f1:
        f1, f2 = f2, f1
    return {"t0": float(t0), "f1": float(f1), "f2": float(f2)}


def input_to_output(f, loop, beta):
    """VOUT per volt at the amplifier's input: (1 / beta) T / (1 + T)."""
    t = loop_gain(f, loop["t0"], loop["f1"], loop["f2"])
    return t / (1 + t) / np.asarray(beta)


def output_impedance(f, loop, admittance):
    """Closed-loop impedance at VOUT: the open loop's 1 / Y over 1 + T."""
    t = loop_gain(f, loop["t0"], loop["f1"], loop["f2"])
    return 1 / np.asarray(admittance) / (1 + t)


# OUTPUT NOISE

def output_noise(f, block):
    """VOUT noise density in V/rtHz from the blocks' figures.

    block: 'loop' (fit_loop), 'beta' (complex divider ratio at f), 'amplifier', 'reference',
    'divider' (source_psd parameters, V^2/Hz at the amplifier's input), 'bias' (a list of
    (source_psd parameters of a bias line, complex transfer of that line to the input at f)),
    'admittance' (complex open-loop admittance at VOUT at f) and 'current' (a list of
    source_psd parameters of currents into VOUT, A^2/Hz)."""
    f = _array(f, "frequency", positive=True)
    try:
        at_input = (source_psd(f, **_psd(block["amplifier"]))
                    + source_psd(f, **_psd(block["reference"]))
                    + source_psd(f, **_psd(block["divider"])))
        for line, transfer in block["bias"]:
            at_input = at_input + source_psd(f, **_psd(line)) * np.abs(transfer) ** 2
        currents = sum(source_psd(f, **_psd(c)) for c in block["current"])
        gain = input_to_output(f, block["loop"], block["beta"])
        z_out = output_impedance(f, block["loop"], block["admittance"])
    except KeyError as err:
        raise ModelError(f"block figures: {err} is missing") from err
    density = np.sqrt(np.abs(gain) ** 2 * at_input + np.abs(z_out) ** 2 * currents)
    if not np.all(np.isfinite(density)):
        raise ModelError("output noise: not a number at some frequency")
    return density


def _psd(p):
    return {k: p[k] for k in ("white", "flicker", "alpha", "pole")}


def integrated_rms(f, density, f_lo, f_hi, points_per_decade=200):
    """sqrt of the integral of density^2 from f_lo to f_hi, density interpolated on log-log."""
    f = _array(f, "frequency", positive=True)
    density = _array(density, "noise density", positive=True)
    if f.size != density.size or np.any(np.diff(f) <= 0):
        raise ModelError("noise density: frequencies must rise, one value each")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9) or f_hi <= f_lo:
        raise ModelError(f"band {f_lo} to {f_hi} Hz is not inside {f[0]} to {f[-1]} Hz")
    n = int(points_per_decade * math.log10(f_hi / f_lo)) + 2
    grid = np.logspace(math.log10(f_lo), math.log10(f_hi), n)
    s = np.exp(np.interp(np.log(grid), np.log(f), 2 * np.log(density)))
    return math.sqrt(integrate.trapezoid(s, grid))


# OUTPUT ERROR

def vth_sigma(avt, w, l):
    """Threshold mismatch of one device, V, from avt in V um and W, L in um."""
    if not (w > 0 and l > 0):
        raise ModelError(f"device of W = {w}, L = {l}")
    return avt / math.sqrt(w * l)


def offset_sigma(terms):
    """Input-referred offset sigma: sqrt(sum of (gm_i / gm_in x sigma_Vth,i)^2), terms as
    (gm ratio, sigma) pairs."""
    if not terms:
        raise ModelError("offset: no devices")
    return math.sqrt(sum((ratio * sigma) ** 2 for ratio, sigma in terms))


def segment_sigma(w, l):
    """Relative resistance sigma of one res_high_po segment: body and heads, and its ohms."""
    if not (w > 0 and l > 0):
        raise ModelError(f"resistor of W = {w}, L = {l}")
    body = RES_SHEET * (l + RES_BODY_DL) / w
    heads = RES_HEAD_OHM_UM / (w + RES_HEAD_DW)
    sigma_ohm = math.hypot(body * RES_BODY / math.sqrt(w * l), heads * RES_HEAD / math.sqrt(w))
    return sigma_ohm / (body + heads), body + heads


def unit_sigma(segments):
    """Relative sigma of a unit of series segments, each (W, L) in um."""
    if not segments:
        raise ModelError("divider unit: no segments")
    parts = [segment_sigma(w, l) for w, l in segments]
    total = sum(r for _, r in parts)
    return math.sqrt(sum((s * r) ** 2 for s, r in parts)) / total


def vout_mean(v_ref, offset, beta):
    """VOUT = (VREF + offset) / beta, offset being FB - VREF at the operating point."""
    if not 0 < beta < 1:
        raise ModelError(f"divider ratio {beta}")
    return (v_ref + offset) / beta


def vout_sigma(offset_sig, beta, vout, top, bottom):
    """VOUT sigma: the offset times 1/beta and the ratio's spread, (1 - beta) VOUT times
    the root sum of the two sides' relative sigmas."""
    if not 0 < beta < 1:
        raise ModelError(f"divider ratio {beta}")
    return math.hypot(offset_sig / beta, (1 - beta) * vout * math.hypot(top, bottom))
