"""Known-answer tests of benches/meas.py on hand-made waveforms (tests/cases/)."""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import meas  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LO, HI = 1.764, 1.836
U = 1e-6


def wave(name):
    tab = meas.read_table(os.path.join(CASES, name))
    return tab["time"], tab["v(vout)"]


def test_overshoot_through_band_counts_the_last_entry():
    # enters at 9.8 us on the way up, leaves at 13.6 us, comes back at 26.4 us
    t, v = wave("settle_overshoot.dat")
    assert meas.settle_time(t, v, 0.0, 100 * U, LO, HI) == pytest.approx(26.4 * U, rel=1e-9)


def test_late_exit_counts_the_reentry():
    # in band from 9.8 us to 63.6 us, out below, back at 76.4 us
    t, v = wave("settle_late_exit.dat")
    assert meas.settle_time(t, v, 0.0, 100 * U, LO, HI) == pytest.approx(76.4 * U, rel=1e-9)


def test_time_runs_from_the_event_not_from_zero():
    t, v = wave("settle_late_exit.dat")
    assert meas.settle_time(t, v, 5 * U, 100 * U, LO, HI) == pytest.approx(71.4 * U, rel=1e-9)


def test_window_end_bounds_the_search():
    # judged only to 50 us, the late exit is outside the window: the entry at 9.8 us holds
    t, v = wave("settle_late_exit.dat")
    assert meas.settle_time(t, v, 0.0, 50 * U, LO, HI) == pytest.approx(9.8 * U, rel=1e-9)


def test_no_entry_gives_no_value():
    t, v = wave("settle_no_entry.dat")
    assert meas.settle_time(t, v, 0.0, 100 * U, LO, HI) is None


def test_inside_from_the_event_gives_zero():
    t, v = wave("settle_late_exit.dat")
    assert meas.settle_time(t, v, 80 * U, 100 * U, LO, HI) == 0.0


def test_band_edges_are_not_swapped():
    with pytest.raises(meas.MeasureError):
        meas.settle_time([0, 1, 2], [1.8, 1.8, 1.8], 0, 2, HI, LO)


@pytest.mark.parametrize("name", ["garbled_text.dat", "garbled_short_row.dat", "too_short.dat",
                                  "no_such_file.dat"])
def test_garbled_or_missing_input_fails(name):
    with pytest.raises(meas.MeasureError):
        meas.read_table(os.path.join(CASES, name))


def test_missing_column_fails():
    tab = meas.read_table(os.path.join(CASES, "settle_overshoot.dat"))
    with pytest.raises(meas.MeasureError):
        meas.column(tab, "i(vgnd)")


def test_window_outside_record_fails():
    t, v = wave("settle_overshoot.dat")
    with pytest.raises(meas.MeasureError):
        meas.settle_time(t, v, 0.0, 200 * U, LO, HI)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_max_error_takes_the_worst_window_in_either_order(order):
    t = [0, 1, 2, 3, 4, 5]
    v = [1.80, 1.81, 1.80, 1.80, 1.77, 1.80]   # +10 mV in the first window, -30 mV in the second
    windows = [(0, 2), (3, 5)]
    windows = [windows[k] for k in order]
    assert meas.max_error(t, v, windows, 1.8) == pytest.approx(0.030, abs=1e-12)


def test_value_at_interpolates_and_refuses_outside():
    assert meas.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(meas.MeasureError):
        meas.value_at([0, 1, 2], [0, 10, 30], 2.5)


def test_mean_of_a_ramp():
    assert meas.mean([0, 1, 2], [0, 1, 2], 0, 2) == pytest.approx(1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_is_a_magnitude(sign):
    x = [0, 5e-3, 10e-3, 15e-3, 20e-3]
    y = [1.8 + sign * 0.1 * i for i in x]          # +-0.1 mV/mA
    assert meas.excursion(x, y) == pytest.approx(0.1)
    assert meas.excursion(list(reversed(x)), list(reversed(y))) == pytest.approx(0.1)


def test_excursion_of_a_bent_curve_is_its_spread():
    # up 3 mV then down 1 mV over 20 mA: the spread is 3 mV, not the 2 mV end to end
    x = [0, 10e-3, 20e-3]
    y = [1.800, 1.803, 1.802]
    assert meas.excursion(x, y) == pytest.approx(0.15)


def test_crossings_up_and_down():
    t = [0, 1, 2, 3]
    v = [0, 2, 0, 2]
    assert meas.crossings(t, v, 1, "up") == [0.5, 2.5]
    assert meas.crossings(t, v, 1, "down") == [1.5]


def test_loop_gain_double_injection_recovers_the_return_ratio():
    # Yx != Yy: a single injection is off by (g + Yy)/g or (g + Yx)/g
    g, yx, yy = 1e-3, 1e-6, 3e-6
    tv = (g + yy) / yx
    ti = (g + yx) / yy
    assert meas.loop_gain(tv, ti) == pytest.approx(g / (yx + yy), rel=1e-9)


def _two_pole(t0, p1, p2, f):
    s = 2j * math.pi * f
    return t0 / ((1 + s / p1) * (1 + s / p2))


def _pm_two_pole(t0, p1, p2):
    # |T| = 1: (1 + w^2/p1^2)(1 + w^2/p2^2) = t0^2, a quadratic in w^2
    a = 1 / (p1 * p1 * p2 * p2)
    b = 1 / (p1 * p1) + 1 / (p2 * p2)
    c = 1 - t0 * t0
    w2 = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    w = math.sqrt(w2)
    return 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2)), w / (2 * math.pi)


def test_phase_margin_of_a_two_pole_loop():
    freqs = [10 ** (k / 40) for k in range(40 * 10 + 1)]
    gain = [_two_pole(1000, 1e3, 1e6, f) for f in freqs]
    pm, fc = meas.phase_margin(freqs, gain)
    pm_ref, fc_ref = _pm_two_pole(1000, 1e3, 1e6)
    assert pm == pytest.approx(pm_ref, abs=0.3)
    assert fc == pytest.approx(fc_ref, rel=0.01)


def _polar(mag, deg):
    return mag * complex(math.cos(math.radians(deg)), math.sin(math.radians(deg)))


@pytest.mark.parametrize("first,second", [(-100, -150), (-150, -100)])
def test_phase_margin_picks_the_worst_crossing(first, second):
    # |T| falls through 1 twice, at phases first and second: margins 180 + first and 180 + second
    freqs = [1, 2, 3, 4, 5, 6, 7]
    gain = [_polar(10, 0), _polar(1.01, first), _polar(0.99, first), _polar(2, first),
            _polar(1.01, second), _polar(0.99, second), _polar(0.1, second)]
    pm, fc = meas.phase_margin(freqs, gain)
    assert pm == pytest.approx(30, abs=1e-6)
    # the crossing lies (nearly) halfway in log frequency between the samples around it
    assert fc == pytest.approx(math.sqrt(6) if first == -150 else math.sqrt(30), rel=2e-3)


def test_positive_feedback_is_refused():
    freqs = [10 ** (k / 20) for k in range(120)]
    gain = [-_two_pole(100, 1e2, 1e5, f) for f in freqs]
    with pytest.raises(meas.MeasureError):
        meas.phase_margin(freqs, gain)


def test_no_crossing_is_refused():
    with pytest.raises(meas.MeasureError):
        meas.phase_margin([1, 10, 100], [100, 50, 20])
