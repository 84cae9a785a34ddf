"""Figures of the erdlo transient, DC and loop benches, from the files the
deck wrote with wrdata into its run folder.

    python3 benches/post.py BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (signoff runs this after each run of the
deck). Prints `name = value` lines in the units of the locked rows. A figure
that cannot be measured is not printed: the script says why on stdout and
exits 1, so that the run gives no value instead of a wrong one.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
from meas import MeasureError  # noqa: E402

VNOM = 1.8            # V, the nominal output
BAND = 0.02 * VNOM    # V, the +/-2 % band of the start-up time (36 mV)
TOL_REC = 0.018       # V, the recovery band of the load steps
VBAT_START = 2.1      # V, a ramp's start event: VBAT crossing the lowest input
SETTLE_START = 100e-6  # s, the start-up limit: later windows are the settled ones
SETTLE_LOAD = 50e-6    # s, after a load edge of the power-up bench
IDLE_AVG = 10e-6       # s, the ground-current average before a load edge
PLATEAU_AVG = 1e-6     # s, the settled value of a load-step plateau


def _columns(folder, name, *columns):
    """The named columns of a record that the deck wrote; a missing file, column or garbled row
    fails (meas.read_table, meas.column)."""
    tab = meas.read_table(os.path.join(folder, name))
    return [meas.column(tab, c) for c in columns]


def load_edges(t, il, direction):
    """Starts of the steps of a load current (A) in one direction.

    A step is found where the load crosses the middle of its range; its start
    is the last time before that where the load was still within 0.01 % of
    the range of its level 1 us before the crossing. Windows that must not see
    an edge end there: with no output capacitor, VOUT moves within
    nanoseconds of the edge's start. Fails if there is no step."""
    lo, hi = min(il), max(il)
    if hi - lo < 1e-3:
        raise MeasureError("the load current has no step")
    tol = 1e-4 * (hi - lo)
    starts = []
    for t_mid in meas.crossings(t, il, (lo + hi) / 2, direction):
        before = meas.value_at(t, il, t_mid - 1e-6)
        level = before + tol if direction == "up" else before - tol
        starts.append(max(c for c in meas.crossings(t, il, level, direction) if c <= t_mid))
    if not starts:
        raise MeasureError(f"no {direction} edge of the load")
    return starts


def powerup(folder):
    """Power-up bench: VBAT ramp with EN following, 20 mA, EN off and on, 20 mA."""
    t, vbat, en, vout, il, ignd = _columns(folder, "powerup.dat", "time", "v(vbat)", "v(en_src)",
                                           "v(vout)", "i(vil)", "i(vgnd)")

    t_ramp = meas.first_reach(t, vbat, VBAT_START - 1e-6)
    on = load_edges(t, il, "up")
    off = load_edges(t, il, "down")
    en_up = meas.crossings(t, en, max(en) / 2, "up")
    en_dn = meas.crossings(t, en, max(en) / 2, "down")
    if len(on) != 2 or len(off) != 1 or not en_dn or len(en_up) < 2:
        raise MeasureError(f"unexpected sequence: load on {on}, off {off}, EN up {en_up}, down {en_dn}")
    t_restart = en_up[-1]
    if not off[0] < en_dn[-1] < t_restart < on[1]:
        raise MeasureError("the restart does not fall between the two loaded phases")

    starts = [
        ("ramp", meas.settle_time(t, vout, t_ramp, on[0], VNOM - BAND, VNOM + BAND)),
        ("EN restart", meas.settle_time(t, vout, t_restart, on[1], VNOM - BAND, VNOM + BAND)),
    ]
    windows = [
        (t_ramp + SETTLE_START, on[0]),
        (on[0] + SETTLE_LOAD, off[0]),
        (t_restart + SETTLE_START, on[1]),
        (on[1] + SETTLE_LOAD, t[-1]),
    ]
    err = meas.max_error(t, vout, windows, VNOM)
    out = [f"vout_err_mv = {err * 1e3:.6g}"]
    # the highest VOUT of each start, up to the start of the load edge that ends its no-load phase
    # (the ramp's from the record's start, the restart's from its EN edge): the start-up overshoot
    for a, b in ((t[0], on[0]), (t_restart, on[1])):
        out.append(f"vout_peak_v = {max(meas.window_values(t, vout, a, b)):.6g}")
    missing = []
    for name, ts in starts:
        if ts is None:
            missing.append(f"t_start_us: no entry into 1.8 V +/- 2% that holds after the {name}")
        else:
            out.append(f"t_start_us = {ts * 1e6:.6g}")
    for edge in on:
        out.append(f"ignd_ua = {meas.mean(t, ignd, edge - IDLE_AVG, edge - 1e-7) * 1e6:.6g}")
    # the 0 <-> 20 mA steps: the lowest VOUT on each step on, below its value before the edge, and
    # the highest after the step off, above its value before that edge
    for edge, end in ((on[0], off[0]), (on[1], t[-1])):
        v_pre = meas.mean(t, vout, edge - PLATEAU_AVG, edge)
        out.append(f"load_dip_mv = {(v_pre - min(meas.window_values(t, vout, edge, end))) * 1e3:.6g}")
    v_pre = meas.mean(t, vout, off[0] - PLATEAU_AVG, off[0])
    peak = max(meas.window_values(t, vout, off[0], en_dn[-1]))
    out.append(f"load_peak_mv = {(peak - v_pre) * 1e3:.6g}")
    return out, missing


