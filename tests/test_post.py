"""benches/post.py on synthetic bench outputs (tests/cases/make_cases.py) and on
a known loop simulated in ngspice (tests/cases/loop_known.sp)."""

import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "post.py")


def run_post(bench, folder):
    res = subprocess.run([sys.executable, POST, bench, folder], capture_output=True, text=True,
                         timeout=60)
    figs = {}
    for line in res.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figs.setdefault(name.strip(), []).append(float(value))
    return res.returncode, figs, res.stdout


def test_cases_are_what_the_generator_writes(tmp_path):
    # the committed synthetic cases must be the generator's output, byte for byte
    copy = tmp_path / "cases"
    shutil.copytree(CASES, copy)
    subprocess.run([sys.executable, str(copy / "make_cases.py")], check=True, timeout=60)
    for folder in ("powerup_ok", "loadstep_ok", "loadstep_rise", "loadstep_rise_late", "linestep_ok",
                   "linestep_ringing", "supplystep_ok", "dc_fall", "dc_rise", "stability_ok",
                   "iq_blocks_ok", "iq_blocks_en_high", "shutdown_ok", "shutdown_after_run"):
        for name in os.listdir(os.path.join(CASES, folder)):
            with open(os.path.join(CASES, folder, name)) as a, open(copy / folder / name) as b:
                assert a.read() == b.read(), f"{folder}/{name} differs from make_cases.py's output"


def test_powerup_figures():
    rc, f, _ = run_post("powerup", os.path.join(CASES, "powerup_ok"))
    assert rc == 0
    # a 25 mV dip in the last settled window; 10 mV under load elsewhere
    assert f["vout_err_mv"] == [pytest.approx(25, abs=0.01)]
    # ramp: VBAT crosses 2.1 V at 7 us, VOUT overshoots through the band and re-enters at 19.8 us;
    # restart: EN crosses half at 337.5 us, VOUT enters at 357.1 us
    assert f["t_start_us"] == [pytest.approx(12.8, abs=0.01), pytest.approx(19.6, abs=0.01)]
    assert f["ignd_ua"] == [pytest.approx(25, abs=0.01), pytest.approx(40, abs=0.01)]
    # ramp: 1.85 V at 17 us; restart: 1.80 V, its plateau (the 1.79 V under load is after the edge)
    assert f["vout_peak_v"] == [pytest.approx(1.85, abs=1e-9), pytest.approx(1.80, abs=1e-9)]
    # the 0 -> 20 mA steps: 1.80 -> 1.79 V on the first, a 1.775 V dip on the second; the step
    # off returns from 1.79 to 1.80 V
    assert f["load_dip_mv"] == [pytest.approx(10, abs=0.01), pytest.approx(25, abs=0.01)]
    assert f["load_peak_mv"] == [pytest.approx(10, abs=0.01)]


def _powerup_with(tmp_path, bumps):
    """The synthetic power-up record with VOUT raised to v at each sample time t of bumps."""
    lines = open(os.path.join(CASES, "powerup_ok", "powerup.dat")).read().splitlines()
    out = [lines[0]]
    for ln in lines[1:]:
        cols = ln.split()
        for t_b, v_b in bumps:
            if abs(float(cols[0]) - t_b) < 1e-9:
                cols[3] = f"{v_b:.12e}"
        out.append(" " + " ".join(cols))
    (tmp_path / "powerup.dat").write_text("\n".join(out) + "\n")
    return run_post("powerup", str(tmp_path))


def test_powerup_peak_belongs_to_its_start(tmp_path):
    # the other order: the restart's peak (1.95 V at 345 us) above the ramp's (1.85 V)
    rc, f, _ = _powerup_with(tmp_path, [(345e-6, 1.95)])
    assert rc == 0
    assert f["vout_peak_v"] == [pytest.approx(1.85, abs=1e-9), pytest.approx(1.95, abs=1e-9)]


def test_powerup_peak_ends_before_the_load_edge(tmp_path):
    # 2.2 V at 157.5 us and 487.5 us lie inside the load edges (which start at 157 and 487 us):
    # a load transient, not the start's; 1.9 V at 156.5 us is the ramp's own
    rc, f, _ = _powerup_with(tmp_path, [(157.5e-6, 2.2), (487.5e-6, 2.2), (156.5e-6, 1.9)])
    assert f["vout_peak_v"] == [pytest.approx(1.9, abs=1e-9), pytest.approx(1.80, abs=1e-9)]


