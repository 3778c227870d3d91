# Plavix waveform measures

import math
import numbers
import os
import sys

import numpy as np

WINDOW_NS = 5.0
GAP_NS = 10.0
HOLD_RATIO = 0.98
MIN_ENVELOPE_V = 0.1
MIN_SETTLED_SWING_V = 0.3
SETTLE_FRACTION = 0.9
RATIO_SPAN_NS = 100.0
ENABLE_NS = 2.0
OFFSET_HZ = 1e6
FLICKER_HZ = 1e5
SLOPE_SPAN_NS = 20.0
OP_MATCH_V = 2e-3
IDLE_AFTER_NS = 2000.0
IDLE_WINDOW_NS = 500.0
BOLTZMANN = 1.380649e-23
TUNING_LOW_HZ = 600e6
TUNING_HIGH_HZ = 1200e6


class MeasureError(Exception):
    pass


def read_table(path, kind):
    """Read a wrdata file written with wr_vecnames into its header and rows of numbers."""
    if not os.path.isfile(path):
        raise MeasureError(f"no {kind} file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no column names")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if rows and not np.all(np.isfinite(np.array(rows))):
        raise MeasureError(f"{path}: a value is not finite")
    return [name.lower() for name in header], rows


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    names, rows = read_table(path, "waveform")
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no column {name} (have {', '.join(sorted(waves))})")
    return waves[key]


def envelope(time, signal, start, stop):
    """Half the peak-to-peak value between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than 4 samples between {start:.3e} and {stop:.3e} s")
    part = signal[inside]
    return (part.max() - part.min()) / 2.0


def crossings(time, signal, level, start=None, stop=None):
    """Interpolated times of rising crossings of level."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def frequency(times):
    if len(times) < 3:
        raise MeasureError(f"only {len(times)} rising edges")
    return (len(times) - 1) / (times[-1] - times[0])


def oscillation(time, signal, min_envelope=MIN_ENVELOPE_V):
    """Envelope now and 10 ns earlier; a value only when the oscillation holds (DR7)."""
    stop = time[-1]
    now = envelope(time, signal, stop - WINDOW_NS * 1e-9, stop)
    before = envelope(time, signal, stop - (WINDOW_NS + GAP_NS) * 1e-9, stop - GAP_NS * 1e-9)
    holds = now >= min_envelope and now >= HOLD_RATIO * before
    return holds, now, before


def oscillation_frequency(time, signal, span_ns=10.0):
    holds, now, before = oscillation(time, signal)
    if not holds:
        return None, now, before
    stop = time[-1]
    edges = crossings(time, signal, 0.0, start=stop - span_ns * 1e-9)
    return frequency(edges), now, before


def division_ratio(time, signal, divided, vdd, span_ns):
    """VCO frequency over divider frequency, both over the same closing span."""
    stop = time[-1]
    start = stop - span_ns * 1e-9
    slow = crossings(time, divided, vdd / 2.0, start=start)
    if len(slow) < 3:
        raise MeasureError(f"only {len(slow)} divider edges in the last {span_ns} ns")
    if divided[time >= start].min() > 0.2 * vdd or divided[time >= start].max() < 0.8 * vdd:
        raise MeasureError("divider output does not swing rail to rail")
    fast = crossings(time, signal, 0.0, start=slow[0], stop=slow[-1])
    return frequency(fast) / frequency(slow)


def settle_time(time, signal, enable_time):
    """Enable to 90% of the final envelope, which must be settled and at least 300 mV."""
    holds, final, before = oscillation(time, signal)
    if not holds or final < MIN_SETTLED_SWING_V or final > before / HOLD_RATIO:
        return None, final
    peaks = cycle_peaks(time, signal)
    below = peaks[1] < SETTLE_FRACTION * final
    later = peaks[0] > enable_time
    if not np.any(later):
        return None, final
    last_below = np.nonzero(below & later)[0]
    if len(last_below) == 0:
        settled = peaks[0][later][0]
    else:
        following = last_below[-1] + 1
        if following >= len(peaks[0]):
            return None, final
        settled = peaks[0][following]
    return settled - enable_time, final


def cycle_peaks(time, signal):
    """Time and magnitude of the largest |signal| between successive zero crossings."""
    sign = signal >= 0
    # Partial half cycles at either end of the run are left out
    bounds = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    peak_times, peak_values = [], []
    for left, right in zip(bounds[:-1], bounds[1:]):
        if right - left < 1:
            continue
        part = np.abs(signal[left:right])
        index = left + int(np.argmax(part))
        peak_times.append(time[index])
        peak_values.append(abs(signal[index]))
    return np.array(peak_times), np.array(peak_values)


