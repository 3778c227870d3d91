# Waveform measure tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

STEP = 5e-12


def timebase(stop_ns):
    return np.arange(0.0, stop_ns * 1e-9, STEP)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def square(time, frequency, vdd):
    return np.where((time * frequency) % 1.0 < 0.5, vdd, 0.0)


# Steady oscillation

def test_frequency_of_a_steady_sine():
    time = timebase(40)
    signal = 0.4 * np.sin(2 * math.pi * 1.0e9 * time)
    f, now, before = measure.oscillation_frequency(time, signal)
    assert f == pytest.approx(1.0e9, rel=1e-3)
    assert now == pytest.approx(0.4, rel=1e-3)


def test_frequency_tells_a_factor_of_two():
    time = timebase(40)
    f, _, _ = measure.oscillation_frequency(time, 0.4 * np.sin(2 * math.pi * 0.6e9 * time))
    assert f == pytest.approx(0.6e9, rel=1e-3)
    assert abs(f - 1.2e9) > 0.5e9


def test_small_oscillation_gives_no_frequency():
    time = timebase(40)
    f, now, _ = measure.oscillation_frequency(time, 0.05 * np.sin(2 * math.pi * 1e9 * time))
    assert f is None
    assert now < measure.MIN_ENVELOPE_V


def test_decaying_sine_gives_no_frequency():
    # Loop gain below one rings down but still crosses zero
    time = timebase(40)
    signal = 0.5 * np.exp(-time / 6.6e-9) * np.sin(2 * math.pi * 0.5e9 * time)
    f, now, before = measure.oscillation_frequency(time, signal)
    assert f is None
    assert now < before


def test_slow_decay_below_the_hold_ratio_gives_no_frequency():
    time = timebase(40)
    signal = 0.5 * np.exp(-time / 300e-9) * np.sin(2 * math.pi * 1e9 * time)
    f, _, _ = measure.oscillation_frequency(time, signal)
    assert f is None


# Start-up

def growing_limited(time, enable, tau, amplitude, frequency):
    """A sine whose envelope rises from 1 mV to amplitude as a limited exponential."""
    seed = 1e-3
    grow = np.where(time > enable, seed * np.exp((time - enable) / tau), seed)
    envelope = amplitude * grow / (amplitude + grow)
    return envelope * np.sin(2 * math.pi * frequency * time)


def test_settle_time_of_a_growing_limited_sine():
    time = timebase(300)
    enable, tau, amplitude = 2e-9, 10e-9, 0.6
    signal = growing_limited(time, enable, tau, amplitude, 1.0e9)
    settle, final = measure.settle_time(time, signal, enable)
    # 90% of amplitude where grow / (amplitude + grow) = 0.9
    expected = tau * math.log(9 * amplitude / 1e-3)
    assert final == pytest.approx(amplitude, rel=0.01)
    assert settle == pytest.approx(expected, abs=1.0e-9)


def test_settle_time_tells_the_enable_edge():
    time = timebase(300)
    signal = growing_limited(time, 50e-9, 10e-9, 0.6, 1.0e9)
    early, _ = measure.settle_time(time, signal, 2e-9)
    late, _ = measure.settle_time(time, signal, 50e-9)
    assert early - late == pytest.approx(48e-9, abs=1e-9)


def test_settle_time_needs_300_mv():
    time = timebase(300)
    signal = growing_limited(time, 2e-9, 10e-9, 0.2, 1.0e9)
    settle, final = measure.settle_time(time, signal, 2e-9)
    assert settle is None
    assert final == pytest.approx(0.2, rel=0.01)


def test_settle_time_of_a_decaying_sine_is_none():
    time = timebase(300)
    signal = 0.8 * np.exp(-time / 50e-9) * np.sin(2 * math.pi * 1e9 * time)
    settle, _ = measure.settle_time(time, signal, 2e-9)
    assert settle is None


