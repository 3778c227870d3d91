# Phase-noise estimate against offset

import argparse
import glob
import math
import os
import re
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

FIGURES = ("carrier_mhz", "pn_tank_dbc", "pn_upstream_dbc", "pn_vctrl_dbc", "pn_1mhz_dbc",
           "df_dvq_mhz_per_v", "kvco_mhz_per_v")
# Core bias groups and varactor gate networks, each with its own spectrum file
GROUPS = {"core bias devices": ("mx_p", "mx_n", "mt", "mb_p", "mb_n"), "varactor gate bias": ("gate_p", "gate_n")}
# The bench prints its figures to 6 digits, so a recomputed part must agree to within this
MATCH_DB = 0.01


def printed(path):
    """The figures that the noise measure printed into post.log."""
    if not os.path.isfile(path):
        raise SystemExit(f"plot_noise: no {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"^(\w+) = (\S+)$", line.strip())
            if found:
                values[found.group(1)] = float(found.group(2))
    needed = list(FIGURES) + [f"pn_{name}_dbc" for names in GROUPS.values() for name in names]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SystemExit(f"plot_noise: {path} lacks {', '.join(missing)}")
    return values


def describe(case):
    """A case folder such as tt_code_7.0 as 'code 7, tt'."""
    found = re.match(r"^(\w+?)_code_(\d+)(\.0)?$", case)
    return f"code {found.group(2)}, {found.group(1)}" if found else case


def scaled(case, name, level, offsets):
    """A part against offset from its 1 MHz level and the shape of its own noise spectrum."""
    spectrum = measure.read_waves(os.path.join(case, f"noise_{name}.txt"))
    frequency = measure.column(spectrum, "frequency")
    density = measure.column(spectrum, "onoise_spectrum")
    if not np.allclose(frequency, offsets):
        raise SystemExit(f"plot_noise: {case}: the {name} sweep differs in frequency")
    at = measure.density_at(frequency, density, measure.OFFSET_HZ)
    return [level + 20 * math.log10(value / at) - 20 * math.log10(offset / measure.OFFSET_HZ)
            for value, offset in zip(density, offsets)]


def curves(case):
    """Every part and the total in dBc/Hz over the offsets of the .noise sweeps."""
    values = printed(os.path.join(case, "post.log"))
    try:
        bias = measure.read_waves(os.path.join(case, "noise_vq.txt"))
        tune = measure.read_waves(os.path.join(case, "noise_vctrl.txt"))
        offsets = measure.column(bias, "frequency")
        if not np.allclose(offsets, measure.column(tune, "frequency")):
            raise SystemExit(f"plot_noise: {case}: the vq and vctrl sweeps differ in frequency")
        parts = {
            "upstream bias (vq)": [measure.modulation_term(float(density), values["df_dvq_mhz_per_v"] * 1e6,
                                                           float(offset))
                                   for density, offset in zip(measure.column(bias, "onoise_spectrum"), offsets)],
            "vctrl": [measure.modulation_term(float(density), values["kvco_mhz_per_v"] * 1e6, float(offset))
                      for density, offset in zip(measure.column(tune, "onoise_spectrum"), offsets)],
        }
        for label, names in GROUPS.items():
            members = [scaled(case, name, values[f"pn_{name}_dbc"], offsets) for name in names]
            parts[label] = [measure.power_sum(group) for group in zip(*members)]
    except measure.MeasureError as error:
        raise SystemExit(f"plot_noise: {case}: {error}")

    # Scale the tank term by 20 dB a decade, the form of the estimate
    parts["tank and pair"] = [values["pn_tank_dbc"] - 20 * math.log10(offset / measure.OFFSET_HZ)
                              for offset in offsets]
    total = [measure.power_sum(group) for group in zip(*parts.values())]

    # Check the recomputed parts against the bench at 1 MHz
    checks = {"upstream bias (vq)": "pn_upstream_dbc", "vctrl": "pn_vctrl_dbc", "core bias devices": "pn_core_bias_dbc"}
    for label, name in checks.items():
        at = float(np.interp(math.log(measure.OFFSET_HZ), np.log(offsets), parts[label]))
        if abs(at - values[name]) > MATCH_DB:
            raise SystemExit(f"plot_noise: {case}: {label} gives {at:.2f} dBc/Hz at 1 MHz, the bench {values[name]:.2f}")
    at = float(np.interp(math.log(measure.OFFSET_HZ), np.log(offsets), total))
    if abs(at - values["pn_1mhz_dbc"]) > MATCH_DB:
        raise SystemExit(f"plot_noise: {case}: total {at:.2f} dBc/Hz at 1 MHz, the bench {values['pn_1mhz_dbc']:.2f}")
    return values, offsets, parts, total


def main():
    parser = argparse.ArgumentParser(
        description="Leeson estimate from .noise: parts and total against offset, one panel a noise run",
        usage="plot_noise.py [-o PNG] RUN [RUN ...]   (signoff sim run folders of the noise bench, one code "
              "each, e.g. build/noise/code_0 build/noise/code_7 build/noise/code_15)")
    parser.add_argument("runs", nargs="+", help="signoff sim run folders of the noise bench")
    parser.add_argument("-o", "--output", default="doc/phase_noise.png")
    arguments = parser.parse_args()

    # Take one case from each run folder
    cases = []
    for folder in arguments.runs:
        found = sorted(glob.glob(os.path.join(folder, "spec", "noise", "*", "post.log")))
        if len(found) != 1:
            raise SystemExit(f"plot_noise: expected one noise case under {folder}, found {len(found)}")
        cases.append(os.path.dirname(found[0]))

    figure, panels = plt.subplots(1, len(cases), figsize=(8.0, 5.0), dpi=100, sharey=True, squeeze=False)
    styles = {"tank and pair": "tab:green", "upstream bias (vq)": "tab:red", "core bias devices": "tab:orange",
              "varactor gate bias": "tab:blue", "vctrl": "tab:purple"}
    for axes, case in zip(panels[0], cases):
        print(f"plot_noise: reading {case}")
        values, offsets, parts, total = curves(case)
        for label, colour in styles.items():
            axes.semilogx(offsets, parts[label], color=colour, linewidth=2.5 if label == "upstream bias (vq)" else 1.2,
                          label=label)
        axes.semilogx(offsets, total, color="black", linewidth=1, linestyle="--", label="total")
        axes.plot(measure.OFFSET_HZ, values["pn_1mhz_dbc"], "ko", markersize=4)
        name = describe(os.path.basename(case))
        axes.set_title(f"{name}\n{values['carrier_mhz']:.0f} MHz, "
                       f"{values['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz", fontsize=9)
        axes.set_xlabel("offset (Hz)")
        axes.grid(alpha=0.3, which="both")
        print(f"plot_noise: {name}: {values['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz from {values['carrier_mhz']:.1f} MHz")
    panels[0][0].set_ylabel("L (dBc/Hz)")
    panels[0][0].legend(fontsize=8, loc="lower left")
    figure.suptitle("Phase noise, Leeson estimate from .noise (not a periodic noise analysis)", fontsize=11)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_noise: wrote {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
