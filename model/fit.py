# Plavix model fit and comparison

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

X = 0.6
VDD_NOMINAL = 1.8
# The specification's supply range and its middle
SUPPLIES = (1.62, 1.8, 1.98)
FIT_CODES = (0, 5, 10, 15)
EDGE_CODES = (1, 7, 8, 14)
SUPPLY_CODES = (3, 11)
SEARCH_MHZ = 900.0
REACH_MHZ = tuple(range(600, 1201, 25))
EDGE_MARGIN = 0.05
RUN_NS = 40
# 20 ps steps halve the run time and read 0.17% low at 1.44 GHz against the band bench's 10 ps
STEP_PS = 20
VS_RANGE = (0.1, 1.0)
# ngspice processes a corner, one thread each. Sign-off counts the bench as one core and runs its
# four corners side by side, so four a corner (16 in all) leave the one-thread runs beside them a
# share of the machine, which eight a corner (32) did not
PROCESSES = 4
NAMES = ("f0_mhz", "a1", "a2", "kv", "m0", "m1", "v0", "vs", "km", "kd", "m2")


class FitError(Exception):
    pass


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def log(text):
    print(f"model: {text}", flush=True)


# Transistor points

def other_supplies(vdd):
    """The two supplies of the specification's range that differ from the corner's own."""
    return [supply for supply in SUPPLIES if abs(supply - vdd) > 0.01][:2]


def points(vdd):
    """Fit and held-out points as (set, code, vctrl_frac, supply)."""
    fit = [("fit", code, frac, vdd) for code in FIT_CODES for frac in (0.0, 0.5, 1.0)]

    # Quarter points fix the width of the varactor's transition, which the ends and middle leave free
    fit += [("fit", code, frac, vdd) for code in (0, 15) for frac in (0.25, 0.75)]

    # Band edges of codes 0, 5 and 15 and the middle of code 7 at the other supplies set the supply terms
    for supply in other_supplies(vdd):
        fit += [("fit", code, frac, supply) for code in (0, 5, 15) for frac in (0.0, 1.0)]
        fit += [("fit", 7, 0.5, supply)]

    mid = [("mid", code, 0.5, vdd) for code in range(16) if code not in FIT_CODES]
    edge = [("edge", code, frac, vdd) for code in EDGE_CODES for frac in (0.0, 1.0)]
    quarter = [("quarter", 7, frac, vdd) for frac in (0.25, 0.75)]
    supply_set = [("supply", code, frac, supply) for supply in other_supplies(vdd)
                  for code in SUPPLY_CODES for frac in (0.0, 0.5, 1.0)]
    return fit + mid + edge + quarter + supply_set


