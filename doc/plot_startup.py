"""Start-up curve of the datasheet: VOUT after the EN restart of the powerup bench.

    python3 doc/plot_startup.py OUT.png LABEL=RUN_FOLDER [LABEL=RUN_FOLDER ...]

Each RUN_FOLDER is a powerup run folder (its powerup.dat, columns time, v(vbat), v(en_src),
v(vout), ...). The time axis starts 5 us before the restart's EN edge (EN crossing half its
height) and runs 75 us. Writes the drawing as MVG beside OUT.png and renders it with
ImageMagick's convert (fonts: DejaVu Sans).
"""

import os
import subprocess
import sys

W, H = 640, 360                # px
X0, X1, Y0, Y1 = 60, 620, 20, 310  # plot area
T_FROM, T_SPAN = -5e-6, 75e-6  # s, from the EN edge
V_LO, V_HI = 0.0, 3.5          # V
COLOURS = ["#c0392b", "#1f5fa8", "#2e8b57", "#8e44ad"]
FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"


def read(folder):
    with open(os.path.join(folder, "powerup.dat")) as fh:
        head = fh.readline().split()
        rows = [[float(x) for x in ln.split()] for ln in fh if ln.strip()]
    col = {n: i for i, n in enumerate(head)}
    t = [r[col["time"]] for r in rows]
    en = [r[col["v(en_src)"]] for r in rows]
    vo = [r[col["v(vout)"]] for r in rows]
    half = max(en) / 2
    ups = [t[i] for i in range(1, len(t)) if en[i - 1] < half <= en[i]]
    if len(ups) < 2:
        raise SystemExit(f"{folder}: no EN restart")
    t_en = ups[-1]
    return [(x - t_en, v) for x, v in zip(t, vo) if T_FROM <= x - t_en <= T_FROM + T_SPAN]


def px(t, v):
    x = X0 + (t - T_FROM) / T_SPAN * (X1 - X0)
    y = Y1 - (min(max(v, V_LO), V_HI) - V_LO) / (V_HI - V_LO) * (Y1 - Y0)
    return x, y


def mvg(curves):
    """The plot as ImageMagick's own vector drawing language (MVG)."""
    out = [f"viewbox 0 0 {W} {H}", "fill white", f"rectangle 0,0 {W},{H}",
           f"font '{FONT}'", "font-size 12"]

    def text(x, y, s, anchor="middle", colour="black"):
        out.append(f"fill '{colour}' stroke none text-anchor {anchor} text {x:.1f},{y:.1f} '{s}'")

    for k in range(8):                         # time grid, every 10 us
        x = px(k * 10e-6, V_LO)[0]
        out.append(f"fill none stroke '#dddddd' stroke-width 1 line {x:.1f},{Y0} {x:.1f},{Y1}")
        text(x, Y1 + 16, f"{k * 10}")
    for k in range(8):                         # voltage grid, every 0.5 V
        y = px(T_FROM, k * 0.5)[1]
        out.append(f"fill none stroke '#dddddd' stroke-width 1 line {X0},{y:.1f} {X1},{y:.1f}")
        text(X0 - 6, y + 4, f"{k * 0.5:.1f}", "end")
    for v, colour in ((1.8, "#888888"), (1.89, "#e0a000")):   # nominal, and 1.8 V + 5 %
        y = px(T_FROM, v)[1]
        out.append(f"fill none stroke '{colour}' stroke-width 1 line {X0},{y:.1f} {X1},{y:.1f}")
    text(X0 + 6, px(T_FROM, 1.89)[1] - 4, "1.89 V", "start", "#e0a000")
    out.append(f"fill none stroke black stroke-width 1 rectangle {X0},{Y0} {X1},{Y1}")
    for n, (label, pts) in enumerate(curves):
        c = COLOURS[n % len(COLOURS)]
        out.append(f"fill none stroke '{c}' stroke-width 1.5 polyline "
                   + " ".join("%.1f,%.1f" % px(t, v) for t, v in pts))
        text(X1 - 8, Y0 + 18 + 16 * n, label, "end", c)
    text((X0 + X1) / 2, H - 6, "time from the EN edge (us)")
    out.append("push graphic-context")
    out.append(f"translate 16,{(Y0 + Y1) / 2:.1f} rotate -90")
    text(0, 0, "VOUT (V)")
    out.append("pop graphic-context")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    png = argv[1]
    curves = []
    for arg in argv[2:]:
        label, folder = arg.split("=", 1)
        curves.append((label, read(folder)))
    mvg_path = os.path.splitext(png)[0] + ".mvg"
    with open(mvg_path, "w") as fh:
        fh.write(mvg(curves))
    subprocess.run(["convert", "mvg:" + mvg_path, "-colors", "32", png], check=True)


if __name__ == "__main__":
    main(sys.argv)
