#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mc_plot.py    histogram of one level's Monte Carlo ratio errors
# ------------------------------------------------------------------------------

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: mc_plot.py ERRORS_FILE LEVEL PNG")
    path, level, png = argv[1:]
    errors = np.loadtxt(path, ndmin=1)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        sys.exit(f"mc_plot: {path} holds {errors.size} values, or one that is not finite")

    mean, sigma = errors.mean(), errors.std(ddof=1)
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.hist(errors, bins=max(10, errors.size // 10), color="0.6", edgecolor="0.2")
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(edge, color="0.1", linestyle="--")
    axes.set_xlabel(f"ratio error of level {level} (%)")
    axes.set_ylabel("seeds")
    axes.set_title(f"level {level}: mean {mean:.3f} %, sigma {sigma:.3f} %, {errors.size} seeds")
    figure.tight_layout()
    figure.savefig(png, dpi=120)


if __name__ == "__main__":
    main(sys.argv)