def loadstep(folder):
    """Load-step bench: 0.1 -> 20 -> 0.1 mA with 100 ns edges. t_rec_us for each step, from the
    edge's start to the last entry within 18 mV of the plateau's settled value (its last 1 us)
    that holds to the plateau's end; undershoot_mv below the value before the up step;
    upstep_peak_mv, the highest VOUT over the up step's plateau above that same value (negative
    if VOUT never rises above it); overshoot_mv above the 20 mA settled value; ignd_ua, the ground
    current at the end of each plateau; ipd_peak_ua and ipd_idle_ua, the current that the
    amplifier draws from the pass gate, at its peak in the up step and at idle before it."""
    t, vout, il, ignd, ipd = _columns(folder, "loadstep.dat", "time", "v(vout)", "i(vil)",
                                      "i(vgnd)", "ipd")
    ups = load_edges(t, il, "up")
    dns = load_edges(t, il, "down")
    if len(ups) != 1 or len(dns) != 1 or not ups[0] < dns[0]:
        raise MeasureError(f"expected one up then one down step, got up {ups}, down {dns}")
    t_up, t_dn, t_end = ups[0], dns[0], t[-1]
    v_pre = meas.mean(t, vout, t_up - PLATEAU_AVG, t_up)
    v_hi = meas.mean(t, vout, t_dn - PLATEAU_AVG, t_dn)
    v_lo = meas.mean(t, vout, t_end - PLATEAU_AVG, t_end)
    rec = [
        ("0.1 -> 20 mA", meas.settle_time(t, vout, t_up, t_dn, v_hi - TOL_REC, v_hi + TOL_REC)),
        ("20 -> 0.1 mA", meas.settle_time(t, vout, t_dn, t_end, v_lo - TOL_REC, v_lo + TOL_REC)),
    ]
    up_window = meas.window_values(t, vout, t_up, t_dn)
    under = v_pre - min(up_window)
    up_peak = max(up_window) - v_pre
    over = max(meas.window_values(t, vout, t_dn, t_end)) - v_hi
    out, missing = [], []
    for name, tr in rec:
        if tr is None:
            missing.append(f"t_rec_us: no entry within 18 mV that holds after the {name} step")
        else:
            out.append(f"t_rec_us = {tr * 1e6:.6g}")
    out.append(f"undershoot_mv = {under * 1e3:.6g}")
    out.append(f"upstep_peak_mv = {up_peak * 1e3:.6g}")
    out.append(f"overshoot_mv = {over * 1e3:.6g}")
    # the highest VOUT over both steps, against what a 1.8 V load tolerates
    out.append(f"vout_peak_v = {max(meas.window_values(t, vout, t_up, t_end)):.6g}")
    for t_at in (t_up, t_dn, t_end):
        out.append(f"ignd_ua = {meas.mean(t, ignd, t_at - PLATEAU_AVG, t_at) * 1e6:.6g}")
    # design review R5: the amplifier's VG pull-down current, its peak over the up step's plateau
    # and its idle value before the step
    out.append(f"ipd_peak_ua = {max(meas.window_values(t, ipd, t_up, t_dn)) * 1e6:.6g}")
    out.append(f"ipd_idle_ua = {meas.mean(t, ipd, t_up - PLATEAU_AVG, t_up) * 1e6:.6g}")
    return out, missing


