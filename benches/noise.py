"""Noise bench: block runs set the model's figures at the corner, then the model and the whole
regulator's .noise at 0.1 and 20 mA.

    python3 benches/noise.py        (from the project root, with signoff's SIGNOFF_* set)

Prints model_err_db (the largest |model / transistors| at 10 kHz over both loads, in dB) and
vn_uvrms (the model's noise from 10 Hz to 100 kHz, the larger of the two loads), the model's
output error figures and the loop composed from the blocks against the whole regulator's loop gain
(loop_err_db, up to the unity-gain frequency). Writes noise_density.csv and loop_gain.csv (both
loops from 10 Hz to 100 MHz). Exits 1 when a run or a reading fails.
"""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import erdlo_model as model  # noqa: E402
import meas  # noqa: E402
import post  # noqa: E402

LOADS = {"0.1m": 1e-4, "20m": 2e-2}
F_CHECK = 1e4
BAND = (10.0, 1e5)
DECKS = os.path.join(ROOT, "benches", "noise")
VREF_V = 1.2  # the benches' reference source
VOUT_NOMINAL = 1.8  # where the divider's ratio is read
FB_SPAN = 0.01  # V, the reach of the amplifier's FB servo either side of vrs
BIAS_NETS = ("vrs", "vbn", "vbp", "vcp", "vcn", "enea", "vqfg", "enb", "qrst", "ena")


class BenchError(Exception):
    """A run or a reading of this bench failed."""


# RUNS

def run(folder, deck):
    shutil.copy(os.path.join(DECKS, deck), folder)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT, timeout=1800)
    text = open(log).read()
    if done.returncode != 0 or re.search(r"^\s*Error|fatal|singular matrix|Too many iterations",
                                          text, re.M | re.I):
        raise BenchError(f"{deck} failed in {folder}; see {log}")
    return text


def read_values(path):
    """'name = value' lines of an ngspice print."""
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise BenchError(f"cannot read {path}: {err}") from err
    for line in lines:
        m = re.match(r"^(\S+) = (\S+)$", line.strip())
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    if not values:
        raise BenchError(f"{path}: no values")
    return values


def read_columns(path, allow_nan=False):
    """A wrdata file as numpy columns; per-source noise columns may be nan."""
    try:
        with open(path) as fh:
            names = fh.readline().split()
            rows = [ln.split() for ln in fh if ln.strip()]
    except OSError as err:
        raise BenchError(f"cannot read {path}: {err}") from err
    if len(rows) < 2 or any(len(r) != len(names) for r in rows):
        raise BenchError(f"{path}: garbled or empty")
    data = np.array(rows, dtype=float)
    if not allow_nan and not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not a number")
    return {n: data[:, k] for k, n in enumerate(names)}


def value(values, name):
    try:
        return values[name]
    except KeyError:
        raise BenchError(f"operating point: no {name}") from None


# NETLIST

def subckt_lines(netlist, name):
    lines, inside = [], False
    for line in open(netlist).read().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt " + name + " "):
            inside = True
        elif inside and low.startswith(".ends"):
            return lines
        elif inside and low[:1] == "x":
            lines.append(line.split())
    raise BenchError(f"{netlist}: no subcircuit {name}")


def params(tokens):
    return {k.lower(): float(v) for k, v in (t.split("=") for t in tokens if "=" in t)}


def amplifier_devices(netlist):
    """The devices whose threshold mismatch reaches the amplifier's offset, by their nets:
    the input pair (gate FB or VREF), the folded sources (gate vbp on f1 or f2) and the
    mirror (gate c1 on n3 or n4)."""
    found = {"pair": [], "sources": [], "mirror": []}
    for t in subckt_lines(netlist, "erdlo_ea"):
        name, d, g, s, model_name = t[0].lower(), t[1].lower(), t[2].lower(), t[3].lower(), t[5]
        p = params(t[6:])
        kind = "nfet" if "nfet" in model_name else "pfet" if "pfet" in model_name else None
        if kind is None:
            continue
        ends = {d, s}
        if kind == "nfet" and g in ("fb", "vref"):
            found["pair"].append((name, model_name, g, p["w"], p["l"], kind))
        elif kind == "pfet" and g == "vbp" and ends & {"f1", "f2"}:
            found["sources"].append((name, model_name, (ends & {"f1", "f2"}).pop(), p["w"], p["l"], kind))
        elif kind == "nfet" and g == "c1" and ends & {"n3", "n4"}:
            found["mirror"].append((name, model_name, (ends & {"n3", "n4"}).pop(), p["w"], p["l"], kind))
    for group, devices in found.items():
        sides = {d[2] for d in devices}
        if len(sides) != 2:
            raise BenchError(f"erdlo_ea: the {group} has devices on {sorted(sides)}, not two sides")
    return found