def test_settle_time_of_a_still_growing_sine_is_none():
    time = timebase(100)
    signal = growing_limited(time, 2e-9, 10e-9, 0.6, 1.0e9)
    settle, _ = measure.settle_time(time, signal, 2e-9)
    assert settle is None


def test_growth_rate_of_a_hard_limited_sine():
    time = timebase(300)
    grow = np.minimum(1e-3 * np.exp(np.maximum(time - 2e-9, 0) / 10e-9), 0.6)
    signal = grow * np.sin(2 * math.pi * 1.0e9 * time)
    assert measure.growth_rate(time, signal) == pytest.approx(1e8, rel=0.02)


def test_growth_rate_of_a_softly_limited_sine():
    # The soft limit slows growth by the share of the envelope already reached
    time = timebase(300)
    signal = growing_limited(time, 2e-9, 10e-9, 0.6, 1.0e9)
    rate = measure.growth_rate(time, signal)
    assert 0.75e8 < rate < 1.0e8


# Divider ratio

def test_division_ratio_of_eight():
    time = timebase(60)
    vco = 0.4 * np.sin(2 * math.pi * 0.8e9 * time)
    ratio = measure.division_ratio(time, vco, square(time, 0.1e9, 1.8), 1.8, 40)
    assert ratio == pytest.approx(8.0, abs=0.01)


def test_division_ratio_tells_a_factor_of_two():
    time = timebase(60)
    vco = 0.4 * np.sin(2 * math.pi * 0.8e9 * time)
    ratio = measure.division_ratio(time, vco, square(time, 0.2e9, 1.8), 1.8, 40)
    assert ratio == pytest.approx(4.0, abs=0.01)


