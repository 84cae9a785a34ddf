"""doc/datasheet.py on a small sign-off run put together from the synthetic bench outputs of
tests/cases/ (make_cases.py) and tests/cases/noise_ok/."""
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "datasheet.py"
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
import results  # noqa: E402

CORNERS = datasheet.corner_table(ROOT)
LABEL = "a small run of tests/cases"


def place(run, bench, name, case, files=None):
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True)
    for path in (CASES / case).iterdir() if files is None else [CASES / case / f for f in files]:
        shutil.copy(path, folder)
    return folder


def psrr_record(folder, flat_db):
    """A one-pole rejection: flat_db up to 10 kHz, falling 20 dB a decade, 10 Hz to 100 MHz."""
    f = 10 ** (1 + np.arange(71) / 10)
    rejection = flat_db - 10 * np.log10(1 + (f / 1e4) ** 2)
    rows = [" frequency psrr_db"] + [f" {a:.10e} {b:.10e}" for a, b in zip(f, rejection)]
    (folder / "psrr.dat").write_text("\n".join(rows) + "\n")


def table_md(specs, worst):
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        if spec["name"] in worst:
            lines.append(f"| {spec['about']} | {datasheet.limit_of(spec, None)} | {worst[spec['name']]} | "
                         f"{spec['unit']} | tt | 1 | 1 | met on the schematic |")
    return "\n".join(lines) + "\n"


VALUES = """row,where,value,unit,netlist
function_tt,tt,0.2,mV,schematic
phase_margin,tt cload=5e-11 temp=-40 vdd=3.6,60.0,deg,schematic
phase_margin,ss cload=5e-11 temp=-40 vdd=3.6,50.0,deg,schematic
phase_margin,tt cload=5e-11 temp=-40 vdd=3.6,70.0,deg,schematic
psrr,tt cload=0.0 temp=-40 vdd=2.4,74.0,dB,schematic
psrr,tt cload=0.0 temp=120 vdd=3.6,80.0,dB,schematic
psrr,ss cload=0.0 temp=-40 vdd=2.4,72.0,dB,schematic
psrr,ff cload=0.0 temp=120 vdd=2.4,75.0,dB,schematic
undershoot,tt cload=0.0 temp=-40 vdd=2.1,300.0,mV,schematic
undershoot,ss cload=5e-11 temp=120 vdd=3.6,600.0,mV,schematic
line_step_peak,ff_rc_high cload=5e-11 iload=0.02,84.0,mV,schematic
line_step_peak,tt cload=0.0 iload=0.0001,20.0,mV,schematic
line_reg,tt temp=-40 vdd=2.1,0.3,mV/V,schematic
line_reg,ss temp=-40 vdd=2.1,0.1,mV/V,schematic
line_reg,tt temp=120 vdd=2.1,0.2,mV/V,schematic
line_reg,ff temp=120 vdd=2.1,0.4,mV/V,schematic
line_reg,tt temp=27 vdd=3.0,0.25,mV/V,schematic
iq_shutdown,tt temp=-40 vdd=3.6,0.001,uA,schematic
iq_shutdown,ff temp=120 vdd=3.6,0.02,uA,schematic
iq_shutdown,tt temp=120 vdd=3.6,0.005,uA,schematic
iq_shutdown,tt temp=120 vdd=3.6,0.004,uA,schematic
"""