def divider_units(netlist):
    """Segments (W, L) of the top (VOUT to FB) and bottom (FB to VSS) of the divider, followed
    from port to port through the nets between segments."""
    segments = []
    for t in subckt_lines(netlist, "erdlo_div"):
        if "res_high_po" not in t[4]:
            continue
        p = params(t[5:])
        w = p.get("w")
        m = re.search(r"res_high_po_(\d+)p(\d+)", t[4])
        if w is None and m:
            w = float(f"{m.group(1)}.{m.group(2)}")
        if w is None or "l" not in p:
            raise BenchError(f"erdlo_div: no W or L on {t[0]}")
        a, b = t[1].lower(), t[2].lower()
        if a != b:
            segments.append((a, b, w, p["l"]))

    used = set()

    def chain(start, stop):
        out, net = [], start
        while net != stop:
            step = [k for k, s in enumerate(segments) if k not in used and net in s[:2]]
            if len(step) != 1:
                raise BenchError(f"erdlo_div: {len(step)} segments leave {net} towards {stop}")
            k = step[0]
            used.add(k)
            a, b, w, l = segments[k]
            out.append((w, l))
            net = b if a == net else a
        return out

    top = chain("vout", "fb")
    bottom = chain("vss", "rmid") + chain("rmid", "fb")
    return top, bottom


def resistor_count(netlist):
    """res_high_po instances whose two ends differ, in every cell of the netlist."""
    count = 0
    for line in open(netlist).read().splitlines():
        t = line.split()
        if len(t) > 4 and t[0][:1].lower() == "x" and "res_high_po" in t[4] and t[1] != t[2]:
            count += 1
    return count


# BLOCK FIGURES AT ONE LOAD