def test_division_ratio_needs_a_full_swing():
    time = timebase(60)
    vco = 0.4 * np.sin(2 * math.pi * 0.8e9 * time)
    weak = 0.6 + 0.3 * square(time, 0.1e9, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.division_ratio(time, vco, weak, 1.8, 40)


def test_a_stuck_divider_fails():
    time = timebase(60)
    vco = 0.4 * np.sin(2 * math.pi * 0.8e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.division_ratio(time, vco, np.zeros_like(time), 1.8, 40)


# Band pairs

def test_band_pair_span_and_overlap():
    span, overlap = measure.band_pair(500e6, 700e6, 600e6, 850e6)
    assert span == pytest.approx(200 / 600 * 100)
    assert overlap == pytest.approx(100 / 200 * 100)


def test_band_pair_takes_the_narrower_band_in_either_order():
    # Narrower band first, then narrower band second
    narrow_low, _ = measure.band_pair(500e6, 560e6, 540e6, 800e6)
    narrow_high, _ = measure.band_pair(500e6, 800e6, 700e6, 760e6)
    assert narrow_low == pytest.approx(60 / 530 * 100)
    assert narrow_high == pytest.approx(60 / 730 * 100)


def test_band_pair_gap_is_negative_overlap():
    _, overlap = measure.band_pair(500e6, 600e6, 650e6, 800e6)
    assert overlap == pytest.approx(-50.0)


def test_band_pair_with_a_missing_end_fails():
    with pytest.raises(measure.MeasureError):
        measure.band_pair(500e6, None, 600e6, 800e6)


def test_band_pair_with_a_falling_band_fails():
    with pytest.raises(measure.MeasureError):
        measure.band_pair(700e6, 500e6, 600e6, 800e6)


# Files

def test_reads_a_written_file(tmp_path):
    time = timebase(40)
    path = tmp_path / "band.txt"
    write(path, {"time": time, "v(outp)": 0.2 * np.sin(2 * math.pi * 1e9 * time),
                 "v(outn)": -0.2 * np.sin(2 * math.pi * 1e9 * time)})
    f, now, _ = measure.measure_band(str(tmp_path), "band.txt")
    assert f == pytest.approx(1e9, rel=1e-3)
    assert now == pytest.approx(0.4, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(tmp_path / "none.txt"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text("time v(outp) v(outn)\n" + "1e-12 0.1 0.2\n" * 20 + "2e-12 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_text_in_a_number_fails(tmp_path):
    path = tmp_path / "band.txt"
    rows = "".join(f"{n}e-12 0.1 0.2\n" for n in range(1, 20))
    path.write_text("time v(outp) v(outn)\n" + rows + "20e-12 nan 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(str(path))


def test_missing_column_fails(tmp_path):
    time = timebase(40)
    path = tmp_path / "band.txt"
    write(path, {"time": time, "v(outp)": np.sin(2 * math.pi * 1e9 * time)})
    with pytest.raises(measure.MeasureError):
        measure.measure_band(str(tmp_path), "band.txt")


def test_command_fails_on_a_missing_file(tmp_path):
    script = os.path.join(HERE, "..", "benches", "measure.py")
    done = subprocess.run([sys.executable, script, "band"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "f_mhz" not in done.stdout


def test_command_prints_no_frequency_for_a_dead_vco(tmp_path):
    time = timebase(40)
    signal = 0.5 * np.exp(-time / 6.6e-9) * np.sin(2 * math.pi * 0.5e9 * time)
    write(tmp_path / "band.txt", {"time": time, "v(outp)": signal / 2, "v(outn)": -signal / 2})
    script = os.path.join(HERE, "..", "benches", "measure.py")
    done = subprocess.run([sys.executable, script, "band"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "f_mhz" not in done.stdout


# Leeson estimate

def parallel_rlc(frequency, resistance, inductance, capacitance):
    omega = 2 * math.pi * frequency
    return 1.0 / (1.0 / resistance + 1j * omega * capacitance + 1.0 / (1j * omega * inductance))


def test_tank_capacitance_of_a_parallel_rlc():
    frequency = np.linspace(300e6, 2e9, 171)
    impedance = parallel_rlc(frequency, 500.0, 50e-9, 0.5e-12)
    resonance = 1 / (2 * math.pi * math.sqrt(50e-9 * 0.5e-12))
    assert measure.tank_capacitance(frequency, impedance, resonance) == pytest.approx(0.5e-12, rel=0.02)


def test_leeson_of_a_known_tank():
    # 4kT/R of a 500 ohm tank, 0.5 V peak, 0.5 pF: i^2 / (4 V^2 C^2 w^2)
    current = 4 * 1.380649e-23 * 300 / 500
    expected = 10 * math.log10(current / (4 * 0.25 * 0.25e-24 * (2 * math.pi * 1e6) ** 2))
    density = math.sqrt(current) * 500
    assert measure.leeson(1e9, 0.5, 0.5e-12, density, 500.0) == pytest.approx(expected, abs=0.01)


def test_leeson_tells_twice_the_amplitude():
    low = measure.leeson(1e9, 0.25, 0.5e-12, 1e-8, 500.0)
    high = measure.leeson(1e9, 0.5, 0.5e-12, 1e-8, 500.0)
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.01)


def test_leeson_with_no_noise_fails():
    with pytest.raises(measure.MeasureError):
        measure.leeson(1e9, 0.5, 0.5e-12, 0.0, 500.0)


# Bias settling

def test_first_reach_of_a_first_order_rise():
    time = timebase(100)
    signal = 0.7 * (1 - np.exp(-np.maximum(time - 2e-9, 0) / 5e-9))
    reached = measure.first_reach(time, signal, 0.9, 2e-9)
    assert reached - 2e-9 == pytest.approx(5e-9 * math.log(10), abs=0.05e-9)


def test_first_reach_waits_for_an_overshoot_to_return():
    time = timebase(100)
    signal = np.where(time < 20e-9, 0.0, 1.0)
    signal[(time > 5e-9) & (time < 6e-9)] = 1.0
    assert measure.first_reach(time, signal, 0.9, 0.0) == pytest.approx(20e-9, abs=STEP)


def test_first_reach_of_nothing_is_none():
    time = timebase(100)
    assert measure.first_reach(time, np.zeros_like(time), 0.9, 0.0) is None