@pytest.fixture
def run(tmp_path):
    """A sign-off run with every bench that the curves read, its drawn blocks' runs and a copy
    of the datasheet to write into."""
    top = tmp_path / "erdlo"
    for corner in datasheet.CORNERS:
        for temp, case in ((-40, "dc_fall"), (120, "dc_rise")):
            place(top, "dc", f"{corner}_temp_{temp}_vdd_2.1", case)
    for k, case in enumerate(["dc_fall", "dc_rise", "dc_fall", "dc_rise"], start=1):
        place(top, "dc", f"tt_temp_-40_vdd_2.1_sample_{k}", case)
    for name in ("tt_cload_5e-11_temp_-40_vdd_3.6", "ss_cload_5e-11_temp_-40_vdd_3.6"):
        place(top, "stability", name, "stability_ok")
    for name, flat in (("tt_cload_0.0_temp_-40_vdd_2.4", 74), ("tt_cload_0.0_temp_120_vdd_3.6", 80),
                       ("ss_cload_0.0_temp_-40_vdd_2.4", 72), ("ff_cload_0.0_temp_120_vdd_2.4", 75)):
        psrr_record(place(top, "psrr", name, "noise_ok", []), flat)
    place(top, "loadstep", "tt_cload_0.0_temp_-40_vdd_2.1", "loadstep_rise")
    place(top, "loadstep", "ss_cload_5e-11_temp_120_vdd_3.6", "loadstep_ok")
    place(top, "linestep", "ff_rc_high_cload_5e-11_iload_0.02", "linestep_ok")
    place(top, "linestep", "tt_cload_0.0_iload_0.0001", "linestep_ringing")
    for name in ("tt", "tt_cload_5e-11_temp_-40_tramp_1e-06", "tt_cload_5e-11_temp_120_tramp_1e-06"):
        place(top, "powerup", name, "powerup_ok")
    (top / "spec" / "values.csv").write_text(VALUES)
    specs = [s for s in results.config_specs("erdlo", ROOT)
             if not s.get("own") or s["name"] in datasheet.SHEET_OWN_ROWS]
    (top / "spec" / "table.md").write_text(table_md(specs, {"function_tt": 0.2, "line_reg": 0.4,
                                                           "iq_shutdown": 0.02}))
    for name, row, value in (("erdlo_ea", "ea_gain", 75.0), ("erdlo_div", "div_vout", 1.8)):
        block = tmp_path / f"erdlo_{name[6:]}"
        (block / "spec").mkdir(parents=True)
        (block / "spec" / "values.csv").write_text(
            f"row,where,value,unit,netlist\n{row},ss,{value},V,layout\n")
        (block / "spec" / "table.md").write_text(
            table_md(results.config_specs(name, ROOT), {row: value}))
        (block / "report.json").write_text(json.dumps(
            {"figures": {f"{name}.area_um2": 9000.4, f"{name}.wiring_fF": 1190.0}}))
    doc = tmp_path / "doc"
    doc.mkdir()
    shutil.copy(ROOT / "doc" / "datasheet.md", doc)
    return top


def make_sheet(run, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--label", LABEL,
                           "--doc", str(run.parent / "doc"), *extra],
                          capture_output=True, text=True, timeout=300, cwd=ROOT)


# CURVES: KNOWN ANSWERS

def test_dc_curves_slopes():
    # dc_fall: VOUT = 1.8 - 0.1 mV/mA x load - 2 mV/V x (VBAT - 2.1), the load sweep at 3.0 V
    (i_load, v_load), (v_bat, v_line) = datasheet.dc_curves(CASES / "dc_fall")
    assert np.polyfit(i_load, v_load, 1)[0] == pytest.approx(-0.1, rel=1e-3)
    assert v_load[0] == pytest.approx(1.7982, abs=1e-6)
    assert np.polyfit(v_bat, v_line, 1)[0] == pytest.approx(-2e-3, rel=1e-3)
    assert min(v_bat) == pytest.approx(2.1) and max(v_bat) == pytest.approx(3.6)
    # dc_rise: +3 mV/V over the line
    _, (v_bat, v_line) = datasheet.dc_curves(CASES / "dc_rise")
    assert np.polyfit(v_bat, v_line, 1)[0] == pytest.approx(3e-3, rel=1e-3)


def known_loop(f, p2):
    # make_cases.py's stability case: T = g0 / ((1 + s/p2) (Gx + Gy + s (Cx + Cy)))
    s = 2j * math.pi * f
    return 2e-3 / ((1 + s / p2) * (2e-6 + s * 2e-12))