LINE_FLAT = 5e-6      # s, the shortest span of constant VBAT that counts as a plateau
LINE_EDGE = 5e-6      # s, the longest gap between two plateaus that counts as a step
LINE_STEP = 0.4       # V, the smallest change of VBAT that counts as a step


def supply_flats(t, vbat, span=LINE_FLAT):
    """Plateaus of a piecewise-flat supply: (first sample, last sample, VBAT) of each span of at
    least SPAN where VBAT stays within 1 uV of its value at the span's start."""
    if len(t) != len(vbat) or len(t) < 2:
        raise MeasureError("the supply record's columns differ in length or are too short")
    flats = []
    k0 = 0
    for k in range(1, len(t) + 1):
        if k < len(t) and abs(vbat[k] - vbat[k0]) <= 1e-6:
            continue
        if t[k - 1] - t[k0] >= span:
            flats.append((t[k0], t[k - 1], vbat[k0]))
        k0 = k
    return flats


def supply_steps(t, vbat, span=LINE_FLAT):
    """Steps of a piecewise-flat supply: pairs of consecutive plateaus (supply_flats) that differ
    by at least LINE_STEP and lie at most LINE_EDGE apart. Returns (step start, plateau end, VBAT
    before, VBAT after, plateau start) for each: the step starts at the last sample of the
    plateau before it, and its plateau runs from its first to its last sample. A slow ramp
    between plateaus is no step."""
    flats = supply_flats(t, vbat, span)
    steps = []
    for (_, a_end, a_v), (b_start, b_end, b_v) in zip(flats, flats[1:]):
        if abs(b_v - a_v) >= LINE_STEP and b_start - a_end <= LINE_EDGE:
            steps.append((a_end, b_end, a_v, b_v, b_start))
    return steps


def linestep(folder):
    """Line-step bench: VBAT 3.0 -> 3.6 -> 3.0 V, a slow ramp, then 2.7 -> 2.1 -> 2.7 V, each
    step 0.6 V in 1 us. For each step in time order: line_peak_mv, VOUT's largest excursion
    from its mean over the last 1 us before the step, either sign, over the step and its
    plateau; line_rec_us, from the step's start to the last entry within 18 mV of the new
    plateau's settled value (its last 1 us) that holds to the plateau's end."""
    t, vbat, vout = _columns(folder, "linestep.dat", "time", "v(vbat)", "v(vout)")
    steps = supply_steps(t, vbat)
    ups = [s for s in steps if s[3] > s[2]]
    if len(steps) != 4 or len(ups) != 2:
        raise MeasureError(f"expected two up and two down steps of VBAT, got "
                           f"{[(round(a, 3), round(b, 3)) for _, _, a, b, _ in steps]}")
    out, missing = [], []
    rec = []
    for t_step, t_end, v_from, v_to, _ in steps:
        v_pre = meas.mean(t, vout, t_step - PLATEAU_AVG, t_step)
        v_new = meas.mean(t, vout, t_end - PLATEAU_AVG, t_end)
        peak = max(abs(x - v_pre) for x in meas.window_values(t, vout, t_step, t_end))
        out.append(f"line_peak_mv = {peak * 1e3:.6g}")
        rec.append((f"{v_from:.3g} -> {v_to:.3g} V",
                    meas.settle_time(t, vout, t_step, t_end, v_new - TOL_REC, v_new + TOL_REC)))
    for name, tr in rec:
        if tr is None:
            missing.append(f"line_rec_us: no entry within 18 mV that holds after the {name} step")
        else:
            out.append(f"line_rec_us = {tr * 1e6:.6g}")
    return out, missing


