# Band tuning curves

import argparse
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CODES = list(range(16))
FRACTIONS = [0.0, 0.25, 0.5, 0.75, 1.0]
EXTREMES = [(corner, code, fraction) for corner in ("ss_cold", "ff_cold") for code, fraction in ((0, 0.0), (15, 1.0))]
FIGURE = "band.f_mhz"
ROWS = ("f_top", "f_bottom")


def load(folder):
    """Band frequencies of one run folder by (corner, code, vctrl_frac)."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"plot_bands: no {path}")
    points = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] not in ROWS:
                continue
            corner, *pairs = row["where"].split()
            values = dict(pair.split("=") for pair in pairs)
            key = (corner, int(float(values["code"])), float(values["vctrl_frac"]))
            points[key] = float(row["value"])
    return points


def main():
    parser = argparse.ArgumentParser(
        description="Frequency against vctrl for every code at tt, with the corner extremes marked",
        usage="plot_bands.py [-o PNG] RUN [RUN ...]   (band runs of signoff sim, e.g. build/bands/tt "
              "build/bands/low build/bands/high)")
    parser.add_argument("runs", nargs="+", help="signoff sim run folders of the band bench")
    parser.add_argument("-o", "--output", default="doc/band_tuning.png")
    arguments = parser.parse_args()

    points = {}
    for folder in arguments.runs:
        print(f"plot_bands: reading {folder}")
        points.update(load(folder))

    # Check that every point is there
    wanted = [("tt", code, fraction) for code in CODES for fraction in FRACTIONS] + EXTREMES
    missing = [key for key in wanted if key not in points]
    if missing:
        listed = ", ".join(f"{corner} code {code} vctrl_frac {fraction}" for corner, code, fraction in missing)
        raise SystemExit(f"plot_bands: {len(missing)} points missing: {listed}")

    # Draw the curves at tt
    figure, axes = plt.subplots(figsize=(8.0, 5.0), dpi=100)
    colours = plt.get_cmap("viridis")
    for code in CODES:
        frequencies = [points[("tt", code, fraction)] for fraction in FRACTIONS]
        axes.plot(FRACTIONS, frequencies, "o-", markersize=3, linewidth=1.2,
                  color=colours(code / (len(CODES) - 1)))
        axes.annotate(str(code), (FRACTIONS[-1], frequencies[-1]), xytext=(4, 0),
                      textcoords="offset points", fontsize=7, va="center")

    # Mark the corner extremes
    markers = {"ss_cold": ("v", "tab:blue"), "ff_cold": ("^", "tab:red")}
    for corner, code, fraction in EXTREMES:
        marker, colour = markers[corner]
        value = points[(corner, code, fraction)]
        axes.plot(fraction, value, marker, color=colour, markersize=9,
                  label=f"{corner}, code {code}: {value:.0f} MHz")
        print(f"plot_bands: {corner} code {code} vctrl_frac {fraction:g}: {value:.1f} MHz")

    axes.axhline(600, color="grey", linestyle=":", linewidth=1)
    axes.axhline(1200, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(-0.05, 1.1)
    axes.set_xlabel("vctrl / vdd")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Band tuning, codes 0 to 15 at tt (extracted core)")
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_bands: wrote {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