def test_loop_curve_is_the_double_injection_loop_gain():
    f, gain_db, phase = datasheet.loop_curve(CASES / "stability_ok", "0.1m")
    gain = known_loop(f, 1e9)
    assert gain_db == pytest.approx(20 * np.log10(np.abs(gain)), abs=1e-6)
    assert phase == pytest.approx(np.degrees(np.angle(gain)), abs=1e-6)
    # 60 dB and 0 deg at 10 Hz. The crossover is where 1000 / (|1 + jw/1e6| |1 + jw/1e9|) = 1,
    # u^2 (1 + u^2) = 1 nearly with u = w/1e9, so u = 0.786, 125.1 MHz, with the phase at
    # -90 - 38.2 deg
    assert gain_db[0] == pytest.approx(60, abs=0.01) and abs(phase[0]) < 0.01
    k = np.nonzero(gain_db <= 0)[0][0]
    frac = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    fc = 10 ** (np.log10(f[k - 1]) + frac * (np.log10(f[k]) - np.log10(f[k - 1])))
    wc = 2 * math.pi * fc
    assert 1000 / math.hypot(1, wc / 1e6) / math.hypot(1, wc / 1e9) == pytest.approx(1, abs=0.01)
    assert fc == pytest.approx(125.1e6, rel=0.01)
    assert phase[k - 1] + frac * (phase[k] - phase[k - 1]) == pytest.approx(
        -90 - math.degrees(math.atan(wc / 1e9)), abs=0.2)


def test_startup_curve_starts_at_the_restart_edge():
    # powerup_ok: EN crosses half its height at 337.5 us, VOUT ramps from 0 V there to 1.80 V at
    # 357.5 us
    t, vout = datasheet.startup_curve(CASES / "powerup_ok")
    assert t[0] == pytest.approx(-5e-6, abs=0.5e-6)
    assert np.interp(10e-6, t, vout) == pytest.approx(0.9, abs=1e-6)
    assert np.interp(20e-6, t, vout) == pytest.approx(1.8, abs=1e-6)
    assert np.interp(-2e-6, t, vout) == pytest.approx(0.0, abs=1e-6)


def test_sample_figures_are_each_runs_lowest_and_highest():
    runs = [datasheet.Run(CASES / c, {"dc_fall": (27, 3.0), "dc_rise": (27, 3.0)})
            for c in ("dc_fall", "dc_rise")]
    lows, highs = datasheet.sample_figures(runs)
    assert lows == pytest.approx([1.7962, 1.800], abs=1e-6)
    assert highs == pytest.approx([1.7982, 1.803], abs=1e-6)


def test_noise_spot_error_is_the_worst_load():
    # 1 dB high at 0.1 mA, 0.5 dB low at 20 mA, at every frequency
    density = datasheet.read_noise(CASES / "noise_ok" / "noise_density.csv")
    assert sorted(density) == [1e-4, 2e-2]
    assert datasheet.spot_error_db(density) == pytest.approx(1.0, abs=1e-4)


# RUN NAMES AND WORST RUNS

@pytest.mark.parametrize("name, corner, at, sample", [
    ("tt", "tt", {}, None),
    ("ss_rc_low_cload_0.0_temp_-40", "ss_rc_low", {"cload": 0.0, "temp": -40}, None),
    ("tt_temp_-40_vdd_2.1_sample_7", "tt", {"temp": -40, "vdd": 2.1}, 7),
    ("ff_rc_high_cload_5e-11_iload_0.02", "ff_rc_high", {"cload": 5e-11, "iload": 0.02}, None),
])
def test_run_names(name, corner, at, sample):
    r = datasheet.Run(Path("spec/dc") / name, CORNERS)
    assert (r.corner, r.at, r.sample) == (corner, at, sample)


def test_run_takes_the_corners_own_temperature_and_supply():
    r = datasheet.Run(Path("tt"), CORNERS)
    assert (r.temp, r.vdd) == (27, 3.0)
    assert datasheet.Run(Path("ss_cload_5e-11"), CORNERS).describe() == "ss at -40 C, 2.1 V, 50 pF"


