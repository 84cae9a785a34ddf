#!/usr/bin/env python3
"""Runs each block's shortest bench and the regulator's powerup, dc, stability, loadstep and linestep once at
every crossing of benches/crossings.toml, and writes build/crossings/table.md.

    python3 benches/crossings.py [JOBS]

Exits 1 if a run fails or a figure is missing. A row that a figure misses is a finding, printed in
the table as signoff printed it; this script judges nothing.
"""

import concurrent.futures
import csv
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "crossings")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK}/sky130A/libs.tech/combined"
CONFIG = "benches/crossings.toml"

# name: (MOS, res and cap or None for the section's nominal, temperature, supply)
CROSSINGS = {
    "ss_cold_low": ("ss", None, -40, 2.1),
    "ff_hot_low": ("ff", None, 120, 2.1),
    "ss_hot_high": ("ss", None, 120, 3.6),
    "ss_rc_low": ("ss", "low", -40, 2.1),
    "ff_rc_high": ("ff", "high", 120, 3.6),
}

BLOCKS = ["bias_tb", "ea_gain", "out_pass", "out_div", "out_sink_adm"]

# bench: (its own --at values, rows that must give a figure); slow MOS with low passives runs the
# loop at 3.6 V, where the review saw it fail
REGULATOR = {
    "powerup": ({"cload": "50e-12"}, ["function", "startup"]),
    "dc": ({}, ["line_reg", "load_reg"]),
    "stability": ({"cload": "50e-12"}, ["phase_margin"]),
    "loadstep": ({"cload": "0"}, ["recovery", "undershoot", "upstep_peak"]),
    "linestep": ({"cload": "0", "iload": "20e-3"}, ["line_step_peak", "line_step_recovery"]),
}
SUPPLY = {("ss_rc_low", "stability"): 3.6}
# the line-step bench sets VBAT itself and takes no --at vdd
OWN_SUPPLY = {"linestep"}
FIGURE = re.compile(r"^([a-z_0-9.]+) += +(\S+)")


def kit(process, rc):
    """The kit's models at a crossing: the combined library's section where it has one, else the
    same files that a section includes, with the passives' corner (MOS and passives apart)."""
    if rc is None:
        return f".lib {COMBINED}/sky130.lib.spice {process}\n"
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1"
             " mismatch_factor=1"]
    lines += [f".include {COMBINED}/continuous/{f}.spice" for f in (
        f"parameters_fet_{process}", f"parameters_res_{rc}", f"parameters_cap_{rc}", "models_global",
        "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{rc}__cap_{rc}.spice",
              f".include {COMBINED}/rescap/res_{rc}__cap_{rc}__lin.spice"]
    return "\n".join(lines) + "\n"


def block(case, bench):
    process, rc, temp, vdd = CROSSINGS[case]
    folder = os.path.join(OUT, case)   # three levels below the root, as make blocks
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(OUT, "init")
    with open(os.path.join(folder, "kit.spice"), "w") as fh:
        fh.write(kit(process, rc) + f".temp {temp}\n.param vdd={vdd}\n")
    deck = os.path.join(ROOT, "benches", "blocks", bench + ".sp")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=600, env=dict(os.environ, SPICE_USERINIT_DIR=init))
    except subprocess.TimeoutExpired:
        return case, bench, None, "time-out"
    log = done.stdout + done.stderr
    with open(os.path.join(folder, bench + ".log"), "w") as fh:
        fh.write(log)
    figures = [m.groups() for m in map(FIGURE.match, log.splitlines()) if m]
    if done.returncode != 0 or not figures:
        return case, bench, figures, f"ngspice exit {done.returncode}, {len(figures)} figures"
    return case, bench, figures, None


def regulator(case, bench):
    process, rc, temp, vdd = CROSSINGS[case]
    at, rows = REGULATOR[bench]
    at = dict(at, temp=str(temp))
    if bench not in OWN_SUPPLY:
        at["vdd"] = str(SUPPLY.get((case, bench), vdd))
    out = f"build/crossings/regulator/{case}_{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", case, "-j", "1", "--out", out]
    command += [w for k, v in sorted(at.items()) for w in ("--at", f"{k}={v}")]
    if bench == "dc":
        command += ["--samples", "0"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        return case, bench, None, "time-out"
    with open(os.path.join(ROOT, out + ".log"), "w") as fh:
        fh.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    values = os.path.join(ROOT, out, "spec", "values.csv")
    found = {}
    if os.path.exists(values):
        for rec in csv.DictReader(open(values)):
            found.setdefault(rec["row"], []).append((float(rec["value"]), rec["unit"]))
    status = [ln for ln in done.stdout.splitlines() if ln.startswith("row ")]
    missing = [r for r in rows if r not in found]
    if bench == "dc":
        # vout_low and vout_high hold at tt, ss and ff only: the crossing reads the printed figures
        printed = dict(re.findall(r"\b(vout_min|vout_max)=([-0-9.e]+)", done.stdout))
        for name in ("vout_min", "vout_max"):
            if name in printed:
                found[f"{name} (printed)"] = [(float(printed[name]), "V")]
            else:
                missing.append(name)
    return case, bench, (found, status), (f"no figure for {', '.join(missing)}" if missing else None)


def main(jobs):
    os.makedirs(os.path.join(OUT, "init"), exist_ok=True)
    with open(os.path.join(OUT, "init", ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    tasks = [(block, c, b) for c in CROSSINGS for b in BLOCKS]
    tasks += [(regulator, c, b) for c in CROSSINGS for b in REGULATOR]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda t: t[0](t[1], t[2]), tasks))

    failed = [(c, b, why) for c, b, _, why in results if why]
    lines = ["# Crossings", "", "## Regulator (signoff sim, schematic)", "",
             "| Crossing | Bench | Row | Least | Greatest | Unit | Status |", "|---|---|---|---|---|---|---|"]
    for case, bench, data, why in results:
        if bench not in REGULATOR:
            continue
        if data is None:
            lines.append(f"| {case} | {bench} | | | | | {why} |")
            continue
        found, status = data
        rows = REGULATOR[bench][1]
        for row, vals in found.items():
            if row not in rows and not row.endswith("(printed)"):
                continue
            said = next((s for s in status if s.startswith(f"row {row},")), "")
            said = said.split(":")[0].replace(f"row {row}, ", "")
            lo, hi = min(v for v, _ in vals), max(v for v, _ in vals)
            lines.append(f"| {case} | {bench} | {row} | {lo:.6g} | {hi:.6g} | {vals[0][1]} | {said} |")
        if why:
            lines.append(f"| {case} | {bench} | | | | | {why} |")
    lines += ["", "## Blocks (plain ngspice, benches/blocks)", "",
              "| Crossing | Bench | Figures |", "|---|---|---|"]
    for case, bench, data, why in results:
        if bench in REGULATOR:
            continue
        figs = ", ".join(f"{n} = {v}" for n, v in (data or []))
        lines.append(f"| {case} | {bench} | {figs}{' (' + why + ')' if why else ''} |")
    with open(os.path.join(OUT, "table.md"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    for case, bench, why in failed:
        print(f"crossings: {bench} at {case}: {why}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 3))