def running_envelope(time, signal, period):
    """Largest |signal| over the trailing period at each sample."""
    magnitude = np.abs(signal)
    start = np.searchsorted(time, time - period)
    envelope_now = np.empty_like(magnitude)
    for index in range(len(time)):
        envelope_now[index] = magnitude[start[index]:index + 1].max()
    return envelope_now


def growth_rate(time, signal, low=0.03, high=0.3, start=0.0):
    """Envelope growth in 1/s from 3% (or twice the seed) to 30% of the final envelope.

    The running envelope over one final period also follows a seed that first grows as a DC
    difference before it swings, which the zero crossings of a fast start-up miss. The tank
    swing at code 0 can be under the 100 mV that an output must hold, so only a steady final
    envelope of 10 mV is asked for here.
    """
    holds, final, _ = oscillation(time, signal, min_envelope=0.01)
    if not holds:
        return None
    stop = time[-1]
    edges = crossings(time, signal, 0.0, start=stop - GAP_NS * 1e-9)
    if len(edges) < 3:
        return None
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    envelope_now = running_envelope(time, signal, period)
    after = time >= start
    seed = envelope_now[np.searchsorted(time, max(start, time[0] + period))]
    # A seed that mismatch has already grown starts the fit at twice its size
    low = max(low, 2.0 * seed / final)
    if low > high / 2.0:
        return None
    above_low = np.nonzero(after & (envelope_now >= low * final))[0]
    above_high = np.nonzero(after & (envelope_now >= high * final))[0]
    if len(above_low) == 0 or len(above_high) == 0:
        return None
    t_low = np.interp(low * final, envelope_now[above_low[0] - 1:above_low[0] + 1],
                      time[above_low[0] - 1:above_low[0] + 1])
    t_high = np.interp(high * final, envelope_now[above_high[0] - 1:above_high[0] + 1],
                       time[above_high[0] - 1:above_high[0] + 1])
    if t_high <= t_low:
        return None
    return math.log(high / low) / (t_high - t_low)


def first_reach(time, signal, fraction, start):
    """First time after start at which signal reaches fraction of its final value and stays."""
    final = signal[-1]
    if abs(final) < 1e-12:
        return None
    level = fraction * final
    after = time >= start
    short = after & ((signal < level) if final > 0 else (signal > level))
    if not np.any(after):
        return None
    index = np.nonzero(short)[0]
    if len(index) == 0:
        return time[after][0]
    if index[-1] + 1 >= len(time):
        return None
    return time[index[-1] + 1]


def band_pair(low_lo, low_hi, high_lo, high_hi):
    """Span of the narrower band over its centre, and overlap over the lower band's width, in %."""
    for name, value in (("band low end", low_lo), ("band high end", low_hi),
                        ("next band low end", high_lo), ("next band high end", high_hi)):
        if value is None or not value > 0:
            raise MeasureError(f"{name} has no frequency")
    if low_hi <= low_lo or high_hi <= high_lo:
        raise MeasureError("a band does not rise with vctrl")
    spans = [(hi - lo) / ((hi + lo) / 2.0) * 100.0 for lo, hi in ((low_lo, low_hi), (high_lo, high_hi))]
    overlap = (low_hi - high_lo) / (low_hi - low_lo) * 100.0
    return min(spans), overlap


def integrate(values, time):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2.0)


