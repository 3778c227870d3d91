# Start-up waveform

import argparse
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

VIEW_NS = 100.0


def describe(case):
    """A case folder such as ss_cold_code_0.0_vctrl_frac_0.0 as 'code 0, vctrl = 0, ss_cold'."""
    found = re.match(r"^(\w+?)_code_(\d+)(?:\.0)?_vctrl_frac_([0-9.]+)$", case)
    if not found:
        return case
    fraction = float(found.group(3))
    vctrl = {0.0: "0", 1.0: "vdd"}.get(fraction, f"{fraction:g} vdd")
    return f"code {found.group(2)}, vctrl = {vctrl}, {found.group(1)}"


def main():
    parser = argparse.ArgumentParser(
        description="Differential output against time from enable, from one start-up run",
        usage="plot_startup.py [-o PNG] RUN   (signoff sim run folder of the startup bench holding "
              "one case, e.g. build/startup_code0)")
    parser.add_argument("run", help="signoff sim run folder of the startup bench")
    parser.add_argument("-o", "--output", default="doc/startup_code0.png")
    arguments = parser.parse_args()

    # Find the one start-up case of the run
    found = sorted(glob.glob(os.path.join(arguments.run, "spec", "startup", "*", "startup.txt")))
    if len(found) != 1:
        raise SystemExit(f"plot_startup: expected one startup.txt under {arguments.run}, found {len(found)}")
    path = found[0]
    case = os.path.basename(os.path.dirname(path))
    print(f"plot_startup: reading {path}")

    # Read the waveform and the measure's own settle point
    try:
        waves = measure.read_waves(path)
        time = measure.column(waves, "time")
        output = measure.column(waves, "v(outp)") - measure.column(waves, "v(outn)")
    except measure.MeasureError as error:
        raise SystemExit(f"plot_startup: {error}")
    enable = measure.ENABLE_NS * 1e-9
    settle, final = measure.settle_time(time, output, enable)
    if settle is None:
        raise SystemExit(f"plot_startup: the output of {case} is not settled, final swing {final * 1e3:.0f} mV")
    print(f"plot_startup: {case} settles in {settle * 1e9:.1f} ns to {final * 1e3:.0f} mV")

    # Plot from enable to well past the settle point
    stop = enable + max(VIEW_NS * 1e-9, 2 * settle)
    after = (time >= enable) & (time <= stop)
    figure, axes = plt.subplots(figsize=(8.0, 5.0), dpi=100)
    axes.plot((time[after] - enable) * 1e9, output[after] * 1e3, linewidth=0.6, color="tab:blue")
    level = measure.SETTLE_FRACTION * final * 1e3
    for sign in (1, -1):
        axes.axhline(sign * level, color="grey", linestyle=":", linewidth=1)
    axes.axvline(settle * 1e9, color="tab:red", linestyle="--", linewidth=1,
                 label=f"90% of final swing at {settle * 1e9:.1f} ns")
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Start-up from enable, {describe(case)} (extracted core)")
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output, pil_kwargs={"optimize": True})
    print(f"plot_startup: wrote {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
