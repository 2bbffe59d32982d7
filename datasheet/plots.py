#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    tiars_idac datasheet plots from the generator's arrays
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt, 27 C", "ss, -40 C", "ff, 125 C", "ff, 85 C"]
CORNER_STYLES = ["-", "--", ":", "-."]
LEVELS = 9
WINDOW = (0.4, 0.9)


def load(folder, name, columns):
    path = folder / name
    if not path.is_file():
        sys.exit(f"plots: no file {path}")
    with open(path) as file:
        header = file.readline().lstrip("#").split()
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path} holds {data.shape} values, {columns} columns expected, or one that is not finite")
    return header, data


def runs(folder):
    names = {}
    for line in (folder / "runs.txt").read_text().splitlines():
        key, _, value = line.partition(" = ")
        names[key] = value
    if not names.get("signoff") or not names.get("mc"):
        sys.exit(f"plots: {folder / 'runs.txt'} names no run")
    return names


def finish(figure, run, png, dpi=110):
    figure.text(0.01, 0.005, f"run: {run}", fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=dpi)
    plt.close(figure)


def level_colour(level):
    return plt.cm.viridis(level / (LEVELS - 1) * 0.9)


# ==============================================================================
# Figures
# ==============================================================================


def block(run, png):
    figure, axes = plt.subplots(figsize=(7.5, 3.6))
    axes.set_xlim(0, 10)
    axes.set_ylim(0, 5)
    axes.axis("off")

    def box(x, y, w, h, text):
        axes.add_patch(patches.FancyBboxPatch((x, y), w, h, boxstyle="round,pad=0.05", fc="0.93", ec="0.2"))
        axes.text(x + w / 2, y + h / 2, text, ha="center", va="center", fontsize=8)

    def arrow(x0, y0, x1, y1):
        axes.annotate("", xy=(x1, y1), xytext=(x0, y0), arrowprops=dict(arrowstyle="->", color="0.2"))

    box(0.3, 0.5, 2.4, 1.3, "thermometer decoder\ntiars_idac_decoder")
    box(3.6, 2.6, 2.0, 1.6, "reference\n10 units\ndiode connected")
    box(6.3, 2.6, 2.6, 1.6, "255 units in\nsegments S0 to S8\n(1, 1, 2, ..., 64, 127)")
    box(6.3, 0.5, 2.6, 1.3, "switches, one\ngate line a segment")
    axes.text(0.1, 2.5, "EN\nIDACNO[3:0]", fontsize=8, ha="left")
    arrow(0.8, 2.4, 0.8, 1.85)
    arrow(2.75, 1.15, 6.25, 1.15)
    axes.text(4.5, 1.25, "G0 to G8", fontsize=8, ha="center")
    axes.text(4.6, 4.6, "IREF (sinks 1 uA)", fontsize=8, ha="center")
    arrow(4.6, 4.25, 4.6, 4.5)
    arrow(5.65, 3.4, 6.25, 3.4)
    axes.text(5.95, 3.55, "VBP", fontsize=8, ha="center")
    arrow(7.6, 1.85, 7.6, 2.55)
    arrow(8.95, 3.4, 9.6, 3.4)
    axes.text(9.65, 3.4, "OUT", fontsize=8, va="center")
    axes.text(7.6, 4.6, "VDD 1.8 V", fontsize=8, ha="center")
    arrow(7.6, 4.5, 7.6, 4.25)
    finish(figure, run, png)


def levels(folder, run, png):
    header, data = load(folder, "levels.txt", 5)
    figure, axes = plt.subplots(figsize=(6.5, 4))
    for index in range(4):
        axes.plot(data[:, 0], data[:, index + 1], CORNER_STYLES[index], marker="o", label=CORNERS[index])
    axes.set_xlabel("level k (IDACNO)")
    axes.set_ylabel("I(k) against 100 nA x 2^k (%)")
    axes.set_title("Level currents at the four corners, Vout 0.5 V, ideal 1 uA sink")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8)
    finish(figure, run, png)


def compliance(folder, run, png):
    _, data = load(folder, "compliance.txt", 4)
    figure, panels = plt.subplots(1, 3, figsize=(10, 4), sharey=True)
    for index, axes in enumerate(panels):
        for level in range(LEVELS):
            rows = data[(data[:, 0] == index) & (data[:, 1] == level)]
            axes.plot(rows[:, 2], (rows[:, 3] - 1) * 100, color=level_colour(level), label=f"level {level}")
        axes.set_title(CORNERS[index])
        axes.set_xlabel("Vout (V)")
        axes.grid(True, color="0.85")
    panels[0].set_ylabel("I(Vout) / I(0.5 V) - 1 (%)")
    panels[-1].legend(fontsize=7)
    figure.suptitle("Output current against Vout, every level, at the compliance corners")
    finish(figure, run, png)


def settling(folder, run, png):
    path = folder / "settling.txt"
    if not path.is_file():
        sys.exit(f"plots: no file {path}")
    fields = path.read_text().splitlines()[0].lstrip("#").split()
    corner, step, settle, final = fields[0], fields[1], float(fields[2]), float(fields[3])
    data = np.loadtxt(path, comments="#", ndmin=2)
    figure, panels = plt.subplots(2, 1, figsize=(6.5, 6), sharex=True)
    panels[0].plot(data[:, 0], data[:, 1], color="0.1")
    panels[0].set_ylabel("V(OUT) (V)")
    panels[0].set_title(f"Slowest of the bench's code steps, {step.replace('to', ' to ')} at {corner}, into 1 MOhm and 2 pF")
    error = (data[:, 1] / final - 1) * 100
    panels[1].plot(data[:, 0], error, color="0.1")
    for edge in (-0.1, 0.1):
        panels[1].axhline(edge, color="tab:red", linestyle="--")
    panels[1].axvline(settle, color="tab:blue", linestyle=":")
    panels[1].text(settle, 0.3, f" {settle:.1f} us", color="tab:blue", fontsize=8)
    panels[1].set_ylim(-0.5, 0.5)
    panels[1].set_ylabel("error against final value (%)")
    panels[1].set_xlabel("time from the code step (us)")
    for axes in panels:
        axes.grid(True, color="0.85")
    finish(figure, run, png)