def supply_mean(time, supply, stop, span_ns):
    """Mean current drawn from the supply over the span that ends at stop, in A."""
    start = stop - span_ns * 1e-9
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples between {start:.3e} and {stop:.3e} s")
    return -integrate(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def run_dir():
    return os.environ.get("SIGNOFF_DIR", ".")


def vdd_value(waves):
    if "vdd" in waves:
        return float(np.median(waves["vdd"]))
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("no vdd column and no SIGNOFF_VDD")
    return float(value)


def measure_whole(folder):
    waves = read_waves(os.path.join(folder, "whole.txt"))
    time = column(waves, "time")
    out = column(waves, "v(outp)") - column(waves, "v(outn)")
    vdd = vdd_value(waves)
    f, now, before = oscillation_frequency(time, out)
    say("swing_last_mv", now * 1e3)
    say("swing_before_mv", before * 1e3)
    if f is None:
        print("whole: the output does not hold its oscillation; no frequency, ratio or power")
        return
    say("f_mhz", f / 1e6)
    span = RATIO_SPAN_NS
    say("div_ratio", division_ratio(time, out, column(waves, "v(div)"), vdd, span))
    inside = time >= time[-1] - span * 1e-9
    say("power_mw", supply_mean(time, column(waves, "i(vsupply)"), time[-1], span) * vdd * 1e3)
    common = (column(waves, "v(xdut.tp)") + column(waves, "v(xdut.tn)")) / 2.0
    say("cm_swing_mv", envelope(time, common, time[-1] - WINDOW_NS * 1e-9, time[-1]) * 1e3)

    # Lowest tank node over the closing span, the top of the pair's headroom
    say("tank_low_v", float(np.min(np.minimum(column(waves, "v(xdut.tp)"), column(waves, "v(xdut.tn)"))[inside])))


def measure_band(folder, name="band.txt"):
    waves = read_waves(os.path.join(folder, name))
    time = column(waves, "time")
    out = column(waves, "v(outp)") - column(waves, "v(outn)")
    f, now, before = oscillation_frequency(time, out)
    return f, now, before


def measure_pair(folder):
    ends = []
    for label in ("low_lo", "low_hi", "high_lo", "high_hi"):
        f, now, before = measure_band(folder, f"pair_{label}.txt")
        say(f"swing_{label}_mv", now * 1e3)
        if f is None:
            print(f"pair: run {label} does not hold its oscillation; no span or overlap")
            return
        say(f"f_{label}_mhz", f / 1e6)
        ends.append(f)
    span, overlap = band_pair(*ends)
    say("span_pct", span)
    say("overlap_pct", overlap)


def measure_startup(folder):
    waves = read_waves(os.path.join(folder, "startup.txt"))
    time = column(waves, "time")
    out = column(waves, "v(outp)") - column(waves, "v(outn)")
    enable = ENABLE_NS * 1e-9
    settle, final = settle_time(time, out, enable)
    say("final_swing_mv", final * 1e3)
    if settle is None:
        print("startup: the output is not settled at 300 mV or more; no settle_ns")
    else:
        say("settle_ns", settle * 1e9)
    # Reference by the drop of the DAC input from vdd, tail by its gate vq
    tank = column(waves, "v(xdut.tp)") - column(waves, "v(xdut.tn)")
    reference = vdd_value(waves) - column(waves, "v(xdut.iref)")
    settled = first_reach(time, reference, SETTLE_FRACTION, enable)
    if settled is None:
        print("startup: the reference does not settle; no ref_settle_ns")
    else:
        say("ref_settle_ns", (settled - enable) * 1e9)
    tail = column(waves, "v(xdut.vq)")
    reached = first_reach(time, tail, SETTLE_FRACTION, enable)
    if reached is None:
        print("startup: the tail bias does not settle; no bias_settle_ns or seed_left_mv")
    else:
        say("bias_settle_ns", (reached - enable) * 1e9)
        say("seed_left_mv", abs(np.interp(reached, time, tank)) * 1e3)
    # Take growth from vq at half its final value: before the tail conducts, leakage can move the seed
    arriving = first_reach(time, tail, 0.5, enable)
    rate = None if arriving is None else growth_rate(time, tank, start=arriving)
    if rate is None:
        print("startup: no stretch of exponential growth in the tank once vn is half up; no growth_per_s")
    else:
        say("growth_per_s", rate)


def falling_edges(time, signal, level):
    """Interpolated times of falling crossings of level."""
    return crossings(time, -signal, -level)




def measure_powerdown(folder):
    waves = read_waves(os.path.join(folder, "powerdown.txt"))
    time = column(waves, "time")
    vdd = vdd_value(waves)
    falls = falling_edges(time, column(waves, "v(en)"), vdd / 2.0)
    if len(falls) != 1:
        raise MeasureError(f"en falls {len(falls)} times, expected once")
    fall = falls[0]
    if time[-1] < fall + IDLE_AFTER_NS * 1e-9:
        raise MeasureError(f"the run ends {(time[-1] - fall) * 1e9:.4g} ns after en falls, "
                           f"short of {IDLE_AFTER_NS:.4g} ns")

    # Check that the macro ran and div toggled before en fell
    running = time <= fall
    out = column(waves, "v(outp)") - column(waves, "v(outn)")
    div = column(waves, "v(div)")
    holds, swing, _ = oscillation(time[running], out[running], min_envelope=MIN_SETTLED_SWING_V)
    say("swing_before_fall_mv", swing * 1e3)
    if not holds:
        print("powerdown: the output does not hold 300 mV before en falls; no idle_ua")
        return
    try:
        division_ratio(time[running], out[running], div[running], vdd, RATIO_SPAN_NS)
    except MeasureError as error:
        print(f"powerdown: div does not toggle before en falls ({error}); no idle_ua")
        return

    # Average the supply over the closing span, and the span before it for the drift
    stop = time[-1]
    supply = column(waves, "i(vsupply)")
    idle = supply_mean(time, supply, stop, IDLE_WINDOW_NS)
    earlier = supply_mean(time, supply, stop - IDLE_WINDOW_NS * 1e-9, IDLE_WINDOW_NS)
    closing = time >= stop - IDLE_WINDOW_NS * 1e-9
    say("idle_ua", idle * 1e6)
    say("idle_drift_na", (idle - earlier) * 1e9)
    say("div_max_mv", float(div[closing].max()) * 1e3)


def leeson(frequency_hz, amplitude, capacitance, noise_density, impedance, offset_hz=1e6):
    """Phase noise in dBc/Hz at offset_hz, beyond the tank bandwidth.

    The tank noise current is the output noise density over the tank impedance, and
    L = i_n^2 / (4 V0^2 C^2 (2 pi offset)^2) with V0 the differential peak and C the
    differential tank capacitance.
    """
    if not (frequency_hz > 0 and amplitude > 0 and capacitance > 0 and noise_density > 0 and abs(impedance) > 0):
        raise MeasureError("Leeson estimate needs a positive frequency, amplitude, capacitance and noise")
    current = (noise_density / abs(impedance)) ** 2
    return 10.0 * math.log10(current / (4.0 * amplitude ** 2 * capacitance ** 2 * (2 * math.pi * offset_hz) ** 2))


def tank_capacitance(frequency, impedance, at_hz):
    """Half the slope of Im(1/Z) against angular frequency, which is C for a parallel LC at resonance."""
    susceptance = np.imag(1.0 / impedance)
    slope = np.gradient(susceptance, 2 * math.pi * frequency)
    return float(np.interp(at_hz, frequency, slope)) / 2.0


def density_at(frequency, density, at_hz):
    """One-sided noise density at at_hz, interpolated on log scales."""
    if len(frequency) < 2 or not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"the noise spectrum does not reach {at_hz:.4g} Hz")
    if not np.all(density > 0):
        raise MeasureError("the noise spectrum holds a density that is not positive")
    return float(np.exp(np.interp(math.log(at_hz), np.log(frequency), np.log(density))))


