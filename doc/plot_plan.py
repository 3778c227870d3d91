# Band edges plot for the datasheet

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plan_table import CODES, CORNERS, load


def main(source, target):
    table = load(source)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
    for corner in CORNERS:
        low = [table[corner][(code, 0.0)] for code in CODES]
        high = [table[corner][(code, 1.0)] for code in CODES]
        mid = [table[corner][(code, 0.5)] for code in CODES]
        axes.fill_between(CODES, low, high, color=colours[corner], alpha=0.15)
        axes.plot(CODES, mid, "o-", color=colours[corner], label=f"{corner}, vctrl = vdd/2")
    axes.axhline(600, color="grey", linestyle=":")
    axes.axhline(1200, color="grey", linestyle=":")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Band edges, vctrl 0 to vdd (schematic, make plan)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/plan/spec/values.csv",
         sys.argv[2] if len(sys.argv) > 2 else "doc/band_edges.png")
