#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

# the dc bench's figure that each 30-sample row judges
ROWS = {"vout_low": "vout_min", "vout_high": "vout_max"}
RUN = re.compile(r"(?P<corner>.+?)_temp_(?P<temp>-?\d+(?:\.\d+)?)(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?"
                 r"(?:_sample_(?P<sample>\d+))?")
FIRST = 30  # the sign-off rows' sample count


class SweepError(Exception):
    pass


def read_figures(run):
    """{name: value} of the lines 'name = number' in a run folder's post.log."""
    log = run / "post.log"
    if not log.is_file():
        raise SweepError(f"{run}: no post.log (the run failed or did not finish)")
    figures = {}
    for line in log.read_text().splitlines():
        if " = " not in line:
            continue
        name, value = (part.strip() for part in line.split(" = ", 1))
        try:
            figures[name] = float(value)
        except ValueError:
            raise SweepError(f"{log}: {name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise SweepError(f"{log}: {name} is {value}")
    return figures


def runs(folder):
    """Each dc run folder of a signoff sim with its corner, temperature, input (None if the name has none)
    and sample (None without mismatch)."""
    bench = Path(folder) / "spec" / "dc"
    if not bench.is_dir():
        raise SweepError(f"{folder}: no spec/dc run folders")
    found = []
    for run in sorted(bench.iterdir()):
        match = RUN.fullmatch(run.name)
        if not run.is_dir() or not match:
            continue
        vdd, sample = match["vdd"], match["sample"]
        found.append((match["corner"], float(match["temp"]), None if vdd is None else float(vdd),
                      None if sample is None else int(sample), run))
    if not found:
        raise SweepError(f"{folder}: no dc run folders")
    return found


def figure(run, name):
    figures = read_figures(run)
    if name not in figures:
        raise SweepError(f"{run}: post.log has no {name}")
    return figures[name]


# MISMATCH
def statistics(values):
    """Mean, sigma (n - 1), mean -/+ 3 sigma, lowest and highest of a list of samples."""
    n = len(values)
    if n < 2:
        raise SweepError(f"{n} sample(s), at least two are needed for a sigma")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return {"n": n, "mean": mean, "sigma": sigma, "low3": mean - 3 * sigma, "high3": mean + 3 * sigma,
            "lowest": min(values), "highest": max(values)}


def samples(folder, name):
    """The figure of every mismatch sample in a folder, in sample order, with the run's corner and temperature."""
    found = sorted((s, corner, temp, run) for corner, temp, _, s, run in runs(folder) if s is not None)
    if not found:
        raise SweepError(f"{folder}: no mismatch samples")
    numbers = [s for s, _, _, _ in found]
    if numbers != list(range(1, len(numbers) + 1)):
        raise SweepError(f"{folder}: samples are not 1 to {len(numbers)}")
    places = {(corner, temp) for _, corner, temp, _ in found}
    if len(places) != 1:
        raise SweepError(f"{folder}: samples of more than one corner or temperature: {sorted(places)}")
    return [figure(run, name) for _, _, _, run in found], places.pop()


def mismatch_table(pairs):
    lines = ["| Row | Figure | Corner | Temp (C) | Samples | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) "
             "| Mean + 3 sigma (V) | Lowest (V) | Highest (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row, folder in pairs:
        if row not in ROWS:
            raise SweepError(f"unknown row {row!r}, expected one of {sorted(ROWS)}")
        values, (corner, temp) = samples(folder, ROWS[row])
        for part in (values[:FIRST], values):
            s = statistics(part)
            lines.append(f"| {row} | dc.{ROWS[row]} | {corner} | {temp:g} | {s['n']} | {s['mean']:.5f} "
                         f"| {1e3 * s['sigma']:.3f} | {s['low3']:.5f} | {s['high3']:.5f} "
                         f"| {s['lowest']:.5f} | {s['highest']:.5f} |")
    return "\n".join(lines)


# TEMPERATURE
def temperature_sweep(folders):
    """{(corner, vdd): [(temp, vout_min, vout_max)]} in rising temperature, corners in the order tt, ss, ff, others."""
    curves = {}
    for folder in folders:
        for corner, temp, vdd, sample, run in runs(folder):
            if sample is not None:
                raise SweepError(f"{run}: a mismatch sample in a sweep without mismatch")
            points = curves.setdefault((corner, vdd), [])
            if any(t == temp for t, _, _ in points):
                raise SweepError(f"{run}: a second run of {corner} at {temp:g} C")
            points.append((temp, figure(run, "vout_min"), figure(run, "vout_max")))
    order = {"tt": 0, "ss": 1, "ff": 2}
    keys = sorted(curves, key=lambda k: (order.get(k[0], 3), k[0], k[1] or 0.0))
    return {key: sorted(curves[key]) for key in keys}


def label(key):
    corner, vdd = key
    return corner if vdd is None else f"{corner} {vdd:g} V"


def temperature_table(curves):
    corners = list(curves)
    temps = sorted({t for points in curves.values() for t, _, _ in points})
    lookup = {(corner, t): (low, high) for corner, points in curves.items() for t, low, high in points}
    head = "| Temp (C) | " + " | ".join(f"{label(c)} vout_min (V) | {label(c)} vout_max (V)" for c in corners) + " |"
    lines = [head, "|---|" + "---|---|" * len(corners)]
    for t in temps:
        cells = []
        for corner in corners:
            low, high = lookup.get((corner, t), (None, None))
            cells += ["" if low is None else f"{low:.5f}", "" if high is None else f"{high:.5f}"]
        lines.append(f"| {t:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot(curves, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    colours = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
    for key, points in curves.items():
        temps = [p[0] for p in points]
        colour = colours.get(key[0], "tab:gray")
        ax.plot(temps, [p[2] for p in points], "-o", ms=3, color=colour, label=f"{label(key)} vout_max")
        ax.plot(temps, [p[1] for p in points], "--", color=colour, label=f"{label(key)} vout_min")
    ax.set_xlabel("Temperature (C)")
    ax.set_ylabel("VOUT (V)")
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(path, metadata={"Description": f"Generated by doc/sweeps.py from {source}"})
    plt.close(fig)


def main(argv):
    parser = argparse.ArgumentParser(prog="doc/sweeps.py")
    sub = parser.add_subparsers(dest="sweep", required=True)
    mm = sub.add_parser("mismatch", help="statistics of the 300-sample dc runs")
    mm.add_argument("pairs", nargs="+", metavar="ROW=FOLDER")
    temp = sub.add_parser("temp", help="vout_min and vout_max over temperature")
    temp.add_argument("folders", nargs="+", metavar="FOLDER")
    temp.add_argument("--plot")
    args = parser.parse_args(argv)

    try:
        if args.sweep == "mismatch":
            pairs = []
            for pair in args.pairs:
                row, sep, folder = pair.partition("=")
                if not sep:
                    raise SweepError(f"{pair!r} is not ROW=FOLDER")
                pairs.append((row, folder))
            print(mismatch_table(pairs))
        else:
            curves = temperature_sweep(args.folders)
            print(temperature_table(curves))
            if args.plot:
                plot(curves, args.plot, ", ".join(args.folders))
    except SweepError as error:
        print(f"doc/sweeps.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