@pytest.mark.parametrize("name", ["nokit_temp_27", "tt_temp", "tt_temp_hot"])
def test_run_names_not_signoffs_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.Run(Path(name), CORNERS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_both_orders(tmp_path, order):
    rows = [("undershoot", "tt cload=0.0", 300.0, "mV", "schematic"),
            ("undershoot", "ss cload=5e-11", 600.0, "mV", "schematic"),
            ("undershoot", "ff cload=0.0", 450.0, "mV", "schematic")][::order]
    for name in ("tt_cload_0.0", "ss_cload_5e-11", "ff_cload_0.0"):
        (tmp_path / "spec" / "loadstep" / name).mkdir(parents=True)
    high, value = datasheet.worst_run(tmp_path, "loadstep", "undershoot", rows, CORNERS, lowest=False)
    assert (high.path.name, value) == ("ss_cload_5e-11", 600.0)
    low, value = datasheet.worst_run(tmp_path, "loadstep", "undershoot", rows, CORNERS, lowest=True)
    assert (low.path.name, value) == ("tt_cload_0.0", 300.0)


# CHARACTERISTICS

def table_lines(text):
    lines = text.split(datasheet.TABLE_BEGIN)[1].split(datasheet.TABLE_END)[0].splitlines()
    return {line.split("|")[2].strip(): [c.strip() for c in line.split("|")[1:-1]]
            for line in lines if line.startswith("| ") and not line.startswith("| Parameter")}


def test_sheet_from_a_run(run):
    res = make_sheet(run)
    assert res.returncode == 0, res.stderr
    text = (run.parent / "doc" / "datasheet.md").read_text()
    rows = table_lines(text)
    locked = [s["name"] for s in results.config_specs("erdlo", ROOT) if not s.get("own")]
    assert list(rows) == locked + ["iq_shutdown", "erdlo_ea: ea_gain", "erdlo_div: div_vout"]
    # the project's shutdown row: typ the median of tt's 0.001, 0.005 and 0.004
    assert rows["iq_shutdown"][2:7] == ["0.001000", "0.004000", "0.02000", "uA", "at most 1"]
    # line_reg: min 0.1 (ss), max 0.4 (ff), typ the median of tt's 0.3, 0.2 and 0.25
    assert rows["line_reg"][2:8] == ["0.1000", "0.2500", "0.4000", "mV/V", "at most 3",
                                     "erdlo_ea and erdlo_div extracted, the rest schematic"]
    assert rows["function_tt"][2:5] == ["0.2000"] * 3
    assert rows["undershoot"][2:5] == ["300.0", "300.0", "600.0"]
    assert rows["noise_model"][2:5] == ["", "", ""] and rows["noise_model"][7] == "not measured in this run"
    assert rows["erdlo_ea: ea_gain"][2:5] == ["75.00", "", "75.00"]
    assert rows["erdlo_ea: ea_gain"][7] == "extracted"
    assert rows["erdlo_div: div_vout"][6] == "at least 1.764, at most 1.836"
    assert f"Run: {LABEL}." in text
    assert "| erdlo_ea | 9000 um2 | 1.19 pF |" in text

    # every curve, small, captioned with the run and its corner; no noise bench, no noise curve
    curves = text.split(datasheet.CURVES_BEGIN)[1].split(datasheet.CURVES_END)[0]
    pngs = ["dc_load.png", "dc_line.png", "loop.png", "psrr.png", "loadstep.png", "linestep.png",
            "startup.png", "mismatch.png"]
    for png in pngs:
        path = run.parent / "doc" / png
        assert path.stat().st_size < 100_000
        assert matplotlib.image.imread(path).shape[:2] == (400, 640)
        assert f"({png})" in curves
    assert "noise.png" not in curves
    captions = [line for line in curves.splitlines() if line and not line.startswith(("!", "<"))]
    assert len(captions) == len(pngs) and all(line.endswith(f"from {LABEL}.") for line in captions)
    assert "at ss at -40 C, 3.6 V, 50 pF, the conditions of the lowest phase margin" in curves
    assert "(50.0 deg" in curves
    assert "at ss at 120 C, 3.6 V, 50 pF, the largest undershoot of the run (600.0 mV)" in curves
    assert "ff_rc_high at 120 C, 20 mA, 50 pF, the largest line-step peak of the run (84.00 mV)" in curves
    # psrr: the lowest 1 kHz figure of tt is 74 dB at -40 C, 2.4 V, not the 80 dB at 120 C
    assert "tt at -40 C, 2.4 V, 0 pF, ss at -40 C, 2.4 V, 0 pF and ff at 120 C, 2.4 V" in curves
    # mismatch: the four samples at tt, -40 C, 2.1 V, 1.7962, 1.800, 1.7962, 1.800 V lowest
    low = np.mean([1.7962, 1.8] * 2) - 3 * np.std([1.7962, 1.8] * 2, ddof=1)
    assert f"mean - 3 sigma {low:.4f} V" in curves


def add_mismatch(run, low, high):
    with open(run / "spec" / "values.csv", "a") as fh:
        fh.write(f'vout_low,"tt temp=-40 vdd=2.1, 3sigma of 30 samples",{low},V,schematic\n'
                 f'vout_high,"tt temp=-40 vdd=3.6, 3sigma of 30 samples",{high},V,schematic\n')


def test_model_apart_from_the_mismatch_run_is_listed(run):
    place(run, "noise", "tt_cload_0.0_temp_-40", "noise_ok")
    add_mismatch(run, 1.7900, 1.8061)
    res = make_sheet(run)
    assert res.returncode == 0, res.stderr
    text = (run.parent / "doc" / "datasheet.md").read_text()
    assert "Beyond 2.5 mV of the dc bench's: tt, -40 C, mean - 3 sigma: +4.5 mV" in text


def test_noise_curve_from_the_noise_runs_worst(run):
    place(run, "noise", "tt_cload_0.0_temp_-40", "noise_ok")
    worse = place(run, "noise", "ff_cload_5e-11_temp_120", "noise_ok")
    # 2 dB high at 20 mA here, against 1 dB at 0.1 mA in the other
    text = (worse / "noise_density.csv").read_text().splitlines()
    rows = [text[0]]
    for line in text[1:]:
        f, load, vt, vm = line.split(",")
        if load == "2e-2":
            vm = f"{float(vt) * 10 ** (2 / 20):.7e}"
        rows.append(",".join([f, load, vt, vm]))
    (worse / "noise_density.csv").write_text("\n".join(rows) + "\n")
    add_mismatch(run, 1.7944, 1.8061)
    res = make_sheet(run)
    assert res.returncode == 0, res.stderr
    text = (run.parent / "doc" / "datasheet.md").read_text()
    assert "| tt | -40 C | 1.8002 V | 1.90 mV | 1.7945 V | 1.7944 V | 1.8059 V | 1.8061 V |" in text
    assert "| tt | -40 C | 100.5 nV/rtHz | 100.0 nV/rtHz | 99.5 nV/rtHz | 100.0 nV/rtHz | " \
           "31.5 uVrms | 31.6 uVrms |" in text
    assert "Every model figure lies within 2.5 mV of the dc bench's." in text
    assert "(noise.png)" in text
    assert "at ff at 120 C, 3.6 V, 50 pF, where the model is farthest from the transistors at " \
           "10 kHz (2.00 dB)" in text


def test_noise_sources():
    assert datasheet.source_of("noise.model_err_db", "schematic", ()) == "model against transistors"
    assert datasheet.source_of("noise.vn_uvrms", "schematic", ()) == "model"
    assert datasheet.source_of("noise.vn_10k", "schematic", ()) == "model"
    assert datasheet.source_of("dc.vout_min", "layout", ()) == "extracted"


# MISSING AND GARBLED INPUT

def unchanged(run, res):
    """The script failed with its message and left the datasheet and its curves alone."""
    assert res.returncode != 0
    assert res.stderr.startswith("doc/datasheet.py: ")
    assert (run.parent / "doc" / "datasheet.md").read_text() == (ROOT / "doc" / "datasheet.md").read_text()
    assert not list((run.parent / "doc").glob("*.png"))
    return res.stderr


def test_missing_run_folder_fails(tmp_path):
    res = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nothing")],
                         capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert res.returncode != 0 and "not a sign-off run folder" in res.stderr


def test_missing_bench_fails(run):
    shutil.rmtree(run / "spec" / "psrr")
    assert "psrr" in unchanged(run, make_sheet(run))


def test_missing_data_file_fails(run):
    (run / "spec" / "stability" / "ss_cload_5e-11_temp_-40_vdd_3.6" / "stab_20m_i.dat").unlink()
    assert "stab_20m_i.dat" in unchanged(run, make_sheet(run))


def test_missing_block_run_fails(run):
    shutil.rmtree(run.parent / "erdlo_div")
    assert "erdlo_div" in unchanged(run, make_sheet(run))


@pytest.mark.parametrize("path, cut", [
    ("dc/ss_temp_120_vdd_2.1/dc.dat", 3),
    ("psrr/ff_cload_0.0_temp_120_vdd_2.4/psrr.dat", 1),
    ("powerup/tt/powerup.dat", 2),
])
def test_garbled_record_fails(run, path, cut):
    record = run / "spec" / path
    lines = record.read_text().splitlines()
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:cut])
    record.write_text("\n".join(lines) + "\n")
    assert Path(path).name in unchanged(run, make_sheet(run))