VBAT_MIN = 2.1        # V, the lowest specified input: a plateau below it is a dip into dropout
DIP_FLAT = 2e-6       # s, the shortest plateau of the supply-step bench (its dip holds 5 us)
DIP_SETTLED = 10e-6   # s, after VBAT is back from a dip, VOUT must be within 18 mV of its settled value


def supplystep(folder):
    """Supply-step bench: VBAT 3.6 -> 2.1 -> 3.6 V in 1 us, then a dip to 1.5 V and back. For each
    in-range step: step_vout_max_v and step_vout_min_v, VOUT's highest and lowest from the step's
    start to its plateau's end. For the dip: dip_peak_v, VOUT's highest from the start of the
    return to the plateau's end; dip_rec_us, from VBAT back on its plateau to the last entry within
    18 mV of the settled value (the plateau's last 1 us) that holds to the end; dip_err_mv, VOUT's
    largest distance from that value from DIP_SETTLED after VBAT is back to the end."""
    t, vbat, vout = _columns(folder, "supplystep.dat", "time", "v(vbat)", "v(vout)")
    steps = supply_steps(t, vbat, DIP_FLAT)
    in_range = [s for s in steps if min(s[2], s[3]) >= VBAT_MIN - 1e-3]
    returns = [s for s in steps if s[2] < VBAT_MIN - 1e-3 and s[3] > s[2]]
    if len(in_range) != 2 or len(returns) != 1 or len(steps) != 4:
        raise MeasureError(f"expected two in-range steps and a dip of VBAT, got "
                           f"{[(round(a, 3), round(b, 3)) for _, _, a, b, _ in steps]}")
    out, missing = [], []
    for t_step, t_end, _, _, _ in in_range:
        window = meas.window_values(t, vout, t_step, t_end)
        out.append(f"step_vout_max_v = {max(window):.6g}")
        out.append(f"step_vout_min_v = {min(window):.6g}")
    t_ret, t_end, _, _, t_back = returns[0]
    if t_end - t_back < DIP_SETTLED + PLATEAU_AVG:
        raise MeasureError("the plateau after the dip is shorter than its settling window")
    v_set = meas.mean(t, vout, t_end - PLATEAU_AVG, t_end)
    out.append(f"dip_peak_v = {max(meas.window_values(t, vout, t_ret, t_end)):.6g}")
    late = meas.window_values(t, vout, t_back + DIP_SETTLED, t_end)
    out.append(f"dip_err_mv = {max(abs(x - v_set) for x in late) * 1e3:.6g}")
    tr = meas.settle_time(t, vout, t_back, t_end, v_set - TOL_REC, v_set + TOL_REC)
    if tr is None:
        missing.append("dip_rec_us: no entry within 18 mV that holds after VBAT is back")
    else:
        out.append(f"dip_rec_us = {tr * 1e6:.6g}")
    return out, missing


IQ_FROM = 145e-6      # s, after a start: the quiescent window opens (the iq bench's)
IQ_TO = 195e-6        # s, after a start: the quiescent window closes
# meters of the iq_blocks bench, in print order: supply side, then output side
IQ_METERS = (("ibias_ua", "i(vm_bias)"), ("iea_ua", "i(vm_ea)"), ("ipass_ua", "i(vm_pass)"),
             ("idiv_ua", "i(vm_div)"), ("isink_ua", "i(vm_sink)"), ("idrive_ua", "i(vm_drive)"))