def deck(header, netlist, runs, indices):
    """One ngspice deck that runs its share of the points in turn through alterparam."""
    lines = [
        "Plavix model fit points",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'plavix.spice')}",
        ".param code=0 vctrl_frac=0.5 hold=0",
        ".param en_start=1 en_ns=0 en_off_ns=1e9",
        f".include {os.path.join(ROOT, 'benches', 'drive.inc')}",
        "",
        "* Kick the tank from a large differential step",
        ".ic v(xdut.tp)={vdd-0.25}",
        ".ic v(xdut.tn)={vdd-0.55}",
        "",
        ".save v(outp) v(outn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index in indices:
        _, code, frac, supply = runs[index]
        lines += [
            f"echo \"model: point {index}, code {code}, vctrl {frac:g} vdd, vdd {supply:.3f} V\"",
            f"alterparam code={code}",
            f"alterparam vctrl_frac={frac:g}",
            f"alterparam vdd={supply:.4f}",
            "reset",
            f"tran {STEP_PS}p {RUN_NS}n",
            f"wrdata point_{index}.txt v(outp) v(outn)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, runs):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for index in range(len(runs)):
        stale = os.path.join(folder, f"point_{index}.txt")
        if os.path.exists(stale):
            os.remove(stale)

    # Deal the points out to the processes in turn, so each gets codes across the range
    shares = [list(range(start, len(runs), PROCESSES)) for start in range(PROCESSES)]
    log(f"running {len(runs)} transistor points in {PROCESSES} ngspice processes")
    running = []
    for number, indices in enumerate(shares):
        path = os.path.join(folder, f"points_{number}.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, runs, indices))
        output = open(os.path.join(folder, f"points_{number}.log"), "w")
        running.append((number, output, subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=output,
                                                         stderr=subprocess.STDOUT)))

    # Wait for every process before judging any
    failures = []
    for number, output, process in running:
        code = process.wait()
        output.close()
        if code != 0:
            failures.append(f"ngspice exited with {code} (points_{number}.log)")
    for number, _, _ in running:
        with open(os.path.join(folder, f"points_{number}.log")) as handle:
            for line in handle:
                if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
                    failures.append(f"ngspice error in points_{number}.log: {line.strip()}")
                    break
    if failures:
        raise FitError("; ".join(failures))


def frequencies(folder, runs):
    values = []
    for index, (kind, code, frac, supply) in enumerate(runs):
        waves = measure.read_waves(os.path.join(folder, f"point_{index}.txt"))
        time = measure.column(waves, "time")
        out = measure.column(waves, "v(outp)") - measure.column(waves, "v(outn)")
        f, now, before = measure.oscillation_frequency(time, out)
        if f is None:
            raise FitError(f"point {index} (code {code}, vctrl {frac:g} vdd, {supply:.3f} V) does not "
                           f"hold its oscillation: {now * 1e3:.1f} mV against {before * 1e3:.1f} mV")
        values.append(f / 1e6)
    return np.array(values)


# Model equations, as in model/plavix_vco_model.sv

def current(code):
    return 1.0 + X * np.asarray(code, dtype=float)


def depth(params, code, supply):
    log_current = np.log(current(code))
    share = params[4] + params[5] * log_current + params[10] * log_current ** 2
    return share * (1.0 + params[9] * (np.asarray(supply) - VDD_NOMINAL))


def midpoint(params, supply):
    return params[6] + params[8] * (np.asarray(supply) - VDD_NOMINAL)


def capacitance(params, code, v, supply):
    return 1.0 + depth(params, code, supply) * np.tanh((midpoint(params, supply) - v) / params[7])


def centre_mhz(params, code, supply):
    log_current = np.log(current(code))
    return (params[0] * np.exp(params[1] * log_current + params[2] * log_current ** 2)
            * (1.0 + params[3] * (np.asarray(supply) - VDD_NOMINAL)))


def frequency_mhz(params, code, frac, supply):
    supply = np.asarray(supply, dtype=float)
    vctrl = np.asarray(frac) * supply
    ratio = capacitance(params, code, supply / 2.0, supply) / capacitance(params, code, vctrl, supply)
    return centre_mhz(params, code, supply) * np.sqrt(ratio)


def valid(params, vdd):
    """Keep the tuning curve physical.

    Three vctrl points a code leave the tanh's midpoint and width free to run off into its
    linear part, so the midpoint is held within the middle half of each supply and the width
    below the tank's single-ended swing of about 1 V.
    """
    for supply in SUPPLIES:
        shares = depth(params, np.arange(16), supply)
        centre = midpoint(params, supply)
        if not (0.25 * supply <= centre <= 0.75 * supply and np.all(shares > 0) and np.all(shares < 0.95)):
            return False
    return params[0] > 0 and VS_RANGE[0] <= params[7] <= VS_RANGE[1]


# Least squares on ln f

def residuals(params, codes, fracs, supplies, measured):
    return np.log(frequency_mhz(params, codes, fracs, supplies)) - np.log(measured)


def least_squares(codes, fracs, supplies, measured, start, vdd, iterations=200):
    """Levenberg-Marquardt with a forward-difference Jacobian."""
    params = np.array(start, dtype=float)
    error = residuals(params, codes, fracs, supplies, measured)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(params)))
        for column in range(len(params)):
            step = 1e-6 * max(abs(params[column]), 1e-3)
            shifted = params.copy()
            shifted[column] += step
            jacobian[:, column] = (residuals(shifted, codes, fracs, supplies, measured) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e10:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = params + delta
            if valid(trial, vdd):
                trial_error = residuals(trial, codes, fracs, supplies, measured)
                trial_cost = float(trial_error @ trial_error)
                if trial_cost < cost:
                    params, error, cost = trial, trial_error, trial_cost
                    damping = max(damping / 3.0, 1e-9)
                    improved = True
                    break
            damping *= 4.0
        if not improved or np.max(np.abs(delta)) < 1e-10:
            break
    return params, cost


def fit(runs, measured, vdd):
    """Fit from several starting points and keep the lowest cost."""
    chosen = [index for index, run in enumerate(runs) if run[0] == "fit"]
    codes = np.array([runs[index][1] for index in chosen])
    fracs = np.array([runs[index][2] for index in chosen])
    supplies = np.array([runs[index][3] for index in chosen])
    values = measured[chosen]
    best = None
    for v0 in (0.4 * vdd, 0.5 * vdd, 0.6 * vdd):
        for vs in (0.2, 0.5, 0.9):
            start = [values[codes == 0].mean(), 0.5, 0.0, 0.1, 0.2, 0.02, v0, vs, 0.5, 0.0, 0.0]
            params, cost = least_squares(codes, fracs, supplies, values, start, vdd)
            if best is None or cost < best[1]:
                best = (params, cost)
    params, cost = best
    if not np.isfinite(cost):
        raise FitError("the fit did not converge")
    return params, math.sqrt(cost / len(chosen)) * 100.0


# Figures of the fitted model

def band_edges(params, vdd):
    codes = np.arange(16)
    low = frequency_mhz(params, codes, 0.0, vdd)
    high = frequency_mhz(params, codes, 1.0, vdd)
    return low, high


def span_overlap(params, vdd):
    low, high = band_edges(params, vdd)
    spans = (high - low) / ((high + low) / 2.0) * 100.0
    overlaps = (high[:-1] - low[1:]) / (high[:-1] - low[:-1]) * 100.0
    return spans, overlaps


def margin_pct(params, vdd, code, target_mhz):
    """Distance of the target from the nearer band edge, over the band's width; negative outside."""
    low, high = band_edges(params, vdd)
    width = high[code] - low[code]
    return min(target_mhz - low[code], high[code] - target_mhz) / width * 100.0


def position_pct(params, vdd, code):
    low, high = band_edges(params, vdd)
    middle = frequency_mhz(params, code, 0.5, vdd)
    return (middle - low[code]) / (high[code] - low[code]) * 100.0


# Search on the fitted model in Icarus

def search(folder, params, vdd, targets):
    sources = [os.path.join(ROOT, "model", "plavix_vco_model.sv"),
               os.path.join(ROOT, "rtl", "plavix_search.sv"),
               os.path.join(ROOT, "tb", "search_sweep.sv")]
    overrides = [f"-Psearch_sweep.{name.upper()}={value:.9g}" for name, value in zip(NAMES, params)]
    overrides.append(f"-Psearch_sweep.VDD={vdd:.6g}")
    binary = os.path.join(folder, "search_sweep.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, *overrides, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FitError(f"iverilog failed: {compiled.stderr.strip()}")
    target_file = os.path.join(folder, "targets.txt")
    with open(target_file, "w") as handle:
        handle.writelines(f"{target:g}\n" for target in targets)
    ran = subprocess.run(["vvp", "-n", binary, f"+targets={target_file}"], capture_output=True, text=True)
    with open(os.path.join(folder, "search.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise FitError(f"vvp exited with {ran.returncode} (search.log)")
    return parse_search(ran.stdout, targets)


def parse_search(text, targets):
    """Chosen code and range_error for each target, in the order searched."""
    results = []
    pattern = re.compile(r"^search target_mhz=([\d.]+) count=(\d+) code=(\d+) range_error=([01]) cycles=(\d+)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            results.append((float(match[1]), int(match[3]), int(match[4])))
        elif line.startswith("search "):
            raise FitError(f"unparsed search line: {line}")
    if [round(result[0], 3) for result in results] != [round(float(t), 3) for t in targets]:
        raise FitError(f"{len(results)} search results for {len(targets)} targets (search.log)")
    return results


def report(folder, vdd):
    runs = points(vdd)
    simulate(folder, runs)
    measured = frequencies(folder, runs)

    # Fit
    params, fit_rms = fit(runs, measured, vdd)
    log("fit " + ", ".join(f"{name} {value:.5g}" for name, value in zip(NAMES, params))
        + f", rms {fit_rms:.3f}%")
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        handle.writelines(f"{name} {value:.9g}\n" for name, value in zip(NAMES, params))

    # Held-out comparison
    errors = {"mid": [], "edge": [], "quarter": [], "supply": []}
    for (kind, code, frac, supply), value in zip(runs, measured):
        model = float(frequency_mhz(params, code, frac, supply))
        error = (model / value - 1.0) * 100.0
        if kind in errors:
            errors[kind].append(abs(error))
        if kind == "mid" and code in (2, 3, 4):
            say(f"residual_code{code}_pct", error)
        log(f"{kind} code {code:2d} vctrl {frac:g} vdd, {supply:.2f} V: transistors {value:8.2f} MHz, "
            f"model {model:8.2f} MHz, {error:+.2f}%")
    say("fit_rms_pct", fit_rms)
    say("agree_mid_error_pct", max(errors["mid"]))
    say("agree_edge_error_pct", max(errors["edge"]))
    say("agree_quarter_error_pct", max(errors["quarter"]))
    say("agree_supply_error_pct", max(errors["supply"]))
    say("agree_error_pct", max(errors["mid"] + errors["edge"] + errors["quarter"] + errors["supply"]))

    # All bands
    spans, overlaps = span_overlap(params, vdd)
    say("span_min_pct", spans.min())
    say("overlap_min_pct", overlaps.min())
    log(f"narrowest span at code {int(spans.argmin())}, smallest overlap at pair "
        f"{int(overlaps.argmin())}-{int(overlaps.argmin()) + 1}")

    # Search for 900 MHz, then the reach over the range
    results = search(folder, params, vdd, (SEARCH_MHZ,) + REACH_MHZ)
    target, code, range_error = results[0]
    log(f"search for {target:g} MHz chose code {code}, range_error {range_error}")
    say("search_code", code)
    say("search_margin_pct", margin_pct(params, vdd, code, target))
    say("search_position_pct", position_pct(params, vdd, code))
    outside = near = 0
    for target, code, range_error in results[1:]:
        margin = margin_pct(params, vdd, code, target)
        verdict = "outside" if margin < 0 else "near edge" if margin < EDGE_MARGIN * 100 else "inside"
        outside += margin < 0
        near += 0 <= margin < EDGE_MARGIN * 100
        log(f"reach {target:6.1f} MHz: code {code:2d}, {margin:6.1f}% from the nearer edge, "
            f"range_error {range_error}, {verdict}")
    say("reach_outside", outside)
    say("reach_near_edge", near)
    say("reach_misses", outside + near)


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("model: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        report(folder, float(vdd))
    except (FitError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
