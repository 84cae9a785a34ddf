"""Waveform measurements of the erdlo benches.

Each bench deck writes its waveforms with ngspice's wrdata (one time or
frequency column, then one column a vector, names on the first line);
benches/post.py reads them with read_table and prints the figures that the
locked rows read, as `name = value` lines.

Definitions (doc/design_review.rst, R1):
- A start or recovery time runs from an event (VBAT crossing 2.1 V, an EN
  edge, a load edge) to the last entry into a band that holds to the end of
  the window. A signal outside the band at the window's end has no entry and
  gives no value (None), never a zero.
- Regulation is the largest excursion over a sweep, max - min, over the swept
  range: it is a magnitude, whatever the sign or shape of the curve.
Every function raises MeasureError on input it cannot read or judge: a check
that cannot run must fail.
"""

import cmath
import math


class MeasureError(Exception):
    """The input cannot be measured: missing, garbled, or without the event."""


def read_table(path):
    """Read a wrdata file (set wr_singlescale, set wr_vecnames).

    Returns a dict of column name -> list of floats. Fails on a missing
    file, an empty file, a row of the wrong length or a non-number.
    """
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    cols = {n: [] for n in names}
    if len(cols) != len(names):
        raise MeasureError(f"{path}: repeated column name in {names}")
    for k, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {k} has {len(row)} fields, expected {len(names)}")
        for n, field in zip(names, row):
            try:
                x = float(field)
            except ValueError as err:
                raise MeasureError(f"{path}: line {k}: '{field}' is not a number") from err
            if math.isnan(x) or math.isinf(x):
                raise MeasureError(f"{path}: line {k}: {field} in column {n}")
            cols[n].append(x)
    return cols


def column(table, name):
    """One column of a table; fails if it is not there."""
    try:
        return table[name]
    except KeyError as err:
        raise MeasureError(f"no column {name}; have {sorted(table)}") from err


def _check_xy(t, v):
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("time and value lengths differ or are too short")
    for a, b in zip(t, t[1:]):
        if b < a:
            raise MeasureError("time is not monotonic")


def crossings(t, v, level, direction):
    """Times where v crosses level, rising ('up') or falling ('down'), interpolated."""
    _check_xy(t, v)
    if direction not in ("up", "down"):
        raise MeasureError(f"direction must be up or down, not {direction}")
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1], v[k]
        if direction == "up" and a < level <= b or direction == "down" and a > level >= b:
            frac = (level - a) / (b - a)
            out.append(t[k - 1] + frac * (t[k] - t[k - 1]))
    return out


def value_at(t, v, t_at):
    """v at t_at, interpolated; fails outside the record."""
    _check_xy(t, v)
    if not t[0] <= t_at <= t[-1]:
        raise MeasureError(f"{t_at} is outside the record [{t[0]}, {t[-1]}]")
    for k in range(1, len(t)):
        if t[k] >= t_at:
            if t[k] == t[k - 1]:
                return v[k]
            return v[k - 1] + (v[k] - v[k - 1]) * (t_at - t[k - 1]) / (t[k] - t[k - 1])
    return v[-1]


def first_reach(t, v, level):
    """First time v reaches level from below (v >= level), interpolated; the
    start of the record if it is already there."""
    _check_xy(t, v)
    if v[0] >= level:
        return t[0]
    ups = crossings(t, v, level, "up")
    if not ups:
        raise MeasureError(f"the signal never reaches {level}")
    return ups[0]


def settle_time(t, v, t_event, t_end, lo, hi):
    """Time from t_event to the last entry into [lo, hi] that holds to t_end.

    Returns None when v is outside the band at t_end (no entry). Returns 0.0
    when v stays inside the band over the whole window.
    """
    _check_xy(t, v)
    if not lo < hi:
        raise MeasureError(f"empty band [{lo}, {hi}]")
    eps = 1e-9 * (t[-1] - t[0])   # times typed as 100e-6 and computed as 100 * 1e-6 differ
    if not (t[0] - eps <= t_event < t_end <= t[-1] + eps):
        raise MeasureError(f"window [{t_event}, {t_end}] is not inside the record [{t[0]}, {t[-1]}]")
    idx = [k for k in range(len(t)) if t_event - eps <= t[k] <= t_end + eps]
    if len(idx) < 2:
        raise MeasureError("fewer than two samples in the window")

    def inside(x):
        return lo <= x <= hi

    if not inside(v[idx[-1]]):
        return None
    last_out = None
    for k in idx:
        if not inside(v[k]):
            last_out = k
    if last_out is None:
        return 0.0
    a, b = v[last_out], v[last_out + 1]
    edge = hi if a > hi else lo
    frac = (edge - a) / (b - a)
    t_in = t[last_out] + frac * (t[last_out + 1] - t[last_out])
    return t_in - t_event


