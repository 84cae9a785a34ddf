import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise  # noqa: E402
import post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# NETLIST

def test_amplifier_devices_by_their_nets():
    found = noise.amplifier_devices(case("noise_netlist.spice"))
    assert sorted((d[0], d[2], d[3]) for d in found["pair"]) == [("x0", "fb", 20), ("x1", "vref", 10)]
    assert sorted(d[2] for d in found["sources"]) == ["f1", "f2"]
    assert sorted(d[2] for d in found["mirror"]) == ["n3", "n4"]
    assert {d[5] for d in found["sources"]} == {"pfet"}


def test_amplifier_with_one_side_fails():
    with pytest.raises(noise.BenchError):
        noise.amplifier_devices(case("noise_netlist_one_side.spice"))


def test_divider_units_from_port_to_port():
    top, bottom = noise.divider_units(case("noise_netlist.spice"))
    assert top == [(1.41, 80), (1.41, 80)]
    assert sorted(bottom) == [(0.35, 40), (1.41, 80), (1.41, 80), (1.41, 80)]


def test_divider_with_a_branch_fails():
    with pytest.raises(noise.BenchError):
        noise.divider_units(case("noise_netlist_branch.spice"))


def test_resistor_count_leaves_out_dummies():
    assert noise.resistor_count(case("noise_netlist.spice")) == 6


def test_missing_subcircuit_fails():
    with pytest.raises(noise.BenchError):
        noise.subckt_lines(case("noise_netlist.spice"), "erdlo_bias")


# WHOLE REGULATOR'S NOISE

def test_regulator_noise_at_10k():
    f, total, check = noise.regulator_noise(case("noise_spectrum_ok.dat"), 2)
    assert list(f) == [1e3, 1e4, 1e5]
    assert check["negative"] == 1
    assert check["resistors"] == 2
    assert abs(check["unexplained"]) < 1e-9


def test_regulator_noise_with_a_silent_resistor_fails():
    with pytest.raises(noise.BenchError):
        noise.regulator_noise(case("noise_spectrum_silent_resistor.dat"), 2)


def test_regulator_noise_without_10k_fails():
    with pytest.raises(noise.BenchError):
        noise.regulator_noise(case("noise_spectrum_no_10k.dat"), 2)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.dat", "no_such_file.dat"])
def test_regulator_noise_of_a_bad_file_fails(name):
    with pytest.raises(noise.BenchError):
        noise.regulator_noise(case(name), 0)


def test_read_values_of_an_ngspice_print(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vout = 1.800079e+00\nxdut.xea.f1 = 2.597061e+00\nnot a value line\n")
    assert noise.read_values(str(path)) == {"vout": 1.800079, "xdut.xea.f1": 2.597061}
    path.write_text("nothing here\n")
    with pytest.raises(noise.BenchError):
        noise.read_values(str(path))


# PASS DEVICE'S NEED

def square_law(vg):
    # 0.1 A/V^2 x (2.3 V - vg)^2 below 2.3 V, off above
    return [0.1 * max(2.3 - v, 0.0) ** 2 for v in vg]


VG = [k * 1e-3 for k in range(3001)]


def test_gate_for_current_of_a_square_law():
    # 0.1 (2.3 - vg)^2 = 10 mA at vg = 2.3 - 0.316228 V
    assert noise.gate_for_current(VG, square_law(VG), 0.01) == pytest.approx(1.983772, abs=1e-5)
    assert noise.gate_for_current(VG, square_law(VG), 0.04) == pytest.approx(1.667544, abs=1e-5)


def test_gate_for_current_out_of_reach_fails():
    with pytest.raises(noise.BenchError):
        noise.gate_for_current(VG, square_law(VG), 1.0)


def test_gate_for_current_with_two_answers_fails():
    current = square_law(VG)
    current[2800:2900] = [0.05] * 100
    with pytest.raises(noise.BenchError):
        noise.gate_for_current(VG, current, 0.01)


def test_gate_for_current_of_a_garbled_sweep_fails():
    with pytest.raises(noise.BenchError):
        noise.gate_for_current(VG[::-1], square_law(VG), 0.01)
    with pytest.raises(noise.BenchError):
        noise.gate_for_current(VG, square_law(VG)[:-1], 0.01)


# COMPOSED AGAINST WHOLE LOOP

F = np.logspace(1, 8, 141)


def one_pole(t0, f1):
    return t0 / (1 + 1j * F / f1)


def test_unity_gain_frequency_of_one_pole():
    # 1000 / |1 + j f / 100 Hz| = 1 at 100 Hz x sqrt(1000^2 - 1)
    assert noise.unity_gain_frequency(F, one_pole(1e3, 100.0)) == pytest.approx(99999.5, rel=1e-3)


def test_unity_gain_frequency_is_the_last_crossing():
    # through 1 near 100 kHz, back above it near 1 MHz, and down again near 10 MHz
    loop = one_pole(1e3, 100.0) * (1 + 1j * F / 3e5) ** 2 / (1 + 1j * F / 3e6) ** 2
    assert noise.unity_gain_frequency(F, loop) == pytest.approx(1e7, rel=0.1)


def test_loop_that_never_crosses_fails():
    with pytest.raises(noise.BenchError):
        noise.unity_gain_frequency(F, np.full(F.size, 10.0 + 0j))


@pytest.mark.parametrize("order", ["composed high", "composed low"])
def test_loop_agreement_of_a_loop_twice_the_other(order):
    whole = one_pole(1e3, 100.0)
    composed = 2 * whole if order == "composed high" else whole / 2
    agree = noise.loop_agreement(F, composed, whole)
    assert agree["db"] == pytest.approx(20 * math.log10(2), rel=1e-9)
    assert agree["deg"] == pytest.approx(0.0, abs=1e-9)
    assert agree["ugf_whole"] == pytest.approx(99999.5, rel=1e-3)
    assert agree["ugf_composed"] == pytest.approx(99999.5 * (2 if order == "composed high" else 0.5),
                                                  rel=2e-3)


def test_loop_agreement_ends_at_the_later_crossing():
    # 3 dB apart above 1 MHz only: counted while the composed loop is still above 1, not beyond
    whole = one_pole(1e3, 100.0)
    step = np.where(F > 1e6, 10 ** (3 / 20), 1.0) * np.exp(-1j * np.radians(np.where(F > 1e6, 10.0, 0)))
    assert noise.loop_agreement(F, whole * step, whole)["db"] == pytest.approx(0.0, abs=1e-9)
    late = one_pole(1e4, 1e3)
    agree = noise.loop_agreement(F, late * step, late)
    assert agree["db"] == pytest.approx(3.0, rel=1e-9)
    assert agree["deg"] == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("order", ["composed later", "whole later"])
def test_loop_agreement_reaches_the_later_crossing_of_either_loop(order):
    # twice the other from 150 kHz on: the early loop has crossed near 100 kHz, the late one
    # crosses near 200 kHz, and the 6 dB between them counts
    early = one_pole(1e3, 100.0)
    late = early * np.where(F >= 1.5e5, 2.0, 1.0)
    composed, whole = (late, early) if order == "composed later" else (early, late)
    assert noise.loop_agreement(F, composed, whole)["db"] == pytest.approx(20 * math.log10(2),
                                                                          rel=1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "zero"])