def _cut_row_and_run(tmp_path, bench, case, row, keep):
    """A copy of a case's record with one row cut short; post's exit code and figures."""
    lines = open(os.path.join(CASES, case, f"{bench}.dat")).read().splitlines()
    lines[row] = " ".join(lines[row].split()[:keep])
    (tmp_path / f"{bench}.dat").write_text("\n".join(lines) + "\n")
    rc, f, _ = run_post(bench, str(tmp_path))
    return rc, f


def test_powerup_garbled_record_fails(tmp_path):
    # a row cut short in the middle of the record must stop the measurement: no peak, exit 1
    assert _cut_row_and_run(tmp_path, "powerup", "powerup_ok", 300, 4) == (1, {})


def test_powerup_without_an_entry_gives_no_start_time(tmp_path):
    # the same record with the output left at 1.70 V after the restart: no entry, exit 1
    src = os.path.join(CASES, "powerup_ok", "powerup.dat")
    lines = open(src).read().splitlines()
    out = [lines[0]]
    for ln in lines[1:]:
        cols = ln.split()
        if float(cols[0]) > 340e-6:
            cols[3] = f"{min(float(cols[3]), 1.70):.12e}"
        out.append(" " + " ".join(cols))
    (tmp_path / "powerup.dat").write_text("\n".join(out) + "\n")
    rc, f, text = run_post("powerup", str(tmp_path))
    assert rc == 1
    assert f["t_start_us"] == [pytest.approx(12.8, abs=0.01)]
    assert "no entry" in text


def test_loadstep_figures():
    rc, f, _ = run_post("loadstep", os.path.join(CASES, "loadstep_ok"))
    assert rc == 0
    # edges start (0.01 % of the step) at 30.00001 and 50.00001 us; entries at 32.7347 and 53.7703 us
    assert f["t_rec_us"] == [pytest.approx(2.73469, abs=2e-4), pytest.approx(3.77029, abs=2e-4)]
    assert f["undershoot_mv"] == [pytest.approx(200, abs=0.1)]
    assert f["overshoot_mv"] == [pytest.approx(300, abs=0.1)]
    assert f["ignd_ua"] == [pytest.approx(30, abs=0.1), pytest.approx(100, abs=0.1),
                            pytest.approx(60, abs=0.1)]
    # the pull-down's peak in the up step (15 uA), not the 3 uA at the down step; idle 0.02 uA
    assert f["ipd_peak_ua"] == [pytest.approx(15, abs=0.01)]
    assert f["ipd_idle_ua"] == [pytest.approx(0.02, abs=1e-4)]
    # VOUT never rises above its 1.80 V before the up step: the highest is the 1.79 V plateau,
    # and the down step's 2.09 V lies after the up step's plateau
    assert f["upstep_peak_mv"] == [pytest.approx(-10, abs=0.01)]
    # the highest VOUT over both steps: the release's 2.09 V
    assert f["vout_peak_v"] == [pytest.approx(2.09, abs=1e-9)]


@pytest.mark.parametrize("folder", ["loadstep_rise", "loadstep_rise_late"])
def test_loadstep_upstep_peak_is_the_highest_rise(folder):
    # 70 mV and 40 mV above the pre-step 1.80 V, in both orders; the down step's 290 mV is not
    # in the up step's plateau
    rc, f, _ = run_post("loadstep", os.path.join(CASES, folder))
    assert rc == 0
    assert f["upstep_peak_mv"] == [pytest.approx(70, abs=0.01)]
    assert f["undershoot_mv"] == [pytest.approx(200, abs=0.01)]
    assert f["overshoot_mv"] == [pytest.approx(300, abs=0.01)]


def test_linestep_figures():
    rc, f, _ = run_post("linestep", os.path.join(CASES, "linestep_ok"))
    assert rc == 0
    # 3.0 -> 3.6 V: +60 mV, then -30 mV; 3.6 -> 3.0 V: -50 mV, then +20 mV; 2.7 -> 2.1 V: +20 mV,
    # then -70 mV; 2.1 -> 2.7 V: -25 mV, then +45 mV. The slow ramp's 150 mV bump is no step's.
    assert f["line_peak_mv"] == [pytest.approx(x, abs=1e-3) for x in (60, 50, 70, 45)]
    # last entries within 18 mV of the new plateaus (1.802, 1.799, 1.797, 1.800 V), from the
    # steps' starts at 130, 155, 215 and 240 us
    assert f["line_rec_us"] == [pytest.approx(x, abs=1e-4)
                                for x in (2.15625, 1.48261, 2.47059, 2.42857)]