@pytest.mark.parametrize("line, expected", [
    ("phase_margin,tt cload=5e-11 temp=-40 vdd=3.6,sixty,deg,schematic", "not a number"),
    ("phase_margin,tt cload=5e-11 temp=-40 vdd=3.6,60.0,deg", "fields"),
    ("undershoot,tt cload=0.0 temp=-40 vdd=2.1,9000.0,mV,schematic", "tt_cload_0.0_temp_-40_vdd_2.1"),
])
def test_garbled_values_fail(run, line, expected):
    values = run / "spec" / "values.csv"
    if line.startswith("undershoot"):
        shutil.rmtree(run / "spec" / "loadstep" / "tt_cload_0.0_temp_-40_vdd_2.1")
    values.write_text(values.read_text() + line + "\n")
    assert expected in unchanged(run, make_sheet(run))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("frequency_hz", "f_hz"),
    lambda text: text.replace("5.610092e-8", "n/a", 1),
    lambda text: "\n".join(line for line in text.splitlines() if ",2e-2," not in line),
    lambda text: text.replace("1e-4", "1e-3"),
])
def test_garbled_noise_fails(run, edit):
    folder = place(run, "noise", "tt_cload_0.0_temp_-40", "noise_ok")
    csv = folder / "noise_density.csv"
    csv.write_text(edit(csv.read_text()))
    assert "noise_density.csv" in unchanged(run, make_sheet(run))