def point(folder, params, op, prefixes=(), extra_save=(), guesses=None):
    """The blocks' operating point as parameters, and the regulator's as nodesets of the named
    blocks' inner nets, which with guesses ({net: volts}) only start Newton's search."""
    names = sorted(params)
    lines = [".param " + " ".join(f"{n}={params[n]:.9g}" for n in names[k:k + 6])
             for k in range(0, len(names), 6)]
    if guesses:
        lines.append(".nodeset " + " ".join(f"v({n})={v:.9g}" for n, v in guesses.items()))
    for prefix in prefixes:
        sets = [f"v({prefix}.{k[len('xdut.' + prefix) + 1:]})={v:.9g}" for k, v in op.items()
                if k.startswith(f"xdut.{prefix}.") and "#" not in k]
        for k in range(0, len(sets), 6):
            lines.append(".nodeset " + " ".join(sets[k:k + 6]))
    if extra_save:
        lines.append(".save all " + " ".join(extra_save))
    with open(os.path.join(folder, "point.inc"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def gate_for_current(vg, current, need):
    """The gate voltage at which the pass device carries need, from a sweep of its gate (rising
    vg, falling current)."""
    try:
        found = meas.crossings(list(vg), list(current), need, "down")
    except meas.MeasureError as err:
        raise BenchError(f"pass device's sweep: {err}") from err
    if len(found) != 1:
        raise BenchError(f"pass device's sweep: {len(found)} gate voltages carry {need:.4g} A")
    return found[0]


def block_runs(top, load, amps, vdd, op, devices):
    """Each block alone at the blocks' own operating point: the bias with FB at VREF, VOUT at
    vrs / beta, the pass gate at the voltage that carries the load, the divider and the sink, and
    the amplifier's FB where its output rests there."""
    base = os.path.join(top, f"load_{load}")
    folders = {}

    def block(deck, params, prefixes=(), extra_save=(), guesses=None):
        folder = os.path.join(base, deck[:-3])
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(top, "kit.inc"), folder)
        point(folder, params, op, prefixes, extra_save, guesses)
        run(folder, deck)
        folders[deck[:-3]] = folder
        return folder

    # bias
    params = {"vbat_op": vdd, "fbb_op": VREF_V}
    bias_op = read_values(os.path.join(block("bias.sp", params, ["xbias"]), "bias_op.txt"))
    params.update({f"{n}_op": value(bias_op, n) for n in BIAS_NETS})

    # divider, and the VOUT that it and the reference set
    div_op = read_values(os.path.join(block("div.sp", dict(params, vout_op=VOUT_NOMINAL)),
                                      "div_op.txt"))
    vout = value(div_op, "vo")
    params["vout_op"] = params["vrs_op"] * vout / value(div_op, "fb")
    i_div = -value(div_op, "vo#branch") * params["vout_op"] / vout

    # pass device's need
    folder = block("pass.sp", params, ["xsink"])
    i_sink = value(read_values(os.path.join(folder, "pass_op.txt")), "vms#branch")
    sweep = read_columns(os.path.join(folder, "pass_sweep.dat"))
    params["vg_op"] = gate_for_current(column(sweep, "v-sweep"), column(sweep, "ipass"),
                                       amps + i_div + i_sink)
    block("out.sp", params, ["xsink"])
    block("drive.sp", params, ["xdrive"])

    # amplifier with its bias, then alone for its noise; the servo's reach is bounded, because
    # the bias's power-good input on FB gives it a second solution with FB far below VREF
    params.update(fb_op=params["vrs_op"], fb_span=FB_SPAN, fb_gain=0.0)
    guesses = {"fb": params["vrs_op"], "vrs": params["vrs_op"]}
    held = read_values(os.path.join(block("ea_loop.sp", params, ["xbias", "xea"],
                                          guesses=guesses), "ea_loop_op.txt"))
    if abs(value(held, "vrs") - params["vrs_op"]) > 0.8 * FB_SPAN:
        raise BenchError(f"ea_loop with FB held: vrs rests at {value(held, 'vrs'):.6g} V")
    # then the servo on, from every node of the held run; 1e8 V/A takes OUT's current to within
    # about 1/40 of its value at FB = vrs, and a steeper servo threw Newton into the reset state
    params["fb_gain"] = 1e6 / FB_SPAN
    guesses = {n: v for n, v in held.items() if "#" not in n and not n.startswith("m.")}
    loop_op = read_values(os.path.join(block("ea_loop.sp", params, guesses=guesses),
                                       "ea_loop_op.txt"))
    params["fb_op"] = value(loop_op, "fb")
    if abs(params["fb_op"] - params["vrs_op"]) > 0.8 * FB_SPAN:
        raise BenchError(f"ea_loop: FB rests at {params['fb_op']:.6g} V, at the servo's reach")
    gm_names = {d[0]: f"@m.xea.{d[0]}.m{d[1].lower()}[gm]" for g in devices.values() for d in g}
    block("ea.sp", params, ["xea"], list(gm_names.values()),
          {"out": params["vg_op"], "fb": params["fb_op"]})
    return folders, gm_names, params


def column(cols, name):
    try:
        return cols[name]
    except KeyError:
        raise BenchError(f"no column {name}; have {sorted(cols)}") from None


def complex_column(path, stem):
    cols = read_columns(path)
    return cols["frequency"], column(cols, stem + "r") + 1j * column(cols, stem + "i")


def on_grid(f, values, grid):
    """values (one a frequency of f) at the frequencies of grid, each of which must be in f."""
    k = np.searchsorted(f, grid * (1 - 1e-9))
    if np.any(k >= f.size) or not np.allclose(f[np.minimum(k, f.size - 1)], grid, rtol=1e-6):
        raise BenchError("the block runs' frequencies are not one grid")
    return values[k]


def amplifier_figures(folder):
    """The amplifier's figures for the composed loop from its three AC runs, each driving one of
    FB, VOUT and OUT and reading the currents into all three."""
    into, grids = {}, []
    for port in ("fb", "vout", "out"):
        path = os.path.join(folder, f"ea_y_{port}.dat")
        into[port] = {}
        for pin, stem in (("fb", "if"), ("vout", "iv"), ("out", "ig")):
            f, into[port][pin] = complex_column(path, stem)
            grids.append(f)
    if any(g.shape != grids[0].shape or not np.allclose(g, grids[0]) for g in grids):
        raise BenchError("the amplifier's AC runs have different frequencies")
    return grids[0], {"gm": -into["fb"]["out"], "gc": -into["vout"]["out"],
                      "y_out": into["out"]["out"], "y_fb": into["fb"]["fb"],
                      "y_vout": into["vout"]["vout"], "y_fb_vout": into["vout"]["fb"],
                      "y_vout_fb": into["fb"]["vout"]}


def drive_figures(folder):
    """The gate drive's figures from its two AC runs (VOUT driven, then VG): the current out of VG
    per volt at VOUT, and the admittances into VG and into VOUT."""
    into, grids = {}, []
    for port in ("vout", "vg"):
        path = os.path.join(folder, f"drive_y_{port}.dat")
        into[port] = {}
        for pin, stem in (("vout", "iv"), ("vg", "ig")):
            f, into[port][pin] = complex_column(path, stem)
            grids.append(f)
    if any(g.shape != grids[0].shape or not np.allclose(g, grids[0]) for g in grids):
        raise BenchError("the gate drive's AC runs have different frequencies")
    return grids[0], {"gc": -into["vout"]["vg"], "y_out": into["vg"]["vg"],
                      "y_vout": into["vout"]["vout"]}


def loop_figures(folders, cload):
    """The composed loop, its feedback factor and the admittance at VOUT, on the AC runs' grid.
    The gate drive is on the amplifier's side of the break at VG: its current into VG per volt
    at VOUT adds to the amplifier's through the compensation, and its admittances to the
    amplifier's at OUT and VOUT."""
    f, amplifier = amplifier_figures(folders["ea_loop"])
    fv, drive = drive_figures(folders["drive"])
    if fv.shape != f.shape or not np.allclose(fv, f):
        raise BenchError("the amplifier's and the gate drive's AC runs differ in frequency")
    for k in ("gc", "y_out", "y_vout"):
        amplifier[k] = amplifier[k] + drive[k]
    spot = read_values(os.path.join(folders["out"], "pass_pi.txt"))
    pi = {n: value(spot, "pass_" + n) for n in ("gm", "gds", "cgg", "cgd", "cdd")}
    pi["cgs"] = pi["cgg"] - pi["cgd"]
    pi["cdb"] = pi["cdd"] - pi["cgd"]
    pass_y = model.pass_device(f, pi["gm"], pi["gds"], pi["cgs"], pi["cgd"], pi["cdb"])
    fd, beta = complex_column(os.path.join(folders["div"], "div_ac.dat"), "b")
    _, y_in = complex_column(os.path.join(folders["div"], "div_ac.dat"), "y")
    _, z_fb = complex_column(os.path.join(folders["div"], "div_fb.dat"), "z")
    _, h_rev = complex_column(os.path.join(folders["div"], "div_fb.dat"), "h")
    fs, sink = complex_column(os.path.join(folders["out"], "out_ac.dat"), "ys")
    for other in (fd, fs):
        if other.shape != f.shape or not np.allclose(other, f):
            raise BenchError("the amplifier's, the divider's and the sink's AC runs differ in frequency")
    divider = {"beta": beta, "y_in": y_in, "z_fb": z_fb, "h_rev": h_rev}
    # the benches' loads are current sinks, so the load conductance is nil
    composed = model.compose_loop(f, amplifier, pass_y, divider, sink, (0.0, cload))
    return f, composed, amplifier, pi


def spectrum(path, column="onoise_spectrum"):
    cols = read_columns(path)
    return cols["frequency"], cols[column] ** 2


def figures(folders, gm_names, devices, units, params, cload):
    """The model's inputs at one load, from the block runs."""
    f, ea_psd = spectrum(os.path.join(folders["ea"], "ea_noise.dat"), "inoise_spectrum")
    ea_op = read_values(os.path.join(folders["ea"], "ea_op.txt"))
    block = {"amplifier": model.fit_source(f, ea_psd)}
    fr, ref_psd = spectrum(os.path.join(folders["bias"], "bias_vrs.dat"))
    block["reference"] = model.fit_source(fr, ref_psd)
    fd, div_psd = spectrum(os.path.join(folders["div"], "div_noise.dat"))
    block["divider"] = model.fit_source(fd, div_psd)
    for other in (fr, fd):
        if other.shape != f.shape or not np.allclose(other, f):
            raise BenchError("the block runs have different frequencies")

    # bias lines through the amplifier
    h_in = read_columns(os.path.join(folders["ea"], "ea_ac_vin.dat"))
    h_in = h_in["re"] + 1j * h_in["im"]
    block["bias"] = []
    for line in ("vbn", "vbp", "vcp", "vcn"):
        h = read_columns(os.path.join(folders["ea"], f"ea_ac_{line}.dat"))
        _, psd = spectrum(os.path.join(folders["bias"], f"bias_{line}.dat"))
        block["bias"].append((model.fit_source(f, psd), (h["re"] + 1j * h["im"]) / h_in))

    # loop, feedback factor and admittance at VOUT
    fl, composed, amplifier, pi = loop_figures(folders, cload)
    for key in ("loop", "beta", "admittance"):
        block[key] = on_grid(fl, composed[key], f)
    block["current"] = [model.fit_source(*spectrum(os.path.join(folders["out"], n)))
                        for n in ("pass_noise.dat", "sink_noise.dat")]

    # output error: reference, offset, ratio and mismatch
    div_op = read_values(os.path.join(folders["div"], "div_op.txt"))
    beta_dc = value(div_op, "fb") / value(div_op, "vo")
    gain_dc = abs(h_in[0])
    offset = (value(ea_op, "fb") + (params["vg_op"] - value(ea_op, "out")) / gain_dc
              - value(ea_op, "vin"))
    gm = {name: abs(value(ea_op, key)) for name, key in gm_names.items()}
    side_gm = {}
    for d in devices["pair"]:
        side_gm[d[2]] = side_gm.get(d[2], 0) + gm[d[0]]
    gm_in = sum(side_gm.values()) / 2
    terms = [(gm[d[0]] / side_gm[d[2]], model.vth_sigma(model.AVT_NFET, d[3], d[4]))
             for d in devices["pair"]]
    for group in ("sources", "mirror"):
        terms += [(gm[d[0]] / gm_in, model.vth_sigma(model.AVT_PFET if d[5] == "pfet" else
                                                     model.AVT_NFET, d[3], d[4]))
                  for d in devices[group]]
    mean = model.vout_mean(params["vrs_op"], offset, beta_dc)
    sigma = model.vout_sigma(model.offset_sigma(terms), beta_dc, mean,
                             model.unit_sigma(units[0]), model.unit_sigma(units[1]))
    error = {"mean": mean, "sigma": sigma, "offset": offset, "beta": beta_dc,
             "gain_db": 20 * math.log10(gain_dc), "gm_in": gm_in,
             "offset_sigma": model.offset_sigma(terms)}
    loop = {"f": fl, "composed": composed["loop"], "ea_gm": abs(amplifier["gm"][0]),
            "pass_gm": pi["gm"], "pass_cgs": pi["cgs"], "pass_cgd": pi["cgd"]}
    return f, block, error, loop


def unity_gain_frequency(f, loop):
    """The highest frequency at which |T| falls through 1, interpolated on log f and dB."""
    try:
        found = meas.crossings(list(np.log10(f)), list(20 * np.log10(np.abs(loop))), 0.0, "down")
    except meas.MeasureError as err:
        raise BenchError(f"loop gain: {err}") from err
    if not found:
        raise BenchError("loop gain: |T| never falls through 1")
    return 10 ** found[-1]


def loop_agreement(f, composed, whole):
    """The largest difference of the composed loop from the whole loop, in dB of magnitude and
    in degrees of phase, up to the later of their unity-gain frequencies, and both unity-gain
    frequencies."""
    f = np.asarray(f, dtype=float)
    composed, whole = np.asarray(composed, dtype=complex), np.asarray(whole, dtype=complex)
    if (not f.shape == composed.shape == whole.shape or f.size < 2
            or not np.all(np.isfinite(composed) & np.isfinite(whole))
            or np.any(composed == 0) or np.any(whole == 0)):
        raise BenchError("loop gains: not one finite, nonzero value a frequency each")
    fc_composed = unity_gain_frequency(f, composed)
    fc_whole = unity_gain_frequency(f, whole)
    ratio = (composed / whole)[f <= max(fc_composed, fc_whole)]
    return {"db": float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
            "deg": float(np.max(np.abs(np.degrees(np.angle(ratio))))),
            "ugf_composed": fc_composed, "ugf_whole": fc_whole}


# WHOLE REGULATOR

def regulator_noise(path, netlist_resistors):
    """The whole regulator's output noise, and at 10 kHz its sources: those that read nan (a
    negative density), the share that the sources leave unexplained, and the res_high_po
    bodies that make thermal noise, which must be every one in the netlist."""
    name = os.path.basename(path)
    cols = read_columns(path, allow_nan=True)
    f, total = cols["frequency"], cols["onoise_spectrum"]
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise BenchError(f"{name}: the output noise is not a positive number")
    k = int(np.argmin(np.abs(np.log(f / F_CHECK))))
    if abs(f[k] / F_CHECK - 1) > 1e-6:
        raise BenchError(f"{name}: no point at {F_CHECK} Hz")
    leaves = [n for n in cols if n.startswith("onoise") and n != "onoise_spectrum"
              and re.search(r"(\.1overf|\.id|\.ig[bds]|\.rb..|\.r[dgs]|_thermal|_1overf)$", n)]
    negative = [n for n in leaves if not np.isfinite(cols[n][k])]
    known = sum(cols[n][k] ** 2 for n in leaves if np.isfinite(cols[n][k]))
    bodies = [n for n in leaves if re.search(r"\.rbody_thermal$", n)]
    noisy = [n for n in bodies if cols[n][k] > 0]
    if len(noisy) < netlist_resistors:
        raise BenchError(f"{name}: {len(noisy)} res_high_po bodies make thermal noise at "
                         f"10 kHz, the netlist has {netlist_resistors} with two different ends")
    return f, total, {"negative": len(negative), "unexplained": 1 - known / total[k] ** 2,
                      "resistors": len(noisy)}


def main():
    top = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (top and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        vdd, cload = (float(os.environ.get("SIGNOFF_" + n, "nan")) for n in ("VDD", "CLOAD"))
    except ValueError:
        vdd = cload = float("nan")
    if not (math.isfinite(vdd) and math.isfinite(cload)):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_CLOAD must be numbers")
    with open(os.path.join(top, "kit.inc"), "w") as fh:
        fh.write(f".include {header}\n.include {netlist}\n"
                 f".include {os.path.join(ROOT, 'cells', 'erdlo.spice')}\n")
    shutil.copy(os.path.join(ROOT, "benches", "settle.inc"), top)
    text = run(top, "regulator.sp")
    if "is not the power-up's settled state" in text:
        raise BenchError("the regulator's operating point is not its power-up's settled state")

    devices = amplifier_devices(netlist)
    units = divider_units(netlist)
    resistors = resistor_count(netlist)
    rows, loop_rows, out = [], [], []
    err_db, vn, vn_tran, means, sigmas, errors, loop_db = [], [], [], [], [], [], []
    for load, amps in LOADS.items():
        op = read_values(os.path.join(top, f"op_{load}.txt"))
        folders, gm_names, params = block_runs(top, load, amps, vdd, op, devices)
        f, block, error, loop = figures(folders, gm_names, devices, units, params, cload)
        fw, whole = post.loop_gain_table(top, f"loop_{load}")
        if len(fw) != loop["f"].size or not np.allclose(fw, loop["f"]):
            raise BenchError("the regulator's and the blocks' loop runs have different frequencies")
        agree = loop_agreement(loop["f"], loop["composed"], whole)
        loop_db.append(agree["db"])
        loop_rows += [(fq, amps, w, c) for fq, w, c in zip(loop["f"], whole, loop["composed"])]
        density = model.output_noise(f, block)
        ft, tran, check = regulator_noise(os.path.join(top, f"noise_{load}.dat"), resistors)
        if ft.shape != f.shape or not np.allclose(ft, f):
            raise BenchError("the regulator's and the blocks' noise have different frequencies")
        k = int(np.argmin(np.abs(np.log(f / F_CHECK))))
        err_db.append(20 * math.log10(density[k] / tran[k]))
        vn.append(model.integrated_rms(f, density, *BAND))
        vn_tran.append(model.integrated_rms(f, tran, *BAND))
        means.append(error["mean"])
        sigmas.append(error["sigma"])
        errors.append(error["mean"] - value(op, "vout"))
        tag = "lo" if amps < 1e-3 else "hi"
        amp10k = math.sqrt(block["amplifier"]["white"] + block["amplifier"]["flicker"]
                           / F_CHECK ** block["amplifier"]["alpha"])
        out += [f"model_10k_nv_{tag} = {density[k] * 1e9:.6g}",
                f"tran_10k_nv_{tag} = {tran[k] * 1e9:.6g}",
                f"model_err_db_{tag} = {err_db[-1]:.6g}",
                f"ea_in_10k_nv_{tag} = {amp10k * 1e9:.6g}",
                f"loop_db_{tag} = {20 * math.log10(abs(loop['composed'][0])):.6g}",
                f"loop_err_db_{tag} = {agree['db']:.4g}",
                f"loop_err_deg_{tag} = {agree['deg']:.4g}",
                f"ugf_mhz_{tag} = {agree['ugf_whole'] / 1e6:.5g}",
                f"ugf_model_mhz_{tag} = {agree['ugf_composed'] / 1e6:.5g}",
                f"vg_pass_v_{tag} = {params['vg_op']:.6g}",
                f"vg_diff_mv_{tag} = {(params['vg_op'] - value(op, 'vga')) * 1e3:.4g}",
                f"pass_gm_ms_{tag} = {loop['pass_gm'] * 1e3:.5g}",
                f"pass_cgs_pf_{tag} = {loop['pass_cgs'] * 1e12:.5g}",
                f"pass_cgd_pf_{tag} = {loop['pass_cgd'] * 1e12:.5g}",
                f"ea_gm_us_{tag} = {loop['ea_gm'] * 1e6:.5g}",
                f"negative_sources_{tag} = {check['negative']}",
                f"unexplained_pct_{tag} = {100 * check['unexplained']:.3g}",
                f"res_noisy_{tag} = {check['resistors']}",
                f"ea_offset_mv_{tag} = {error['offset'] * 1e3:.6g}",
                f"ea_gain_10hz_db_{tag} = {error['gain_db']:.6g}"]
        rows += [(fq, amps, t, m) for fq, t, m in zip(f, tran, density)]

    with open(os.path.join(top, "noise_density.csv"), "w") as fh:
        fh.write("frequency_hz,load_a,transistor_v_rthz,model_v_rthz\n")
        for r in rows:
            fh.write(f"{r[0]:.6e},{r[1]:.6g},{r[2]:.6e},{r[3]:.6e}\n")
    with open(os.path.join(top, "loop_gain.csv"), "w") as fh:
        fh.write("frequency_hz,load_a,transistor_db,transistor_deg,model_db,model_deg\n")
        for fq, amps, w, c in loop_rows:
            fh.write(f"{fq:.6e},{amps:.6g},{20 * math.log10(abs(w)):.6f},"
                     f"{math.degrees(cmath.phase(w)):.4f},{20 * math.log10(abs(c)):.6f},"
                     f"{math.degrees(cmath.phase(c)):.4f}\n")
    print("\n".join(out))
    print(f"vn_tran_uvrms = {max(vn_tran) * 1e6:.6g}")
    print(f"vout_model_v = {means[0]:.6g}")
    print(f"vout_model_sigma_mv = {max(sigmas) * 1e3:.6g}")
    print(f"vout_model_low_v = {min(m - 3 * s for m, s in zip(means, sigmas)):.6g}")
    print(f"vout_model_high_v = {max(m + 3 * s for m, s in zip(means, sigmas)):.6g}")
    print(f"vout_model_err_mv = {max(errors, key=abs) * 1e3:.6g}")
    print(f"loop_err_db = {max(loop_db):.4g}")
    print(f"vn_uvrms = {max(vn) * 1e6:.6g}")
    print(f"model_err_db = {max(abs(e) for e in err_db):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, post.MeasureError, meas.MeasureError, OSError,
            subprocess.TimeoutExpired) as err:
        print(f"noise: {err}", file=sys.stderr)
        sys.exit(1)
