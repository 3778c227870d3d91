# Plavix tone check

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402

TONE_HZ = 5e6
START_S = 200e-9
STEP_S = 10e-12
LIMIT_DB = 1.0
# Flat-top window, so that a tone between two bins reads its true amplitude
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def uniform(time, signal, start, stop, step=STEP_S):
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, signal)


def flat_top(count):
    phase = 2.0 * math.pi * np.arange(count) / count
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(FLAT_TOP))


def spectrum(signal, step):
    """Amplitude spectrum of a real signal, scaled so that a sine reads its peak amplitude."""
    window = flat_top(len(signal))
    values = np.abs(np.fft.rfft((signal - signal.mean()) * window)) * 2.0 / window.sum()
    return np.fft.rfftfreq(len(signal), step), values


def peak_near(frequency, values, centre, span):
    inside = np.abs(frequency - centre) <= span
    if not inside.any():
        raise measure.MeasureError(f"no spectrum near {centre / 1e6:.3f} MHz")
    index = np.flatnonzero(inside)[np.argmax(values[inside])]
    return frequency[index], values[index]


def sidebands(time, signal, tone_hz=TONE_HZ, start=None, stop=None, step=STEP_S):
    """Carrier frequency and the levels of the lower and upper sidebands at the tone, in dBc."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    grid, values = uniform(time, signal, start, stop, step)
    frequency, amplitude = spectrum(values, step)
    bin_hz = frequency[1]
    carrier_hz, carrier = peak_near(frequency, amplitude, frequency[np.argmax(amplitude)], 0.0)
    levels = []
    for sign in (-1, 1):
        _, side = peak_near(frequency, amplitude, carrier_hz + sign * tone_hz, 2.5 * bin_hz)
        levels.append(20.0 * math.log10(side / carrier))
    return carrier_hz, levels[0], levels[1]


def tone_amplitude(time, signal, tone_hz=TONE_HZ, start=None, stop=None, step=STEP_S):
    """Peak amplitude of the tone in a node's voltage, by correlation over the window."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    grid, values = uniform(time, signal, start, stop, step)
    phasor = np.mean((values - values.mean()) * np.exp(-2j * math.pi * tone_hz * grid))
    return 2.0 * abs(phasor)


def deviation(time, signal, tone_hz=TONE_HZ, start=None, stop=None):
    """Peak frequency deviation at the tone, from the periods between rising zero crossings."""
    edges = measure.crossings(time, signal, 0.0, start=start, stop=stop)
    if len(edges) < 100:
        raise measure.MeasureError(f"only {len(edges)} carrier cycles in the window")
    middle = (edges[1:] + edges[:-1]) / 2.0
    instant = 1.0 / np.diff(edges)
    phasor = np.mean((instant - instant.mean()) * np.exp(-2j * math.pi * tone_hz * middle))
    return 2.0 * abs(phasor)


def predicted_dbc(sensitivity, amplitude, tone_hz=TONE_HZ):
    """Narrowband FM: each sideband is beta / 2 with beta = K A / fm."""
    return 20.0 * math.log10(sensitivity * amplitude / (2.0 * tone_hz))


def read_figure(path, name):
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                return float(match[1])
    raise measure.MeasureError(f"{path} has no {name}")


def main(argv):
    if len(argv) != 4:
        print("usage: tone.py NOISE_POST_LOG SLOPE_NAME TONE_FOLDER", file=sys.stderr)
        return 2
    noise_log, slope_name, folder = argv[1:]
    try:
        sensitivity = read_figure(noise_log, slope_name) * 1e6
        print(f"tone: K = {sensitivity / 1e6:.4g} MHz/V from {noise_log}")
        waves = measure.read_waves(os.path.join(folder, "tone.txt"))
        time = measure.column(waves, "time")
        out = measure.column(waves, "v(outp)") - measure.column(waves, "v(outn)")
        stop = time[-1]
        amplitude = tone_amplitude(time, measure.column(waves, "v(xdut.vq)"), start=START_S, stop=stop)
        carrier_hz, lower, upper = sidebands(time, out, start=START_S, stop=stop)
        peak = deviation(time, out, start=START_S, stop=stop)
    except (measure.MeasureError, OSError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    measured = 10.0 * math.log10((10 ** (lower / 10) + 10 ** (upper / 10)) / 2.0)
    expected = predicted_dbc(sensitivity, amplitude)
    measure.say("carrier_mhz", carrier_hz / 1e6)
    measure.say("tone_vq_uv", amplitude * 1e6)
    measure.say("sideband_lower_dbc", lower)
    measure.say("sideband_upper_dbc", upper)
    measure.say("sideband_dbc", measured)
    measure.say("predicted_dbc", expected)
    measure.say("deviation_khz", peak / 1e3)
    measure.say("deviation_over_tone_khz_per_uv", peak / amplitude / 1e3 / 1e6)
    measure.say("difference_db", measured - expected)
    if abs(measured - expected) > LIMIT_DB:
        print(f"tone: the sidebands miss the FM estimate by {measured - expected:+.2f} dB, over {LIMIT_DB:g} dB")
        return 1
    print(f"tone: the sidebands agree with the FM estimate within {LIMIT_DB:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