def montecarlo(folder, run, png):
    path = folder / "montecarlo.txt"
    if not path.is_file():
        sys.exit(f"plots: no file {path}")
    level = path.read_text().splitlines()[0].lstrip("#").strip()
    errors = np.loadtxt(path, comments="#", ndmin=1)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        sys.exit(f"plots: {path} holds {errors.size} values, or one that is not finite")
    mean, sigma = errors.mean(), errors.std(ddof=1)
    figure, axes = plt.subplots(figsize=(6.5, 4))
    axes.hist(errors, bins=max(10, errors.size // 10), color="0.6", edgecolor="0.2")
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(edge, color="0.1", linestyle="--")
    for edge in (-3, 3):
        axes.axvline(edge, color="tab:red")
    axes.set_xlabel(f"ratio error of level {level} (%)")
    axes.set_ylabel("seeds")
    axes.set_title(f"Level {level}: mean {mean:.3f} %, sigma {sigma:.3f} %, {errors.size} seeds")
    finish(figure, run, png)


def drift(folder, run, png):
    header, data = load(folder, "drift.txt", LEVELS)
    figure, axes = plt.subplots(figsize=(6.5, 4))
    for column in range(1, LEVELS):
        level = int(header[column])
        axes.plot(data[:, 0], data[:, column], marker="o", color=level_colour(level), label=f"level {level}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("I(k) / I(0) against 27 C (%)")
    axes.set_title("Ratio of each level against temperature, tt, ideal 1 uA sink")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, run, png)


def overhead(folder, run, png):
    _, data = load(folder, "overhead.txt", 5)
    figure, axes = plt.subplots(figsize=(6.5, 4))
    for index in range(4):
        axes.plot(data[:, 0], data[:, index + 1], CORNER_STYLES[index], marker="o", label=CORNERS[index])
    axes.set_xticks(data[:, 0], [str(int(case)) for case in data[:-1, 0]] + ["EN low"])
    axes.set_xlabel("level k")
    axes.set_ylabel("I(VDD) - I(OUT) (uA)")
    axes.set_title("Supply overhead at Vout 0.9 V, with the 1 uA of the reference")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8)
    finish(figure, run, png)


def sensor(folder, run, png):
    _, data = load(folder, "sensor.txt", 7)
    figure, panels = plt.subplots(2, 1, figsize=(8, 7), sharex=True)
    for column, axes, label in ((4, panels[0], "against 100 nA x 2^k (%)"), (5, panels[1], "after calibration at 0.5 V (%)")):
        for index in range(3):
            for level in range(LEVELS):
                rows = data[(data[:, 0] == index) & (data[:, 1] == level)]
                inside = rows[rows[:, 6] == 1]
                style = CORNER_STYLES[index]
                axes.plot(inside[:, 2], inside[:, column], style, color=level_colour(level),
                          label=f"level {level}" if index == 0 else None)
                if level == LEVELS - 1:
                    below = rows[(rows[:, 6] == 0) & (rows[:, 3] < WINDOW[0])]
                    axes.plot(below[:, 2], below[:, column], style, color="tab:red", linewidth=0.8,
                              label="level 8 under 0.4 V" if index == 0 else None)
        axes.set_xscale("log")
        axes.set_ylabel(f"resistance error {label}")
        axes.grid(True, which="both", color="0.88")
    handles = [plt.Line2D([], [], color="0.2", linestyle=style) for style in CORNER_STYLES[:3]]
    panels[1].legend(handles, CORNERS[:3], fontsize=7, loc="lower right")
    panels[0].legend(fontsize=6, ncol=5, loc="upper left")
    panels[1].set_xlabel("sensor resistance (Ohm)")
    panels[0].set_title("Sensor resistance error at the level that keeps Vout in 0.4 V to 0.9 V")
    finish(figure, run, png)


def layout(picture, run, png):
    if not picture.is_file():
        sys.exit(f"plots: no layout picture {picture}")
    image = plt.imread(picture)
    figure, axes = plt.subplots(figsize=(4.6, 9.6))
    axes.imshow(image, interpolation="nearest")
    axes.axis("off")
    axes.set_title("tiars_idac, 102.85 um x 242.66 um (Magic outline)", fontsize=9)
    finish(figure, run, png, dpi=80)


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: plots.py PLOTDATA FIGURES [LAYOUT_PICTURE]")
    folder, out = Path(argv[1]), Path(argv[2])
    names = runs(folder)
    out.mkdir(parents=True, exist_ok=True)
    block("none, a diagram drawn by datasheet/plots.py", out / "block.png")
    levels(folder, names["signoff"], out / "levels.png")
    compliance(folder, names["signoff"], out / "compliance.png")
    settling(folder, names["signoff"], out / "settling.png")
    montecarlo(folder, names["mc"], out / "montecarlo.png")
    drift(folder, names["signoff"], out / "drift.png")
    overhead(folder, names["signoff"], out / "overhead.png")
    sensor(folder, names["signoff"], out / "sensor.png")
    if len(argv) == 4:
        layout(Path(argv[3]), names["signoff"], out / "layout.png")


if __name__ == "__main__":
    main(sys.argv)