def average(t, v, t_from, t_to):
    """Time average of v's linear interpolation over [t_from, t_to], the ends interpolated, so
    that the figure does not hang on where the samples fall; fails outside the record."""
    a, b = meas.value_at(t, v, t_from), meas.value_at(t, v, t_to)
    pts = [(t_from, a)] + [(x, y) for x, y in zip(t, v) if t_from < x < t_to] + [(t_to, b)]
    if not t_from < t_to:
        raise MeasureError(f"empty window [{t_from}, {t_to}]")
    return sum((q[0] - p[0]) * (p[1] + q[1]) / 2 for p, q in zip(pts, pts[1:])) / (t_to - t_from)


def iq_blocks(folder):
    """Quiescent-current bench by block: VBAT ramps with EN following it, then EN falls and rises
    again, at no load. For each start in time order (the ramp, counted from VBAT reaching its
    final value, then the EN restart, from its rising edge) the mean over 145 to 195 us after it
    of each block's current: the bias, the amplifier and the pass device from VBAT, the divider
    and the sink from VOUT, the gate drive from VBAT; irest_ua, the pass device's current that neither the divider nor the
    sink takes; itotal_ua, VBAT's current; vout_v."""
    names = ["time", "v(vbat)", "v(en_src)", "v(vout)", "i(vbat)"] + [m for _, m in IQ_METERS]
    t, vbat, en, vout, isup, *meters = _columns(folder, "iq_blocks.dat", *names)
    t_ramp = meas.first_reach(t, vbat, max(vbat) * (1 - 1e-6))
    en_up = meas.crossings(t, en, max(en) / 2, "up")
    en_dn = meas.crossings(t, en, max(en) / 2, "down")
    if len(en_up) != 2 or len(en_dn) != 1 or not en_up[0] <= t_ramp < en_dn[0] < en_up[1]:
        raise MeasureError(f"expected the ramp, then EN down and up: ramp ends {t_ramp}, "
                           f"EN up {en_up}, down {en_dn}")
    windows = [(t_ramp + IQ_FROM, t_ramp + IQ_TO), (en_up[1] + IQ_FROM, en_up[1] + IQ_TO)]
    if windows[0][1] > en_dn[0]:
        raise MeasureError(f"the window after the ramp {windows[0]} runs past EN's fall")
    out = []
    for a, b in windows:
        figs = {name: average(t, i, a, b) * 1e6 for (name, _), i in zip(IQ_METERS, meters)}
        out += [f"{name} = {value:.6g}" for name, value in figs.items()]
        rest = figs["ipass_ua"] - figs["idiv_ua"] - figs["isink_ua"]
        out.append(f"irest_ua = {rest:.6g}")
        # VBAT's current flows out of its + terminal
        out.append(f"itotal_ua = {-average(t, isup, a, b) * 1e6:.6g}")
        out.append(f"vout_v = {average(t, vout, a, b):.6g}")
    return out, []


SHDN_AVG = 20e-6      # s, the shutdown window: the last 20 us with EN low
SHDN_SETTLE = 150e-6  # s, the least time from the ramp's end or EN's fall to the window
SHDN_EDGE = 0.01      # of VBAT: EN above it has started to rise