def spectrum_at(path, at_hz):
    spectrum = read_waves(path)
    return density_at(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"), at_hz)


def cycle_mean(time, signal, edges):
    """Mean of signal from the first to the last edge, so that ripple at the carrier and its harmonics cancels."""
    if len(edges) < 2:
        raise MeasureError(f"only {len(edges)} carrier edges for a mean")
    inside = (time > edges[0]) & (time < edges[-1])
    points = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    return integrate(np.interp(points, time, signal), points) / (edges[-1] - edges[0])


def closing_edges(path):
    """Waves and the tank's rising edges over the closing span, or None if the tank dies."""
    waves = read_waves(path)
    time = column(waves, "time")
    tank = column(waves, "v(xdut.tp)") - column(waves, "v(xdut.tn)")
    holds, _, _ = oscillation(time, tank)
    if not holds:
        return None
    return waves, crossings(time, tank, 0.0, start=time[-1] - SLOPE_SPAN_NS * 1e-9)


def carrier_point(path, control):
    """Whole-cycle mean of a control node and the carrier frequency over the closing span, or None if the tank dies."""
    found = closing_edges(path)
    if found is None:
        return None
    waves, edges = found
    return cycle_mean(column(waves, "time"), column(waves, control), edges), frequency(edges)


def frequency_slope(base, stepped):
    """Frequency change over control change between two runs, each given as (control, frequency)."""
    try:
        (control_base, f_base), (control_stepped, f_stepped) = [(float(x), float(f)) for x, f in (base, stepped)]
    except (TypeError, ValueError):
        raise MeasureError(f"a run gives no control and frequency ({base}, {stepped})") from None
    if not all(math.isfinite(value) for value in (control_base, f_base, control_stepped, f_stepped)):
        raise MeasureError(f"a run gives a control or frequency that is not finite ({base}, {stepped})")
    if abs(control_stepped - control_base) <= 1e-6 * max(abs(control_base), abs(control_stepped)):
        raise MeasureError("the control did not move between the two runs")
    return (f_stepped - f_base) / (control_stepped - control_base)


def modulation_term(density, sensitivity, offset_hz=OFFSET_HZ):
    """Phase noise in dBc/Hz from the noise density on a control and the frequency slope on it.

    A one-sided density s at the offset fm moves f by s K in Hz/sqrt(Hz), which as narrowband FM
    gives L = (s K)^2 / (2 fm^2), so L = 20 log10(s K / (sqrt(2) fm)).
    """
    for name, value in (("noise density", density), ("offset", offset_hz)):
        if not isinstance(value, numbers.Real) or not value > 0:
            raise MeasureError(f"the {name} must be a positive number, not {value!r}")
    if not isinstance(sensitivity, numbers.Real) or not sensitivity > 0:
        raise MeasureError(f"the frequency must rise with its control, slope {sensitivity!r}")
    return 20.0 * math.log10(density * sensitivity / (math.sqrt(2.0) * offset_hz))


def power_sum(parts):
    """Phase-noise parts in dBc/Hz added as powers."""
    values = list(parts)
    if not values:
        raise MeasureError("no phase-noise parts to add")
    for value in values:
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"a phase-noise part is not a number ({value!r})")
    return 10.0 * math.log10(sum(10.0 ** (value / 10.0) for value in values))


