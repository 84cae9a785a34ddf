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

def pass_device(f, gm, gds, cgs, cgd, cdb):
    """Currents into the pass device's gate and drain per volt, source and body at AC ground:
    y_gg = s (Cgs + Cgd), y_gd = -s Cgd, y_dg = gm - s Cgd, y_dd = gds + s (Cgd + Cdb).
    gm is positive: a rising gate takes current out of the PMOS's drain."""
    figures = {"gm": gm, "gds": gds, "cgs": cgs, "cgd": cgd, "cdb": cdb}
    for name, x in figures.items():
        if not (math.isfinite(x) and x >= 0) or name == "gm" and x == 0:
            raise ModelError(f"pass device: {name} = {x}")
    s = 2j * math.pi * _array(f, "frequency", positive=True)
    return {"gg": s * (cgs + cgd), "gd": -s * cgd, "dg": gm - s * cgd,
            "dd": gds + s * (cgd + cdb)}


def compose_loop(f, amplifier, pass_y, divider, sink, load):
    """Loop gain at VG from the blocks' figures, as Middlebrook's break at VG reads it, with the
    closed loop's feedback factor and the admittance at VOUT.

    amplifier: 'gm' (current out of OUT per volt at FB), 'gc' (current out of OUT per volt at
    VOUT, through the compensation), 'y_out', 'y_fb', 'y_vout' (admittances into OUT, FB and
    VOUT), 'y_fb_vout' (into FB per volt at VOUT) and 'y_vout_fb' (into VOUT per volt at FB).
    pass_y: pass_device. divider: its h-parameters from VOUT to FB, 'beta' (FB per volt at VOUT,
    FB open), 'y_in' (into VOUT, FB open), 'z_fb' (FB per ampere into FB, VOUT at AC ground) and
    'h_rev' (into VOUT per ampere into FB). sink: admittance into it at VOUT. load: (conductance,
    capacitance). Each figure is one value or one complex value a frequency. The amplifier is
    taken as unilateral: what OUT does to its FB and VOUT pins is left out."""
    f = _array(f, "frequency", positive=True)
    s = 2j * math.pi * f
    try:
        a = {k: _spectrum(amplifier[k], f, "amplifier " + k) for k in
             ("gm", "gc", "y_out", "y_fb", "y_vout", "y_fb_vout", "y_vout_fb")}
        p = {k: _spectrum(pass_y[k], f, "pass device " + k) for k in ("gg", "gd", "dg", "dd")}
        d = {k: _spectrum(divider[k], f, "divider " + k) for k in ("beta", "y_in", "z_fb", "h_rev")}
        y_sink = _spectrum(sink, f, "sink")
        g_load, c_load = load
    except (KeyError, TypeError, ValueError) as err:
        raise ModelError(f"block figures: {err} is missing or garbled") from err
    if not (g_load >= 0 and c_load >= 0):
        raise ModelError(f"load of {g_load} S and {c_load} F")

    # FB, loaded by the amplifier's input
    beta = (d["beta"] - d["z_fb"] * a["y_fb_vout"]) / (1 + d["z_fb"] * a["y_fb"])
    y_div = d["y_in"] - d["h_rev"] * (a["y_fb"] * beta + a["y_fb_vout"])

    # VOUT per volt at the pass gate
    y_vout = (p["dd"] + y_div + a["y_vout"] + a["y_vout_fb"] * beta + y_sink
              + g_load + s * c_load)
    h = -p["dg"] / y_vout

    # VG: the amplifier's current into its own and the pass gate's admittance
    y_gate = p["gg"] + p["gd"] * h
    t = -(a["gm"] * beta + a["gc"]) * h / (a["y_out"] + y_gate)
    if not np.all(np.isfinite(t)):
        raise ModelError("composed loop: not a number at some frequency")
    if t[0].real <= 0:
        raise ModelError(f"composed loop: {t[0]:.3g} at {f[0]:g} Hz is not negative feedback")
    return {"loop": t, "beta": beta, "admittance": y_vout}


def _spectrum(x, f, name):
    x = np.asarray(x, dtype=complex)
    if x.ndim == 0:
        x = np.full(f.shape, x)
    if x.shape != f.shape or not np.all(np.isfinite(x)):
        raise ModelError(f"{name}: not one number a frequency")
    return x


def input_to_output(loop, beta):
    """VOUT per volt at the amplifier's input: (1 / beta) T / (1 + T)."""
    t = np.asarray(loop)
    return t / (1 + t) / np.asarray(beta)


def output_impedance(loop, admittance):
    """Closed-loop impedance at VOUT: the open loop's 1 / Y over 1 + T."""
    return 1 / np.asarray(admittance) / (1 + np.asarray(loop))


# OUTPUT NOISE

def output_noise(f, block):
    """VOUT noise density in V/rtHz from the blocks' figures.

    block: 'loop', 'beta' and 'admittance' (compose_loop's, at f), 'amplifier', 'reference',
    'divider' (source_psd parameters, V^2/Hz at the amplifier's input), 'bias' (a list of
    (source_psd parameters of a bias line, complex transfer of that line to the input at f)) and
    'current' (a list of source_psd parameters of currents into VOUT, A^2/Hz)."""
    f = _array(f, "frequency", positive=True)
    try:
        at_input = (source_psd(f, **_psd(block["amplifier"]))
                    + source_psd(f, **_psd(block["reference"]))
                    + source_psd(f, **_psd(block["divider"])))
        for line, transfer in block["bias"]:
            at_input = at_input + source_psd(f, **_psd(line)) * np.abs(transfer) ** 2
        currents = sum(source_psd(f, **_psd(c)) for c in block["current"])
        loop = _spectrum(block["loop"], f, "loop")
        gain = input_to_output(loop, _spectrum(block["beta"], f, "feedback factor"))
        z_out = output_impedance(loop, _spectrum(block["admittance"], f, "admittance at VOUT"))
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