def shutdown(folder):
    """Shutdown bench: VBAT ramps with EN low, EN rises, then falls again. ishdn_ua, the current
    drawn from VBAT, the reference's feed and EN together, averaged over the last 20 us before EN
    starts to rise (1 % of VBAT) and over the record's last 20 us, in that order; each window must open at least 150 us
    after the ramp's end or EN's fall."""
    names = ["time", "v(vbat)", "v(en_src)", "i(vbat)", "i(ven)", "i(vref)"]
    t, vbat, en, ibat, ien, iref = _columns(folder, "shutdown.dat", *names)
    t_ramp = meas.first_reach(t, vbat, max(vbat) * (1 - 1e-6))
    en_up = meas.crossings(t, en, max(vbat) / 2, "up")
    en_dn = meas.crossings(t, en, max(vbat) / 2, "down")
    if len(en_up) != 1 or len(en_dn) != 1 or not t_ramp < en_up[0] < en_dn[0]:
        raise MeasureError(f"expected the ramp with EN low, then EN up and down: ramp ends {t_ramp}, "
                           f"EN up {en_up}, down {en_dn}")
    # the first window ends where EN's edge starts: its own current would count otherwise
    en_start = max(c for c in meas.crossings(t, en, SHDN_EDGE * max(vbat), "up") if c <= en_up[0])
    windows = [(en_start - SHDN_AVG, en_start), (t[-1] - SHDN_AVG, t[-1])]
    for (a, _), start in zip(windows, (t_ramp, en_dn[0])):
        if a < start + SHDN_SETTLE:
            raise MeasureError(f"the window from {a} opens less than {SHDN_SETTLE} s after {start}")
    out = []
    for a, b in windows:
        # a source's current flows out of its + terminal
        total = -sum(average(t, i, a, b) for i in (ibat, ien, iref))
        out.append(f"ishdn_ua = {total * 1e6:.6g}")
    return out, []


PLATEAU_MIN = 10e-6   # s, the shortest span of constant load and VBAT that the dc bench holds
DC_AVG = 2e-6         # s, the settled value: mean over a plateau's last 2 us


def plateaus(t, il, vbat, vout):
    """Settled points of a staircase: spans of at least PLATEAU_MIN where the
    load and VBAT both stay within 1e-6 of their values at the span's start
    (relative to 20 mA and 1 V). Returns (load A, VBAT V, mean VOUT over the
    span's last DC_AVG, the span's end s) for each, in time order."""
    if not (len(t) == len(il) == len(vbat) == len(vout)) or len(t) < 2:
        raise MeasureError("the dc record's columns differ in length or are too short")
    out = []
    k0 = 0
    for k in range(1, len(t) + 1):
        if k < len(t) and abs(il[k] - il[k0]) <= 2e-8 and abs(vbat[k] - vbat[k0]) <= 1e-6:
            continue
        if t[k - 1] - t[k0] >= PLATEAU_MIN:
            out.append((il[k0], vbat[k0], meas.mean(t, vout, t[k - 1] - DC_AVG, t[k - 1]), t[k - 1]))
        k0 = k
    return out


def dc_sweeps(folder):
    """The dc bench's two sweeps from its staircase: (loads A, VOUT V) at the first VBAT level,
    (VBAT V, VOUT V) at the highest load, and the end of the no-load plateau (s)."""
    t, vbat, vout, il = _columns(folder, "dc.dat", "time", "v(vbat)", "v(vout)", "i(vil)")
    pts = plateaus(t, il, vbat, vout)
    if not pts:
        raise MeasureError("no plateau of constant load and VBAT")
    v_first = pts[0][1]
    load = [(i, v) for i, vb, v, _ in pts if abs(vb - v_first) <= 1e-6]
    i_max = max(i for i, _ in load) if load else 0.0
    line = [(vb, v) for i, vb, v, _ in pts if abs(i - i_max) <= 2e-8]
    i_load, v_load = [p[0] for p in load], [p[1] for p in load]
    v_bat, v_line = [p[0] for p in line], [p[1] for p in line]
    if not load or max(i_load) - min(i_load) < 19.9e-3:
        raise MeasureError("the load plateaus do not span 0 to 20 mA")
    if not line or max(v_bat) - min(v_bat) < 1.49:
        raise MeasureError("the line plateaus do not span 2.1 to 3.6 V")
    # the first plateau is the no-load one after the start; VBAT's current flows out of its +
    if abs(pts[0][0]) > 2e-8:
        raise MeasureError("the first plateau is not at no load")
    return (i_load, v_load), (v_bat, v_line), pts[0][3]


