import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise  # noqa: E402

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
