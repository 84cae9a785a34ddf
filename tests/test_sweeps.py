import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEPS = os.path.join(ROOT, "doc", "sweeps.py")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import sweeps  # noqa: E402


def write_run(folder, name, figures):
    run = folder / "spec" / "dc" / name
    run.mkdir(parents=True)
    (run / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


def mismatch_folder(tmp_path, values, corner="ss", where="temp_120.0_vdd_2.1"):
    folder = tmp_path / f"mm-{corner}"
    write_run(folder, f"{corner}_{where}", {"vout_min": 1.8, "vout_max": 1.8})
    for n, v in enumerate(values, 1):
        write_run(folder, f"{corner}_{where}_sample_{n}", {"vout_min": v, "vout_max": v + 0.002})
    return folder


def run_script(*args):
    return subprocess.run([sys.executable, SWEEPS, *map(str, args)], capture_output=True, text=True,
                          timeout=60)


# KNOWN ANSWERS
def test_statistics_known_answer():
    # mean 1.80, deviations -2, 0, +2 mV: sigma (n - 1) is exactly 2 mV
    s = sweeps.statistics([1.802, 1.800, 1.798])
    assert s["mean"] == pytest.approx(1.800, abs=1e-12)
    assert s["sigma"] == pytest.approx(0.002, abs=1e-12)
    assert s["low3"] == pytest.approx(1.794, abs=1e-12)
    assert s["high3"] == pytest.approx(1.806, abs=1e-12)


@pytest.mark.parametrize("values", [[1.79, 1.80, 1.81, 1.805], [1.805, 1.81, 1.80, 1.79]])
def test_lowest_and_highest_in_either_order(values):
    s = sweeps.statistics(values)
    assert (s["lowest"], s["highest"]) == (1.79, 1.81)


def test_mismatch_table_reads_each_row_figure(tmp_path):
    # 40 samples: the first 30 alternate 1.798 / 1.802, the last 10 are 1.810
    values = [1.798, 1.802] * 15 + [1.810] * 10
    low = mismatch_folder(tmp_path, values)
    high = mismatch_folder(tmp_path, values, corner="ff", where="temp_120.0_vdd_3.6")
    lines = sweeps.mismatch_table([("vout_low", low), ("vout_high", high)]).splitlines()
    cells = [[c.strip() for c in line.strip("|").split("|")] for line in lines[2:]]
    first, whole, first_high, _ = cells
    assert first[:5] == ["vout_low", "dc.vout_min", "ss", "120", "30"]
    assert float(first[5]) == pytest.approx(1.800, abs=1e-5)
    assert float(first[6]) == pytest.approx(1e3 * 0.002 * math.sqrt(30 / 29), abs=1e-3)
    assert whole[4] == "40" and float(whole[10]) == pytest.approx(1.810, abs=1e-5)
    assert float(whole[9]) == pytest.approx(1.798, abs=1e-5)
    # vout_high reads vout_max, 2 mV above vout_min in these runs
    assert first_high[:4] == ["vout_high", "dc.vout_max", "ff", "120"]
    assert float(first_high[5]) == pytest.approx(1.802, abs=1e-5)


def test_samples_in_number_order(tmp_path):
    # sample_10 sorts before sample_2 as a name
    values = [1.80 + 1e-4 * n for n in range(12)]
    got, place = sweeps.samples(mismatch_folder(tmp_path, values), "vout_min")
    assert got == values and place == ("ss", 120.0)


def test_temperature_sweep_order_and_values(tmp_path):
    # one folder a corner, each at its own input, as make vout-temp runs them
    folders = []
    for corner, vdd, offset in (("ff", 3.6, 0.004), ("tt", 3.0, 0.0), ("ss", 2.1, -0.004)):
        folder = tmp_path / corner
        for t in (120, -10, -40, 0):
            write_run(folder, f"{corner}_temp_{t}.0_vdd_{vdd}", {"vout_min": 1.8 + offset + 1e-5 * t,
                                                                 "vout_max": 1.801 + offset + 1e-5 * t})
        folders.append(folder)
    curves = sweeps.temperature_sweep(folders)
    assert list(curves) == [("tt", 3.0), ("ss", 2.1), ("ff", 3.6)]
    assert [p[0] for p in curves[("ss", 2.1)]] == [-40, -10, 0, 120]
    assert curves[("ss", 2.1)][0][1:] == pytest.approx((1.7956, 1.7966), abs=1e-12)
    lines = sweeps.temperature_table(curves).splitlines()
    assert lines[0].startswith("| Temp (C) | tt 3 V vout_min (V) | tt 3 V vout_max (V) | ss 2.1 V")
    assert lines[2].split("|")[1].strip() == "-40"
    assert [c.strip() for c in lines[-1].split("|")[2:4]] == ["1.80120", "1.80220"]


def test_temperature_run_twice_fails(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    write_run(first, "tt_temp_27.0_vdd_3.0", {"vout_min": 1.8, "vout_max": 1.8})
    write_run(second, "tt_temp_27.0_vdd_3.0", {"vout_min": 1.7, "vout_max": 1.7})
    with pytest.raises(sweeps.SweepError, match="second run"):
        sweeps.temperature_sweep([first, second])


def test_temperature_plot_is_small(tmp_path):
    folder = tmp_path / "temp"
    for t in range(-40, 130, 10):
        write_run(folder, f"tt_temp_{t}", {"vout_min": 1.8, "vout_max": 1.801})
    png = tmp_path / "vout_temp.png"
    assert run_script("temp", folder, "--plot", png).returncode == 0
    assert 0 < png.stat().st_size < 100_000


# MISSING AND GARBLED INPUT
def test_missing_folder_fails(tmp_path):
    res = run_script("mismatch", f"vout_low={tmp_path / 'nothing'}")
    assert res.returncode == 1 and "no spec/dc" in res.stderr


def test_missing_post_log_fails(tmp_path):
    folder = mismatch_folder(tmp_path, [1.80, 1.81, 1.79])
    os.remove(folder / "spec" / "dc" / "ss_temp_120.0_vdd_2.1_sample_2" / "post.log")
    res = run_script("mismatch", f"vout_low={folder}")
    assert res.returncode == 1 and "no post.log" in res.stderr


def test_missing_sample_fails(tmp_path):
    folder = mismatch_folder(tmp_path, [1.80, 1.81, 1.79])
    (folder / "spec" / "dc" / "ss_temp_120.0_vdd_2.1_sample_2" / "post.log").unlink()
    (folder / "spec" / "dc" / "ss_temp_120.0_vdd_2.1_sample_2").rmdir()
    with pytest.raises(sweeps.SweepError, match="not 1 to"):
        sweeps.samples(folder, "vout_min")


def test_garbled_figure_fails(tmp_path):
    folder = mismatch_folder(tmp_path, [1.80, 1.81, 1.79])
    (folder / "spec" / "dc" / "ss_temp_120.0_vdd_2.1_sample_3" / "post.log").write_text("vout_min = 1.8x\n")
    res = run_script("mismatch", f"vout_low={folder}")
    assert res.returncode == 1 and "not a number" in res.stderr


def test_nan_figure_fails(tmp_path):
    folder = tmp_path / "temp"
    write_run(folder, "tt_temp_27", {"vout_min": "nan", "vout_max": 1.8})
    with pytest.raises(sweeps.SweepError, match="vout_min is nan"):
        sweeps.temperature_sweep([folder])


def test_figure_left_out_fails(tmp_path):
    folder = tmp_path / "temp"
    write_run(folder, "tt_temp_27", {"vout_max": 1.8})
    with pytest.raises(sweeps.SweepError, match="no vout_min"):
        sweeps.temperature_sweep([folder])


def test_unknown_row_and_bad_pair_fail(tmp_path):
    folder = mismatch_folder(tmp_path, [1.80, 1.81])
    assert run_script("mismatch", f"vout_mid={folder}").returncode == 1
    assert run_script("mismatch", str(folder)).returncode == 1


def test_one_sample_has_no_sigma():
    with pytest.raises(sweeps.SweepError, match="at least two"):
        sweeps.statistics([1.8])