def dc(folder):
    """DC bench: a staircase in a transient. Load plateaus at the first VBAT
    level (0 to 20 mA at VBAT = vdd); line plateaus at the highest load (VBAT
    2.1 to 3.6 V at 20 mA). The no-load plateau's supply current is isup_ua."""
    t, isup = _columns(folder, "dc.dat", "time", "i(vbat)")
    (i_load, v_load), (v_bat, v_line), t_idle = dc_sweeps(folder)
    return [
        f"isup_ua = {-meas.mean(t, isup, t_idle - DC_AVG, t_idle) * 1e6:.6g}",
        f"vout_min = {min(v_load):.6f}",
        f"vout_max = {max(v_load):.6f}",
        # V/A is mV/mA
        f"load_reg = {meas.excursion(i_load, v_load):.6g}",
        f"line_reg = {meas.excursion(v_bat, v_line) * 1e3:.6g}",
    ], []


def loop_gain_table(folder, stem):
    """Loop gain from Middlebrook's double injection at the break: STEM_v.dat (voltage
    injection: real and imaginary parts of v(vga) and v(vgb)) and STEM_i.dat (current injection
    of 1 A AC into the break: real and imaginary parts of i(vinj), the part that flows into the
    amplifier's side). Returns the frequencies and the complex loop gain."""
    tv_tab = meas.read_table(os.path.join(folder, f"{stem}_v.dat"))
    ti_tab = meas.read_table(os.path.join(folder, f"{stem}_i.dat"))
    f = meas.column(tv_tab, "frequency")
    if meas.column(ti_tab, "frequency") != f:
        raise MeasureError(f"{stem}: the two injections have different frequencies")
    vx = [complex(a, b) for a, b in zip(meas.column(tv_tab, "vxr"), meas.column(tv_tab, "vxi"))]
    vy = [complex(a, b) for a, b in zip(meas.column(tv_tab, "vyr"), meas.column(tv_tab, "vyi"))]
    ix = [complex(a, b) for a, b in zip(meas.column(ti_tab, "ixr"), meas.column(ti_tab, "ixi"))]
    gain = []
    for a, b, c in zip(vx, vy, ix):
        if b == 0 or c == 1:
            raise MeasureError(f"{stem}: degenerate injection")
        gain.append(meas.loop_gain(-a / b, c / (1 - c)))
    return f, gain


def loop_gain_of(folder, name):
    """Frequencies (Hz) and complex loop gain of one load of the stability bench."""
    return loop_gain_table(folder, f"stab_{name}")


def stability(folder, loads=("0.1m", "0.2m", "0.5m", "1m", "20m")):
    """Loop gain broken at VG, one pair of AC runs a load (stab_<load>_v.dat, stab_<load>_i.dat)."""
    out = []
    for name in loads:
        f, gain = loop_gain_table(folder, f"stab_{name}")
        pm, fc = meas.phase_margin(f, gain)
        out.append(f"pm_deg = {pm:.6g}")
        out.append(f"ugf_mhz = {fc / 1e6:.6g}")
        out.append(f"loop_db = {20 * math.log10(abs(gain[0])):.6g}")
    return out, []


BENCHES = {"powerup": powerup, "loadstep": loadstep, "linestep": linestep,
           "supplystep": supplystep, "dc": dc, "stability": stability, "iq_blocks": iq_blocks,
           "shutdown": shutdown}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}} [FOLDER]")
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set")
        return 2
    try:
        lines, missing = BENCHES[argv[1]](folder)
    except MeasureError as err:
        print(f"{argv[1]}: cannot measure: {err}")
        return 1
    for ln in lines:
        print(ln)
    for ln in missing:
        print(ln)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
