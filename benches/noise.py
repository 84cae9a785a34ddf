"""Noise bench: block runs set the model's figures at the corner, then the model and the whole
regulator's .noise at 0.1 and 20 mA.

    python3 benches/noise.py        (from the project root, with signoff's SIGNOFF_* set)

Prints model_err_db (the largest |model / transistors| at 10 kHz over both loads, in dB) and
vn_uvrms (the model's noise from 10 Hz to 100 kHz, the larger of the two loads), the model's
output error figures, and writes noise_density.csv. Exits 1 when a run or a reading fails.
"""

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
import post  # noqa: E402

LOADS = {"0.1m": 1e-4, "20m": 2e-2}
F_CHECK = 1e4
BAND = (10.0, 1e5)
DECKS = os.path.join(ROOT, "benches", "noise")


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

def point(op, folder, prefix, extra_save=()):
    """The regulator's operating point as parameters, and as nodesets of one block's nets."""
    lines = [".param " + " ".join([
        f"vbat_op={value(op, 'vbat'):.9g}", f"vout_op={value(op, 'vout'):.9g}",
        f"vg_op={value(op, 'vga'):.9g}", f"vrs_op={value(op, 'xdut.vrs'):.9g}",
        f"fb_op={value(op, 'xdut.fb'):.9g}", f"fbb_op={value(op, 'xdut.fb_b'):.9g}"]),
        ".param " + " ".join(f"{n}_op={value(op, 'xdut.' + n):.9g}" for n in
                             ("vbn", "vbp", "vcp", "vcn", "enea", "vqfg", "enb", "qrst", "ena"))]
    if prefix:
        sets = [f"v({prefix}.{k[len('xdut.' + prefix) + 1:]})={v:.9g}" for k, v in op.items()
                if k.startswith(f"xdut.{prefix}.") and "#" not in k]
        for k in range(0, len(sets), 6):
            lines.append(".nodeset " + " ".join(sets[k:k + 6]))
    if extra_save:
        lines.append(".save all " + " ".join(extra_save))
    with open(os.path.join(folder, "point.inc"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def block_runs(top, load, op, devices):
    base = os.path.join(top, f"load_{load}")
    folders = {}
    gm_names = {d[0]: f"@m.xea.{d[0]}.m{d[1].lower()}[gm]" for g in devices.values() for d in g}
    for deck, prefix, extra in (("ea.sp", "xea", list(gm_names.values())), ("bias.sp", "xbias", ()),
                                ("div.sp", None, ()), ("out.sp", "xsink", ())):
        folder = os.path.join(base, deck[:-3])
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(top, "kit.inc"), folder)
        point(op, folder, prefix, extra)
        if deck == "ea.sp":
            with open(os.path.join(folder, "point.inc"), "a") as fh:
                fh.write(f".nodeset v(out)={value(op, 'vga'):.9g} v(fb)={value(op, 'xdut.fb'):.9g}\n")
        run(folder, deck)
        folders[deck[:-3]] = folder
    return folders, gm_names


def spectrum(path, column="onoise_spectrum"):
    cols = read_columns(path)
    return cols["frequency"], cols[column] ** 2


def figures(folders, gm_names, devices, units, op, cload, temp_c):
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

    # divider ratio and admittance at VOUT
    div_ac = read_columns(os.path.join(folders["div"], "div_ac.dat"))
    block["beta"] = div_ac["re"] + 1j * div_ac["im"]
    out_ac = read_columns(os.path.join(folders["out"], "out_ac.dat"))
    block["admittance"] = (out_ac["ypr"] + 1j * out_ac["ypi"] + out_ac["ysr"] + 1j * out_ac["ysi"]
                           + div_ac["ir"] + 1j * div_ac["ii"] + 2j * math.pi * f * cload)
    block["current"] = [model.fit_source(*spectrum(os.path.join(folders["out"], n)))
                        for n in ("pass_noise.dat", "sink_noise.dat")]

    # output error: reference, offset, ratio and mismatch
    div_op = read_values(os.path.join(folders["div"], "div_op.txt"))
    bias_op = read_values(os.path.join(folders["bias"], "bias_op.txt"))
    beta_dc = value(div_op, "fb") / value(div_op, "vo")
    gain_dc = abs(h_in[0])
    offset = (value(ea_op, "fb") + (value(op, "vga") - value(ea_op, "out")) / gain_dc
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
    v_ref = value(bias_op, "vrs")
    mean = model.vout_mean(v_ref, offset, beta_dc)
    sigma = model.vout_sigma(model.offset_sigma(terms), beta_dc, mean,
                             model.unit_sigma(units[0]), model.unit_sigma(units[1]))
    error = {"mean": mean, "sigma": sigma, "offset": offset, "beta": beta_dc,
             "gain_db": 20 * math.log10(gain_dc), "gm_in": gm_in,
             "offset_sigma": model.offset_sigma(terms)}
    return f, block, error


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
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    cload = float(os.environ.get("SIGNOFF_CLOAD", "nan"))
    if not (math.isfinite(temp_c) and math.isfinite(cload)):
        raise BenchError("SIGNOFF_TEMP and SIGNOFF_CLOAD must be numbers")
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
    rows, out = [], []
    err_db, vn, vn_tran, means, sigmas, errors = [], [], [], [], [], []
    for load, amps in LOADS.items():
        op = read_values(os.path.join(top, f"op_{load}.txt"))
        folders, gm_names = block_runs(top, load, op, devices)
        f, block, error = figures(folders, gm_names, devices, units, op, cload, temp_c)
        fl, gain = post.loop_gain_table(top, f"loop_{load}")
        block["loop"] = model.fit_loop(fl, gain, BAND[1])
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
                f"loop_db_{tag} = {20 * math.log10(block['loop']['t0']):.6g}",
                f"loop_f1_hz_{tag} = {block['loop']['f1']:.6g}",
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
    print("\n".join(out))
    print(f"vn_tran_uvrms = {max(vn_tran) * 1e6:.6g}")
    print(f"vout_model_v = {means[0]:.6g}")
    print(f"vout_model_sigma_mv = {max(sigmas) * 1e3:.6g}")
    print(f"vout_model_low_v = {min(m - 3 * s for m, s in zip(means, sigmas)):.6g}")
    print(f"vout_model_high_v = {max(m + 3 * s for m, s in zip(means, sigmas)):.6g}")
    print(f"vout_model_err_mv = {max(errors, key=abs) * 1e3:.6g}")
    print(f"vn_uvrms = {max(vn) * 1e6:.6g}")
    print(f"model_err_db = {max(abs(e) for e in err_db):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, post.MeasureError, OSError,
            subprocess.TimeoutExpired) as err:
        print(f"noise: {err}", file=sys.stderr)
        sys.exit(1)