def test_loop_agreement_of_a_garbled_loop_fails(garble):
    whole = one_pole(1e3, 100.0)
    composed = whole.copy()
    if garble == "nan":
        composed[50] = complex("nan")
    elif garble == "short":
        composed = composed[:-1]
    else:
        composed[50] = 0
    with pytest.raises(noise.BenchError):
        noise.loop_agreement(F, composed, whole)


def blocks_case(tmp_path=None, drop=None):
    folder = case("noise_blocks_tt_20m")
    if tmp_path is not None:
        shutil.copytree(folder, tmp_path / "case")
        folder = str(tmp_path / "case")
        path = os.path.join(folder, drop[0])
        lines = open(path).read().splitlines()
        names = lines[0].split()
        k = names.index(drop[1])
        with open(path, "w") as fh:
            fh.write("\n".join(" ".join(t for j, t in enumerate(ln.split()) if j != k)
                               for ln in lines) + "\n")
    return {"ea_loop": folder, "out": folder, "div": folder, "drive": folder}


def test_composed_loop_of_the_block_runs_holds_to_the_unity_gain_frequency():
    # tt, -40 C, 20 mA, 0 pF: the bench printed loop_err_db_hi = 0.08472, ugf_mhz_hi = 9.3364 and
    # ugf_model_mhz_hi = 9.2988
    f, composed, _, pi = noise.loop_figures(blocks_case(), 0.0)
    fw, whole = post.loop_gain_table(case("noise_blocks_tt_20m"), "loop_20m")
    agree = noise.loop_agreement(f, composed["loop"], np.array(whole))
    assert agree["db"] == pytest.approx(0.08472, abs=1e-5)
    assert agree["ugf_whole"] == pytest.approx(9.3364e6, rel=1e-4)
    assert agree["ugf_composed"] == pytest.approx(9.2988e6, rel=1e-4)
    assert agree["ugf_composed"] == pytest.approx(agree["ugf_whole"], rel=5e-3)
    assert pi["cgs"] == pytest.approx(pi["cgg"] - pi["cgd"], rel=1e-12)


@pytest.mark.parametrize("drop", [("ea_y_vout.dat", "igr"), ("div_fb.dat", "zi"),
                                  ("drive_y_vout.dat", "igi"), ("pass_pi.txt", None)])
def test_composed_loop_with_a_missing_reading_fails(tmp_path, drop):
    if drop[1] is None:
        shutil.copytree(case("noise_blocks_tt_20m"), tmp_path / "case")
        path = tmp_path / "case" / drop[0]
        path.write_text("\n".join(ln for ln in path.read_text().splitlines()
                                  if not ln.startswith("pass_cgd")) + "\n")
        folders = {k: str(tmp_path / "case") for k in ("ea_loop", "out", "div", "drive")}
    else:
        folders = blocks_case(tmp_path, drop)
    with pytest.raises(noise.BenchError):
        noise.loop_figures(folders, 0.0)


def test_on_grid_picks_the_noise_grid_and_refuses_a_stray_frequency():
    values = np.arange(F.size, dtype=float)
    grid = F[:81]
    assert list(noise.on_grid(F, values, grid)) == list(range(81))
    with pytest.raises(noise.BenchError):
        noise.on_grid(F, values, np.array([15.0]))