def test_noise_run_without_its_density_fails(run):
    place(run, "noise", "tt_cload_0.0_temp_-40", "noise_ok", [])
    assert "noise_density.csv" in unchanged(run, make_sheet(run))


# MODEL

def test_command_figures_of_a_noise_run(tmp_path):
    log = tmp_path / "command.log"
    lines = [f"{name} = {k + 1}.5" for k, name in enumerate(datasheet.MODEL_FIGURES)]
    log.write_text("noise: something said\n" + "\n".join(lines) + "\n")
    found = datasheet.command_figures(log)
    assert found["model_10k_nv_lo"] == 1.5
    assert found["vout_model_high_v"] == len(datasheet.MODEL_FIGURES) + 0.5


def test_command_figures_missing_or_twice_fails(tmp_path):
    log = tmp_path / "command.log"
    lines = [f"{name} = 1" for name in datasheet.MODEL_FIGURES]
    log.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_figures(log)
    log.write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_figures(log)
    log.write_text("\n".join(lines[1:] + [lines[0].replace("= 1", "= one")]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_figures(log)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_figures(tmp_path / "none.log")


@pytest.mark.parametrize("first, second", [(1.794, 1.806), (1.806, 1.794)])
def test_mismatch_figures_at_one_corner_and_temperature(first, second):
    values = [("vout_low", "ss temp=120.0 vdd=2.1, 3sigma of 30 samples", first, "V", "x"),
              ("vout_low", "ss temp=120.0 vdd=3.6, 3sigma of 30 samples", second, "V", "x"),
              ("vout_low", "ss temp=-40 vdd=2.1, 3sigma of 30 samples", 1.70, "V", "x"),
              ("vout_low", "tt temp=120 vdd=2.1, 3sigma of 30 samples", 1.90, "V", "x")]
    assert datasheet.mismatch_figures(values, "vout_low", "ss", 120.0) == (1.794, 1.806)


def test_mismatch_figures_missing_fails():
    values = [("vout_low", "ss temp=120 vdd=2.1, 3sigma of 30 samples", 1.8, "V", "x")]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_figures(values, "vout_high", "ss", 120.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_figures(values, "vout_low", "ff", 120.0)