def test_linestep_ringing_to_the_end_gives_no_recovery():
    rc, f, text = run_post("linestep", os.path.join(CASES, "linestep_ringing"))
    assert rc == 1
    assert "no entry" in text and "2.7 -> 2.1 V" in text
    # the ringing's mean over 239 to 240 us, 1.794 V, is the last step's value before it
    assert f["line_peak_mv"] == [pytest.approx(x, abs=1e-3) for x in (60, 50, 70, 48)]
    assert f["line_rec_us"] == [pytest.approx(x, abs=1e-4) for x in (2.15625, 1.48261, 2.42857)]


def _rewritten(tmp_path, bench, case, keep_row, keep_column):
    """post's answer on a copy of a case's record with only the rows (index, columns) and the
    columns (index) that the two tests keep."""
    lines = open(os.path.join(CASES, case, f"{bench}.dat")).read().splitlines()
    out = []
    for k, ln in enumerate(lines):
        cols = ln.split()
        if keep_row(k, cols):
            out.append(" " + " ".join(c for j, c in enumerate(cols) if keep_column(j)))
    (tmp_path / f"{bench}.dat").write_text("\n".join(out) + "\n")
    return run_post(bench, str(tmp_path))


# a column dropped, or the record cut after a time: post must fail with no figure and say why
BROKEN_RECORDS = [
    ("linestep", "linestep_ok", 2, None, "no column v(vout)"),
    # cut before the slow ramp: the 3.0 <-> 3.6 V pair alone
    ("linestep", "linestep_ok", None, 170e-6, "expected two up and two down steps"),
    ("iq_blocks", "iq_blocks_ok", 9, None, "no column i(vm_sink)"),
    # cut before EN rises again: no second start
    ("iq_blocks", "iq_blocks_ok", None, 1250e-6, "expected the ramp, then EN down and up"),
    ("iq_blocks", "iq_blocks_ok", None, 1480e-6, "outside the record"),
    ("shutdown", "shutdown_ok", 6, None, "no column i(vref)"),
    ("shutdown", "shutdown_ok", 5, None, "no column i(ven)"),
    # cut while EN is high: no shutdown after the run
    ("shutdown", "shutdown_ok", None, 340e-6, "expected the ramp with EN low, then EN up and down"),
    # cut 100 us after EN's fall: the last window would open 80 us after it
    ("shutdown", "shutdown_ok", None, 451e-6, "opens less than"),
]


@pytest.mark.parametrize("bench, case, column, t_last, says", BROKEN_RECORDS)
def test_broken_record_fails(tmp_path, bench, case, column, t_last, says):
    rc, f, text = _rewritten(tmp_path, bench, case,
                             lambda k, c: t_last is None or k == 0 or float(c[0]) <= t_last,
                             lambda j: j != column)
    assert (rc, f) == (1, {})
    assert says in text


def test_linestep_garbled_record_fails(tmp_path):
    assert _cut_row_and_run(tmp_path, "linestep", "linestep_ok", 400, 2) == (1, {})


@pytest.mark.parametrize("folder,load_reg,line_reg,vmin,vmax", [
    ("dc_fall", 0.1, 2.0, 1.7962, 1.7982),
    ("dc_rise", 0.15, 3.0, 1.800, 1.803),
])
def test_dc_figures_are_magnitudes(folder, load_reg, line_reg, vmin, vmax):
    rc, f, _ = run_post("dc", os.path.join(CASES, folder))
    assert rc == 0
    assert f["load_reg"] == [pytest.approx(load_reg, rel=1e-3)]
    assert f["line_reg"] == [pytest.approx(line_reg, rel=1e-3)]
    assert f["vout_min"] == [pytest.approx(vmin, abs=1e-6)]
    assert f["vout_max"] == [pytest.approx(vmax, abs=1e-6)]
    assert f["isup_ua"] == [pytest.approx(25, abs=1e-3)]


def test_dc_without_the_line_plateaus_fails(tmp_path):
    # the staircase cut after the load plateaus: no line sweep to judge, exit 1 and no figure
    lines = open(os.path.join(CASES, "dc_fall", "dc.dat")).read().splitlines()
    keep = [lines[0]] + [ln for ln in lines[1:] if float(ln.split()[0]) <= 166e-6]
    (tmp_path / "dc.dat").write_text("\n".join(keep) + "\n")
    rc, f, out = run_post("dc", str(tmp_path))
    assert rc == 1
    assert f == {}
    assert "line plateaus" in out