def window_values(t, v, t_from, t_to):
    """Samples of v with t_from <= t <= t_to; fails on an empty window."""
    _check_xy(t, v)
    if not t_from < t_to:
        raise MeasureError(f"empty window [{t_from}, {t_to}]")
    vals = [x for tt, x in zip(t, v) if t_from <= tt <= t_to]
    if len(vals) < 2:
        raise MeasureError(f"fewer than two samples in [{t_from}, {t_to}]")
    return vals


def max_error(t, v, windows, target):
    """Largest |v - target| over all samples of the given windows, ripple included."""
    if not windows:
        raise MeasureError("no window")
    return max(abs(x - target) for a, b in windows for x in window_values(t, v, a, b))


def mean(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to] (trapezoids on the samples inside)."""
    _check_xy(t, v)
    pts = [(tt, x) for tt, x in zip(t, v) if t_from <= tt <= t_to]
    if len(pts) < 2:
        raise MeasureError(f"fewer than two samples in [{t_from}, {t_to}]")
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (pts[-1][0] - pts[0][0])


def excursion(x, y):
    """Regulation over a sweep: (max(y) - min(y)) / (max(x) - min(x)).

    A magnitude: a falling, a rising and a bent curve with the same spread
    give the same figure.
    """
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("sweep lengths differ or are too short")
    span = max(x) - min(x)
    if span <= 0:
        raise MeasureError("the sweep has no span")
    return (max(y) - min(y)) / span


def loop_gain(tv, ti):
    """Middlebrook's double injection: T = (Tv*Ti - 1) / (Tv + Ti + 2).

    tv = -v(x)/v(y) from the voltage injection (x the driving side, y the
    driven side of the break); ti = i(x)/i(y) from the current injection, i(x)
    the part of the injected current that flows into the driving side.
    Exact for a break point whose two sides have any impedances.
    """
    den = tv + ti + 2
    if den == 0:
        raise MeasureError("singular double injection")
    return (tv * ti - 1) / den


def phase_margin(freq, gain):
    """Phase margin in degrees of a loop gain T(f) (complex, negative feedback
    taken as T > 0 at low frequency) at each unity-gain crossing; returns the
    smallest, and the crossing frequency of that one.

    The phase is unwrapped from the lowest frequency, where T must lie within
    90 degrees of the positive real axis; a loop gain that starts nearer the
    negative axis is positive feedback (or a sign error) and is refused.
    """
    if len(freq) != len(gain) or len(freq) < 3:
        raise MeasureError("frequency and gain lengths differ or are too short")
    mags = [abs(g) for g in gain]
    if mags[0] <= 1:
        raise MeasureError(f"loop gain {mags[0]:.3g} <= 1 at the lowest frequency: no crossing to judge")
    phases = []
    prev = None
    for g in gain:
        p = math.degrees(cmath.phase(g))
        if prev is not None:
            while p - prev > 180:
                p -= 360
            while p - prev < -180:
                p += 360
        phases.append(p)
        prev = p
    if abs(phases[0]) > 90:
        raise MeasureError(f"low-frequency phase {phases[0]:.1f} deg: the loop is not negative feedback")
    found = []
    for k in range(1, len(freq)):
        if mags[k - 1] > 1 >= mags[k]:
            la, lb = math.log10(mags[k - 1]), math.log10(mags[k])
            frac = la / (la - lb)
            fc = 10 ** (math.log10(freq[k - 1]) + frac * (math.log10(freq[k]) - math.log10(freq[k - 1])))
            ph = phases[k - 1] + frac * (phases[k] - phases[k - 1])
            found.append((180 + ph, fc))
    if not found:
        raise MeasureError("the loop gain never falls through 1 in the swept range")
    return min(found)