def read_point(path):
    """Read a one-row wrdata file of an operating point, whatever its first column."""
    names, rows = read_table(path, "operating point")
    if len(rows) != 1:
        raise MeasureError(f"{path}: expected a header and one row")
    return dict(zip(names, rows[0]))


def check_operating_point(folder):
    """The noise runs' vq against its mean over the closing span of the carrier transient."""
    point = read_point(os.path.join(folder, "noise_op.txt"))
    waves = read_waves(os.path.join(folder, "noise_tran.txt"))
    time = column(waves, "time")
    inside = time >= time[-1] - SLOPE_SPAN_NS * 1e-9
    settled = integrate(column(waves, "v(xdut.vq)")[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    dc = column(point, "v(xdut.vq)")
    say("op_tank_v", (column(point, "v(xdut.tp)") + column(point, "v(xdut.tn)")) / 2)
    say("op_vq_v", dc)
    say("vq_settle_shift_mv", (settled - dc) * 1e3)
    if abs(settled - dc) > OP_MATCH_V:
        raise MeasureError(f"the noise runs have vq at {dc:.4f} V, but the carrier transient settles at "
                           f"{settled:.4f} V, so they are not at the macro's operating point")
    return point


def tank_part(folder, point, found):
    waves = read_waves(os.path.join(folder, "noise_tran.txt"))
    time = column(waves, "time")
    tank = column(waves, "v(xdut.tp)") - column(waves, "v(xdut.tn)")
    f0, amplitude, _ = oscillation_frequency(time, tank)
    if f0 is None:
        print("noise: the tank does not hold its oscillation; no tank part")
        return None
    ac = read_waves(os.path.join(folder, "noise_z.txt"))
    frequency = column(ac, "frequency")
    impedance = column(ac, "zreal") + 1j * column(ac, "zimag")
    spectrum = read_waves(os.path.join(folder, "noise_v.txt"))
    density = float(np.interp(f0, column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")))
    at_f0 = complex(np.interp(f0, frequency, impedance.real), np.interp(f0, frequency, impedance.imag))
    capacitance = tank_capacitance(frequency, impedance, f0)
    say("carrier_mhz", f0 / 1e6)
    say("carrier_peak_mv", amplitude * 1e3)
    say("tank_c_ff", capacitance * 1e15)
    found["carrier_hz"] = f0
    print("noise: Leeson estimate from .noise of the tank and pair, not a periodic noise analysis")
    return leeson(f0, amplitude, capacitance, density, at_f0)


def control_slope(folder, stepped_name, node):
    base = carrier_point(os.path.join(folder, "noise_tran.txt"), node)
    stepped = carrier_point(os.path.join(folder, stepped_name), node)
    if base is None or stepped is None:
        print(f"noise: {stepped_name} or noise_tran.txt does not hold its oscillation; no slope on {node}")
        return None
    shift = (stepped[0] - base[0]) * 1e3
    print(f"noise: the step moves {node} by {shift:.4g} mV and f by {(stepped[1] / base[1] - 1) * 100:.3g}%")
    return frequency_slope(base, stepped)


def modulation_part(folder, noise_file, tran_file, node, slope_name):
    """A control node's noise at the offset, times the slope of f against that node."""
    density = spectrum_at(os.path.join(folder, noise_file), OFFSET_HZ)
    sensitivity = control_slope(folder, tran_file, node)
    return density, sensitivity, slope_name


def report_part(density, sensitivity, slope_name, density_name):
    say(density_name, density * 1e9)
    if sensitivity is None:
        return None
    say(slope_name, sensitivity / 1e6)
    return modulation_term(density, sensitivity)


def upstream_part(folder, point, found):
    # Use the vq noise voltage times df/dvq. It equals i_n df/dI while the vq node is flat up to
    # the offset, and stays right when the bias filter makes the node impedance fall before it.
    say("vq_noise_100khz_nv", spectrum_at(os.path.join(folder, "noise_vq.txt"), FLICKER_HZ) * 1e9)
    density, sensitivity, slope_name = modulation_part(folder, "noise_vq.txt", "noise_tran_bias.txt",
                                                       "v(xdut.vq)", "df_dvq_mhz_per_v")
    found["vq_density"], found["df_dvq"] = density, sensitivity
    return report_part(density, sensitivity, slope_name, "vq_noise_1mhz_nv")


def vctrl_part(folder, point, found):
    return report_part(*modulation_part(folder, "noise_vctrl.txt", "noise_tran_vctrl.txt",
                                        "v(vctrl)", "kvco_mhz_per_v"), "vctrl_noise_1mhz_nv")


def filtered_density(density, resistance, capacitance, temperature_k, offset_hz=OFFSET_HZ):
    """Noise on vq at the offset behind an RC filter from vn, given the noise density on vn.

    The resistor's current noise sqrt(4kT/R) integrates on C, and the noise on vn falls as fc/fm
    above the corner fc = 1/(2 pi R C). Both terms are taken well above fc, as at 1 MHz.
    """
    for name, value in (("noise density", density), ("filter resistance", resistance),
                        ("filter capacitance", capacitance), ("temperature", temperature_k), ("offset", offset_hz)):
        if not isinstance(value, numbers.Real) or not value > 0 or not math.isfinite(value):
            raise MeasureError(f"the {name} must be a positive number, not {value!r}")
    corner = 1.0 / (2 * math.pi * resistance * capacitance)
    resistor = math.sqrt(4 * BOLTZMANN * temperature_k / resistance) / (2 * math.pi * capacitance * offset_hz)
    return math.sqrt(resistor ** 2 + (density * corner / offset_hz) ** 2)


def bench_temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise MeasureError("no SIGNOFF_TEMP for the filter resistor's noise")
    return float(value) + 273.15


def filtered_part(folder, point, found):
    """The upstream term behind the hold-mode filter, from the vq density and slope of this run."""
    if column(point, "filter_estimate") == 0:
        return None
    if found.get("vq_density") is None or found.get("df_dvq") is None:
        print("noise: no vq density and slope, so no filtered upstream term")
        return None
    resistance, capacitance = column(point, "filter_r"), column(point, "filter_c")
    density = filtered_density(found["vq_density"], resistance, capacitance, bench_temperature())
    print(f"noise: filtered upstream term estimated from the vq density through {resistance / 1e3:.4g} kohm and "
          f"{capacitance * 1e12:.4g} pF, because the bias filter is not in this netlist")
    say("vq_filtered_nv", density * 1e9)
    return modulation_term(density, found["df_dvq"])


def group_density(unit_density, units):
    """Drain-current noise of a group of alike, uncorrelated units from that of one unit."""
    if not isinstance(units, numbers.Real) or not units >= 1 or units != int(units):
        raise MeasureError(f"a group needs a whole number of units, not {units!r}")
    if not isinstance(unit_density, numbers.Real) or not unit_density > 0:
        raise MeasureError(f"a unit's noise must be a positive number, not {unit_density!r}")
    return math.sqrt(units) * unit_density


def gate_sensitivity(current_slope, gm):
    """Slope of f against the gate of a sink from df/dI of a current injected into its drain.

    A gate step dV adds gm dV to the sink's own drain current, which is the same as taking gm dV
    out of the drain node, so K = -gm df/dI_in.
    """
    for name, value in (("frequency slope", current_slope), ("gm", gm)):
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"the {name} is not a number ({value!r})")
    if not gm > 0:
        raise MeasureError(f"the gm must be positive, not {gm!r}")
    return -gm * current_slope


def device_term(current_density, current_slope, offset_hz=OFFSET_HZ):
    """Phase noise in dBc/Hz of a drain-current noise density through df/dI, either sign."""
    if not isinstance(current_slope, numbers.Real) or current_slope == 0 or not math.isfinite(current_slope):
        raise MeasureError(f"the frequency must move with the drain current, slope {current_slope!r}")
    return modulation_term(current_density, abs(current_slope), offset_hz)


def carrier_frequency(path):
    found = closing_edges(path)
    return None if found is None else frequency(found[1])


# Core bias groups: name, drain node, unit count and step in noise_op.txt
CORE_GROUPS = (
    ("mx_p", "v(xdut.xcore.xaip_x)", "mx_units", "mx_step"),
    ("mx_n", "v(xdut.xcore.xain_x)", "mx_units", "mx_step"),
    ("mt", "v(xdut.xcore.xcp_tail)", "mt_units", "mt_step"),
    ("mb_p", "v(xdut.xcore.xaip_vb)", "mb_units", "mb_step"),
    ("mb_n", "v(xdut.xcore.xain_vb)", "mb_units", "mb_step"),
)


def core_part(name, node, units_key, step_key):
    """One core bias group: its unit's drain-current noise, scaled to the group, through df/dI."""
    def part(folder, point, found):
        units = column(point, units_key)
        step = column(point, step_key)
        gm = units * column(point, f"gm_{name}")
        current = group_density(spectrum_at(os.path.join(folder, f"noise_{name}.txt"), OFFSET_HZ), units)
        say(f"{name}_current_ua", units * column(point, f"id_{name}") * 1e6)
        say(f"{name}_drain_v", column(point, node))
        if f"vdsat_{name}" in point:
            say(f"{name}_vdsat_v", column(point, f"vdsat_{name}"))
        swing = read_waves(os.path.join(folder, "noise_tran.txt"))
        if node in swing:
            # Lowest drain voltage over the closing span, the sink's headroom on the swing
            inside = swing["time"] >= swing["time"][-1] - SLOPE_SPAN_NS * 1e-9
            say(f"{name}_drain_low_v", float(np.min(swing[node][inside])))
        say(f"{name}_gm_ms", gm * 1e3)
        say(f"{name}_noise_1mhz_pa", current * 1e12)
        say(f"{name}_gate_noise_1mhz_nv", current / gm * 1e9)
        base = carrier_frequency(os.path.join(folder, "noise_tran.txt"))
        stepped = carrier_frequency(os.path.join(folder, f"noise_tran_{name}.txt"))
        if base is None or stepped is None:
            print(f"noise: noise_tran_{name}.txt or noise_tran.txt does not hold its oscillation; no slope for {name}")
            return None
        slope = frequency_slope((0.0, base), (step, stepped))
        print(f"noise: {step * 1e6:.4g} uA into the {name} drain node moves f by {(stepped / base - 1) * 100:.3g}%")
        say(f"{name}_k_mhz_per_v", gate_sensitivity(slope, gm) / 1e6)
        return device_term(current, slope)
    return part


def gate_part(side):
    """A varactor gate's noise from its bias network, through the slope of f against the gate."""
    def part(folder, point, found):
        node = f"v(xdut.xcore.xvar{side}_g)"
        density = spectrum_at(os.path.join(folder, f"noise_gate_{side}.txt"), OFFSET_HZ)
        say(f"gate_{side}_noise_1mhz_nv", density * 1e9)
        slope = control_slope(folder, f"noise_tran_gate_{side}.txt", node)
        if slope is None:
            return None
        say(f"gate_{side}_k_mhz_per_v", slope / 1e6)
        return device_term(density, slope)
    return part


def supply_power(folder, point):
    waves = read_waves(os.path.join(folder, "noise_tran.txt"))
    time = column(waves, "time")
    current = supply_mean(time, column(waves, "i(vsupply)"), time[-1], SLOPE_SPAN_NS)
    return current * column(point, "v(vdd)")


def figure_of_merit(phase_noise, carrier_hz, power_w, offset_hz=OFFSET_HZ):
    """FOM = -L(fm) + 20 log10(f0 / fm) - 10 log10(P / 1 mW)."""
    for name, value in (("phase noise", phase_noise), ("carrier", carrier_hz), ("power", power_w)):
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"the figure of merit needs the {name}, not {value!r}")
    if not carrier_hz > 0 or not power_w > 0:
        raise MeasureError("the figure of merit needs a positive carrier and power")
    return -phase_noise + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / 1e-3)


def tuning_figure_of_merit(fom, range_pct=None):
    """FOM_T = FOM + 20 log10(tuning range in % / 10)."""
    if range_pct is None:
        range_pct = tuning_range_pct()
    if not isinstance(fom, numbers.Real) or not math.isfinite(fom) or not range_pct > 0:
        raise MeasureError(f"the tuning figure of merit needs a figure of merit and a range ({fom!r}, {range_pct!r})")
    return fom + 20 * math.log10(range_pct / 10)


def tuning_range_pct(low_hz=TUNING_LOW_HZ, high_hz=TUNING_HIGH_HZ):
    """Range over its centre, in %: 66.7% for 600 MHz to 1.2 GHz."""
    return (high_hz - low_hz) / ((high_hz + low_hz) / 2) * 100


def measure_noise(folder):
    point = check_operating_point(folder)
    print("noise: bias parts from .noise at the DC operating point and slopes from kicked transients, "
          "not a periodic noise analysis")
    print("noise: each core bias group's slope comes from a DC current step into its drain node, "
          "converted to its gate with the group's gm")
    parts = [("tank", tank_part), ("upstream", upstream_part)]
    parts += [(name, core_part(name, node, units, step)) for name, node, units, step in CORE_GROUPS]
    parts += [("gate_p", gate_part("p")), ("gate_n", gate_part("n")), ("vctrl", vctrl_part),
              ("upstream_filtered", filtered_part)]
    values, missing, errors, found = {}, [], [], {}
    for name, part in parts:
        try:
            value = part(folder, point, found)
        except MeasureError as error:
            print(f"noise: no {name} part: {error}")
            errors.append(name)
            value = None
        if value is None:
            if name != "upstream_filtered" or point.get("filter_estimate") != 0:
                missing.append(name)
            continue
        say(f"pn_{name}_dbc", value)
        values[name] = value
    core = [name for name, _, _, _ in CORE_GROUPS]
    if all(name in values for name in core):
        say("pn_core_bias_dbc", power_sum(values[name] for name in core))
    if missing:
        print(f"noise: no pn_1mhz_dbc, because the {phrase(missing)} missing")
        if errors:
            raise MeasureError(f"the {phrase(errors)} not measurable")
        return
    built = [value for name, value in values.items() if name != "upstream_filtered"]
    total = power_sum(built)
    say("pn_1mhz_dbc", total)
    if "upstream_filtered" in values:
        held = [value for name, value in values.items() if name != "upstream"]
        say("pn_hold_1mhz_dbc", power_sum(held))

    # Figures of merit from the as-built total, the carrier and the macro's supply power
    power = supply_power(folder, point)
    fom = figure_of_merit(total, found["carrier_hz"], power)
    say("power_mw", power * 1e3)
    say("tuning_range_pct", tuning_range_pct())
    say("fom_dbc", fom)
    say("fom_t_dbc", tuning_figure_of_merit(fom))


def phrase(names):
    if len(names) == 1:
        return f"{names[0]} part is"
    return f"{', '.join(names[:-1])} and {names[-1]} parts are"


def main(argv):
    if len(argv) != 2 or argv[1] not in ("whole", "band", "pair", "startup", "buffer", "noise", "powerdown"):
        print("usage: measure.py whole|band|pair|startup|buffer|noise|powerdown", file=sys.stderr)
        return 2
    folder = run_dir()
    try:
        if argv[1] == "whole":
            measure_whole(folder)
        elif argv[1] == "pair":
            measure_pair(folder)
        elif argv[1] == "startup":
            measure_startup(folder)
        elif argv[1] == "noise":
            measure_noise(folder)
        elif argv[1] == "powerdown":
            measure_powerdown(folder)
        else:
            f, now, before = measure_band(folder, f"{argv[1]}.txt")
            say("swing_last_mv", now * 1e3)
            say("swing_before_mv", before * 1e3)
            if f is None:
                print(f"{argv[1]}: the output does not hold its oscillation; no frequency")
            else:
                say("f_mhz", f / 1e6)
                if argv[1] == "buffer":
                    say("swing_mv", now * 1e3)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