def test_dc_garbled_record_fails(tmp_path):
    # a row cut short in the middle of the record must stop the measurement
    assert _cut_row_and_run(tmp_path, "dc", "dc_rise", 200, 3) == (1, {})


def _pm_ref(t0, p1, p2):
    a = 1 / (p1 * p1 * p2 * p2)
    b = 1 / (p1 * p1) + 1 / (p2 * p2)
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - t0 * t0))) / (2 * a))
    return 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


def test_stability_figures_one_a_load():
    rc, f, _ = run_post("stability", os.path.join(CASES, "stability_ok"))
    assert rc == 0
    # T0 = 1000, p1 = 1e6 rad/s, p2 = 1e9, 0.25e9, 2e9, 3e9, 0.5e9 rad/s for the five loads; the
    # lowest margin sits at 0.2 mA, between the end loads, as the review found on the regulator
    want = [_pm_ref(1000, 1e6, p2) for p2 in (1e9, 0.25e9, 2e9, 3e9, 0.5e9)]
    assert f["pm_deg"] == [pytest.approx(w, abs=0.3) for w in want]
    assert min(f["pm_deg"]) == f["pm_deg"][1]
    assert f["loop_db"] == [pytest.approx(60, abs=0.01)] * 5


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_known_loop_in_ngspice(tmp_path):
    # the injection deck of the stability bench on a loop with T(0) = 500 and one pole
    shutil.copy(os.path.join(CASES, "loop_known.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "loop_known.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    for load in ("0.2m", "0.5m", "1m", "20m"):
        for kind in ("v", "i"):
            shutil.copy(tmp_path / f"stab_0.1m_{kind}.dat", tmp_path / f"stab_{load}_{kind}.dat")
    rc, f, _ = run_post("stability", str(tmp_path))
    assert rc == 0
    assert f["loop_db"][0] == pytest.approx(20 * math.log10(500), abs=0.05)
    # one pole: 90 degrees plus the small lag left at the crossing of the second node's RC
    assert 89 < f["pm_deg"][0] < 91


def test_supplystep_figures():
    rc, f, _ = run_post("supplystep", os.path.join(CASES, "supplystep_ok"))
    assert rc == 0
    # 3.6 -> 2.1 V: a dip to 1.70 V, then 1.83 V; 2.1 -> 3.6 V: 1.95 V, then 1.75 V; the dip's
    # 1.40 V lies in neither window
    assert f["step_vout_max_v"] == [pytest.approx(1.83, abs=1e-9), pytest.approx(1.95, abs=1e-9)]
    assert f["step_vout_min_v"] == [pytest.approx(1.70, abs=1e-9), pytest.approx(1.75, abs=1e-9)]
    assert f["dip_peak_v"] == [pytest.approx(2.05, abs=1e-9)]
    # the 12 mV bump at 210 us, not the 15 mV one before 207 us (VBAT back at 197 us)
    assert f["dip_err_mv"] == [pytest.approx(12, abs=0.01)]
    assert f["dip_rec_us"] == [pytest.approx(2.91, abs=0.01)]


def _supplystep_cut(tmp_path, t_last):
    lines = open(os.path.join(CASES, "supplystep_ok", "supplystep.dat")).read().splitlines()
    keep = [lines[0]] + [ln for ln in lines[1:] if float(ln.split()[0]) <= t_last]
    (tmp_path / "supplystep.dat").write_text("\n".join(keep) + "\n")
    return run_post("supplystep", str(tmp_path))


def test_supplystep_without_the_dip_fails(tmp_path):
    rc, f, text = _supplystep_cut(tmp_path, 185e-6)
    assert rc == 1 and f == {}
    assert "expected two in-range steps" in text


def test_supplystep_short_return_fails(tmp_path):
    # VBAT back at 197 us, the record ends at 205 us: no 10 us settling window
    rc, f, _ = _supplystep_cut(tmp_path, 205e-6)
    assert rc == 1 and f == {}


def test_supplystep_garbled_record_fails(tmp_path):
    assert _cut_row_and_run(tmp_path, "supplystep", "supplystep_ok", 500, 2) == (1, {})


IQ_NAMES = ["ibias_ua", "iea_ua", "ipass_ua", "idiv_ua", "isink_ua", "idrive_ua", "irest_ua", "itotal_ua",
            "vout_v"]
IQ_HIGH = [7, 11, 34.5, 4, 30, 1.2, 0.5, 53.7]  # bias, amplifier, pass, divider, sink, drive, rest, total
IQ_LOW = [7.5, 11.5, 21, 4, 17, 0.9, 0, 40.9]


@pytest.mark.parametrize("folder, first, second", [
    ("iq_blocks_ok", IQ_HIGH + [1.80], IQ_LOW + [1.79]),
    ("iq_blocks_en_high", IQ_LOW + [1.80], IQ_HIGH + [1.79]),
])
def test_iq_blocks_figures_belong_to_their_start(folder, first, second):
    # the ramp's window first, then the restart's, in both orders; the sink falls from 40 to 20 uA
    # across the ramp's window (mean 30, or 27 to 7 for a mean of 17), and the 5 mA before each
    # window lies outside it
    rc, f, _ = run_post("iq_blocks", os.path.join(CASES, folder))
    assert rc == 0
    for k, name in enumerate(IQ_NAMES):
        assert f[name] == [pytest.approx(first[k], abs=1e-3), pytest.approx(second[k], abs=1e-3)], name


def _en_held(tmp_path, bench, case, t_from, t_to, level):
    """post's answer on a copy of a case's record with EN (v(en_src)) held at level from t_from
    to t_to."""
    lines = open(os.path.join(CASES, case, f"{bench}.dat")).read().splitlines()
    out = [lines[0]]
    for ln in lines[1:]:
        cols = ln.split()
        if t_from <= float(cols[0]) <= t_to:
            cols[2] = f"{level:.12e}"
        out.append(" " + " ".join(cols))
    (tmp_path / f"{bench}.dat").write_text("\n".join(out) + "\n")
    return run_post(bench, str(tmp_path))


def test_iq_blocks_window_past_en_fall_fails(tmp_path):
    # EN brought down at 1.18 ms, inside the ramp's window
    rc, f, text = _en_held(tmp_path, "iq_blocks", "iq_blocks_ok", 1180e-6, 1300e-6, 0.0)
    assert (rc, f) == (1, {})
    assert "runs past EN's fall" in text


def test_iq_blocks_garbled_record_fails(tmp_path):
    assert _cut_row_and_run(tmp_path, "iq_blocks", "iq_blocks_ok", 200, 6) == (1, {})


@pytest.mark.parametrize("folder, first, second", [
    ("shutdown_ok", 130.15, 0.17),
    ("shutdown_after_run", 0.65, 96.15),
])
def test_shutdown_figures_belong_to_their_shutdown(folder, first, second):
    # VBAT's mean over each window, plus the feed's 0.2 uA, less EN's 0.05 uA returned, in time
    # order in both orders; the 1 mA from 20 ns into EN's edge lies outside the first window
    rc, f, _ = run_post("shutdown", os.path.join(CASES, folder))
    assert rc == 0
    assert f["ishdn_ua"] == [pytest.approx(first, abs=0.005), pytest.approx(second, abs=0.005)]


def test_shutdown_window_too_soon_after_the_ramp_fails(tmp_path):
    # EN raised 95 to 100 us: the first window would open 74 us after the ramp's end
    rc, f, text = _en_held(tmp_path, "shutdown", "shutdown_ok", 100e-6, 201e-6, 3.6)
    assert (rc, f) == (1, {})
    assert "opens less than" in text


def test_shutdown_garbled_record_fails(tmp_path):
    assert _cut_row_and_run(tmp_path, "shutdown", "shutdown_ok", 50, 4) == (1, {})


@pytest.mark.parametrize("bench", ["powerup", "loadstep", "linestep", "supplystep", "dc", "stability",
                                   "iq_blocks", "shutdown"])
def test_missing_files_fail(bench, tmp_path):
    rc, f, _ = run_post(bench, str(tmp_path))
    assert rc == 1
    assert f == {}


def test_stability_fails_on_a_missing_load(tmp_path):
    # the deck writes no loop gain for a load whose operating point is not the power-up's
    for name in os.listdir(os.path.join(CASES, "stability_ok")):
        if not name.startswith("stab_0.2m_"):
            shutil.copy(os.path.join(CASES, "stability_ok", name), tmp_path)
    rc, f, _ = run_post("stability", str(tmp_path))
    assert rc == 1
    assert f == {}
