# Waveform measure tests

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
from runs import figures as printed, run_measure  # noqa: E402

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



def test_growth_rate_of_a_decaying_sine_is_none():
    time = timebase(300)
    signal = 0.8 * np.exp(-time / 50e-9) * np.sin(2 * math.pi * 1e9 * time)
    assert measure.growth_rate(time, signal) is None


def test_growth_rate_follows_a_seed_that_grows_before_it_swings():
    # A 1 mV DC seed grows at 2e8/s as a difference, then turns into a limited 0.4 GHz swing
    time = timebase(300)
    grow = np.minimum(1e-3 * np.exp(np.maximum(time - 20e-9, 0) / 5e-9), 0.15)
    phase = 2 * math.pi * 0.4e9 * np.maximum(time - 40e-9, 0)
    signal = grow * np.cos(phase)
    rate = measure.growth_rate(time, signal, start=2e-9)
    assert rate == pytest.approx(2e8, rel=0.05)


def test_growth_rate_ignores_a_drift_before_start():
    # The seed drifts to 5% of the final swing and back before the bias arrives at 40 ns
    time = timebase(300)
    drift = 0.03 * np.exp(-((time - 10e-9) / 5e-9) ** 2)
    grow = np.minimum(1e-3 * np.exp(np.maximum(time - 40e-9, 0) / 5e-9), 0.6)
    signal = drift + grow * np.sin(2 * math.pi * 1.0e9 * time)
    assert measure.growth_rate(time, signal, start=40e-9) == pytest.approx(2e8, rel=0.05)
    assert measure.growth_rate(time, signal, start=2e-9) < 1e8

def test_growth_rate_is_none_when_the_seed_is_already_large():
    time = timebase(300)
    grow = np.minimum(0.1 * np.exp(np.maximum(time - 2e-9, 0) / 10e-9), 0.6)
    signal = grow * np.sin(2 * math.pi * 1.0e9 * time)
    assert measure.growth_rate(time, signal) is None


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
    done = run_measure("band", tmp_path)
    assert done.returncode != 0
    assert "f_mhz" not in done.stdout


def test_command_prints_no_frequency_for_a_dead_vco(tmp_path):
    time = timebase(40)
    signal = 0.5 * np.exp(-time / 6.6e-9) * np.sin(2 * math.pi * 0.5e9 * time)
    write(tmp_path / "band.txt", {"time": time, "v(outp)": signal / 2, "v(outn)": -signal / 2})
    done = run_measure("band", tmp_path)
    assert done.returncode == 0
    assert "f_mhz" not in done.stdout


# Supply current after en falls

def powerdown_run(folder, running=True, dividing=True, stop_ns=2400, idle_a=1.5e-6, div_idle=0.0, falls=True):
    time = np.concatenate((np.arange(0.0, 320e-9, STEP), np.arange(321e-9, stop_ns * 1e-9, 1e-9)))
    fall = 300e-9 if falls else 1.0
    enabled = (time >= 2e-9) & (time < fall)
    en = np.where(enabled, 1.8, 0.0)
    swing = 0.8 * np.sin(2 * math.pi * 1.0e9 * time) * (enabled if running else 0.02 * enabled)
    div = square(time, 0.125e9, 1.8) if dividing else np.zeros_like(time)
    div = np.where(enabled, div, div_idle)
    supply = np.where(enabled, -6e-3, -idle_a)
    write(folder / "powerdown.txt", {"time": time, "vdd": np.full_like(time, 1.8), "v(en)": en,
                                     "v(outp)": 0.9 + swing / 2, "v(outn)": 0.9 - swing / 2, "v(div)": div,
                                     "i(vsupply)": supply})


def test_powerdown_of_a_known_run(tmp_path):
    powerdown_run(tmp_path)
    done = run_measure("powerdown", tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["idle_ua"] == pytest.approx(1.5, rel=1e-3)
    assert found["div_max_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["swing_before_fall_mv"] == pytest.approx(800, rel=1e-2)


def test_powerdown_shows_div_left_high(tmp_path):
    powerdown_run(tmp_path, div_idle=1.8)
    found = printed(run_measure("powerdown", tmp_path).stdout)
    assert found["div_max_mv"] == pytest.approx(1800, rel=1e-3)


@pytest.mark.parametrize("broken", [{"running": False}, {"dividing": False}])
def test_powerdown_of_a_macro_that_never_ran_gives_no_current(tmp_path, broken):
    powerdown_run(tmp_path, **broken)
    done = run_measure("powerdown", tmp_path)
    assert done.returncode == 0
    assert "idle_ua" not in printed(done.stdout)
    assert "before en falls" in done.stdout


@pytest.mark.parametrize("broken", [{"stop_ns": 2200}, {"falls": False}])
def test_powerdown_without_2_us_after_the_fall_fails(tmp_path, broken):
    powerdown_run(tmp_path, **broken)
    done = run_measure("powerdown", tmp_path)
    assert done.returncode != 0
    assert "idle_ua" not in printed(done.stdout)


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



# Bias and vctrl terms of the phase noise

def test_modulation_term_known_answer():
    # 1 nA/sqrt(Hz) at 1e12 Hz/A and 1 MHz
    assert measure.modulation_term(1e-9, 1e12, 1e6) == pytest.approx(-63.01, abs=0.01)


def test_modulation_term_tells_a_factor_of_two():
    low = measure.modulation_term(1e-9, 1e12)
    assert measure.modulation_term(2e-9, 1e12) - low == pytest.approx(6.02, abs=0.01)
    assert measure.modulation_term(1e-9, 2e12) - low == pytest.approx(6.02, abs=0.01)
    assert measure.modulation_term(1e-9, 1e12, 2e6) - low == pytest.approx(-6.02, abs=0.01)


def test_modulation_term_in_vn_form():
    # 110 nV/sqrt(Hz) on vn and 4.1 GHz/V give about -70 dBc/Hz
    assert measure.modulation_term(110e-9, 4.1e9) == pytest.approx(-69.93, abs=0.01)


def test_modulation_term_with_a_falling_slope_fails():
    with pytest.raises(measure.MeasureError):
        measure.modulation_term(1e-9, -1e12)


@pytest.mark.parametrize("density", [0.0, -1e-9, float("nan"), None, "1e-9"])
def test_modulation_term_with_bad_noise_fails(density):
    with pytest.raises(measure.MeasureError):
        measure.modulation_term(density, 1e12)


def test_frequency_slope_in_both_orders():
    up = measure.frequency_slope((0.750, 900e6), (0.751, 904e6))
    down = measure.frequency_slope((0.751, 904e6), (0.750, 900e6))
    assert up == pytest.approx(4e9, rel=1e-6)
    assert down == pytest.approx(4e9, rel=1e-6)


def test_frequency_slope_shows_a_swapped_frequency():
    assert measure.frequency_slope((0.750, 904e6), (0.751, 900e6)) == pytest.approx(-4e9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.modulation_term(1e-9, measure.frequency_slope((0.750, 904e6), (0.751, 900e6)))


@pytest.mark.parametrize("stepped", [(0.750, 904e6), None, (0.751,), (0.751, float("nan")), ("x", 904e6)])
def test_frequency_slope_with_bad_runs_fails(stepped):
    with pytest.raises(measure.MeasureError):
        measure.frequency_slope((0.750, 900e6), stepped)


def test_power_sum_of_two_equal_parts():
    assert measure.power_sum([-70.0, -70.0]) == pytest.approx(-70.0 + 3.01, abs=0.01)


def test_power_sum_of_unequal_parts_in_both_orders():
    expected = 10 * math.log10(10 ** -7.0 + 10 ** -9.8)
    assert measure.power_sum([-70.0, -98.0]) == pytest.approx(expected, abs=1e-9)
    assert measure.power_sum([-98.0, -70.0]) == pytest.approx(expected, abs=1e-9)
    assert measure.power_sum([-98.0, -70.0]) > -70.0


@pytest.mark.parametrize("parts", [[], [-70.0, None], [-70.0, float("nan")], [-70.0, "-98"]])
def test_power_sum_with_a_missing_part_fails(parts):
    with pytest.raises(measure.MeasureError):
        measure.power_sum(parts)


def test_density_at_on_log_scales():
    # A flicker density falls as 1/sqrt(f), so 1 MHz lies halfway in log between the decade points
    frequency = np.array([1e5, 1e7])
    density = np.array([1e-6, 1e-7])
    assert measure.density_at(frequency, density, 1e6) == pytest.approx(math.sqrt(1e-13), rel=1e-9)


def test_density_outside_the_spectrum_fails():
    with pytest.raises(measure.MeasureError):
        measure.density_at(np.array([1e4, 1e5]), np.array([1e-7, 1e-7]), 1e6)


def test_cycle_mean_cancels_carrier_ripple():
    time = timebase(40)
    tank = 0.4 * np.sin(2 * math.pi * 0.9e9 * time)
    node = 0.75 + 0.01 * np.cos(2 * math.pi * 1.8e9 * time + 0.3)
    edges = measure.crossings(time, tank, 0.0, start=20e-9)
    assert measure.cycle_mean(time, node, edges) == pytest.approx(0.75, abs=2e-6)


# Core bias groups, filter and figures of merit

def test_device_term_known_answer():
    # 40 pA/sqrt(Hz) through 6.25e11 Hz/A at 1 MHz
    expected = 20 * math.log10(40e-12 * 6.25e11 / (math.sqrt(2) * 1e6))
    assert expected == pytest.approx(-95.05, abs=0.01)
    assert measure.device_term(40e-12, 6.25e11) == pytest.approx(expected, abs=1e-9)
    assert measure.device_term(40e-12, -6.25e11) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("slope", [0.0, None, float("nan"), "1e12"])
def test_device_term_without_a_slope_fails(slope):
    with pytest.raises(measure.MeasureError):
        measure.device_term(40e-12, slope)


@pytest.mark.parametrize("density", [0.0, -1e-12, None])
def test_device_term_without_noise_fails(density):
    with pytest.raises(measure.MeasureError):
        measure.device_term(density, 6.25e11)


def test_gate_sensitivity_from_a_drain_step():
    # 4 uA into the drain lowers f by 2.7 MHz, and 3 mS turns that into +2.025 GHz/V at the gate
    slope = measure.frequency_slope((0.0, 900e6), (4e-6, 897.3e6))
    assert slope == pytest.approx(-6.75e11, rel=1e-9)
    assert measure.gate_sensitivity(slope, 3e-3) == pytest.approx(2.025e9, rel=1e-9)
    assert measure.gate_sensitivity(2e11, 8e-3) == pytest.approx(-1.6e9, rel=1e-9)


def test_gate_form_equals_drain_form():
    current, slope, gm = 34.64e-12, -6.75e11, 3e-3
    gate = measure.modulation_term(current / gm, measure.gate_sensitivity(slope, gm))
    assert measure.device_term(current, slope) == pytest.approx(gate, abs=1e-9)


@pytest.mark.parametrize("gm", [0.0, -1e-3, None, float("nan")])
def test_gate_sensitivity_without_gm_fails(gm):
    with pytest.raises(measure.MeasureError):
        measure.gate_sensitivity(-6.75e11, gm)


def test_group_density_of_twelve_units():
    assert measure.group_density(10e-12, 12) == pytest.approx(34.641e-12, rel=1e-4)
    assert measure.group_density(10e-12, 1) == pytest.approx(10e-12, rel=1e-12)


@pytest.mark.parametrize("units", [0, 2.5, -3, None])
def test_group_density_needs_whole_units(units):
    with pytest.raises(measure.MeasureError):
        measure.group_density(10e-12, units)


def test_filtered_density_known_answer():
    # 320 kohm and 12 pF at 300.15 K: 2.276e-13 A over 75.4 uS is 3.019 nV, and 33.66 nV times fc/fm
    # with fc = 41.45 kHz is 1.395 nV
    resistor = math.sqrt(4 * 1.380649e-23 * 300.15 / 320e3) / (2 * math.pi * 12e-12 * 1e6)
    corner = 1 / (2 * math.pi * 320e3 * 12e-12)
    assert resistor == pytest.approx(3.019e-9, rel=1e-3)
    assert corner == pytest.approx(41.45e3, rel=1e-3)
    expected = math.sqrt(resistor ** 2 + (33.66e-9 * corner / 1e6) ** 2)
    assert measure.filtered_density(33.66e-9, 320e3, 12e-12, 300.15) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(3.326e-9, rel=1e-3)


def test_filtered_density_tells_a_larger_resistor():
    # Twice Rf halves the filtered vn term and takes sqrt(2) off the resistor term
    resistor = math.sqrt(4 * 1.380649e-23 * 300.15 / 640e3) / (2 * math.pi * 12e-12 * 1e6)
    corner = 1 / (2 * math.pi * 640e3 * 12e-12)
    expected = math.sqrt(resistor ** 2 + (33.66e-9 * corner / 1e6) ** 2)
    assert measure.filtered_density(33.66e-9, 640e3, 12e-12, 300.15) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("arguments", [(None, 320e3, 12e-12, 300.15), (33e-9, 0.0, 12e-12, 300.15),
                                       (33e-9, 320e3, None, 300.15), (33e-9, 320e3, 12e-12, float("nan"))])
def test_filtered_density_with_a_missing_value_fails(arguments):
    with pytest.raises(measure.MeasureError):
        measure.filtered_density(*arguments)


def test_figure_of_merit_known_answer():
    assert measure.figure_of_merit(-100.0, 1e9, 1e-3) == pytest.approx(160.0, abs=1e-9)
    assert measure.figure_of_merit(-100.0, 1e9, 10e-3) == pytest.approx(150.0, abs=1e-9)
    assert measure.figure_of_merit(-90.0, 886.87e6, 5.6958e-3) == pytest.approx(
        90 + 20 * math.log10(886.87) - 10 * math.log10(5.6958), abs=1e-9)


def test_tuning_figure_of_merit_known_answer():
    # 600 MHz to 1.2 GHz is 66.7% of its 900 MHz centre, which adds 16.48 dB
    assert measure.tuning_range_pct() == pytest.approx(200 / 3, rel=1e-12)
    assert measure.tuning_figure_of_merit(160.0) == pytest.approx(160.0 + 20 * math.log10(20 / 3), abs=1e-9)
    assert measure.tuning_figure_of_merit(160.0, 10.0) == pytest.approx(160.0, abs=1e-12)


@pytest.mark.parametrize("arguments", [(None, 1e9, 1e-3), (-100.0, None, 1e-3), (-100.0, 1e9, None),
                                       (-100.0, 1e9, 0.0), (float("nan"), 1e9, 1e-3)])
def test_figure_of_merit_with_a_missing_figure_fails(arguments):
    with pytest.raises(measure.MeasureError):
        measure.figure_of_merit(*arguments)


def test_power_sum_of_the_hold_parts():
    # Tank, filtered upstream and core bias at their budgets
    parts = [-100.6, -99.0, -95.0, -110.5, -119.0]
    expected = 10 * math.log10(sum(10 ** (part / 10) for part in parts))
    assert measure.power_sum(parts) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-92.68, abs=0.01)


# Noise bench files

# Base carrier and the carrier with each drain step, in Hz
NOISE_F0 = 900e6
GROUP_STEPS = {"mx_p": (4e-6, 897.3e6), "mx_n": (4e-6, 897.0e6), "mt": (8e-6, 901.6e6),
               "mb_p": (1e-6, 900.09e6), "mb_n": (1e-6, 900.09e6)}
GROUP_UNITS = {"mx_p": 12, "mx_n": 12, "mt": 24, "mb_p": 3, "mb_n": 3}
GROUP_GM = {"mx_p": 0.25e-3, "mx_n": 0.25e-3, "mt": 0.3e-3, "mb_p": 0.3e-3, "mb_n": 0.3e-3}
GROUP_NOISE = {"mx_p": 10e-12, "mx_n": 10e-12, "mt": 12e-12, "mb_p": 11e-12, "mb_n": 11e-12}
GROUP_NODES = {"mx_p": "v(xdut.xcore.xaip_x)", "mx_n": "v(xdut.xcore.xain_x)", "mt": "v(xdut.xcore.xcp_tail)",
               "mb_p": "v(xdut.xcore.xaip_vb)", "mb_n": "v(xdut.xcore.xain_vb)"}
GATE_NODES = {"p": "v(xdut.xcore.xvarp_g)", "n": "v(xdut.xcore.xvarn_g)"}


@pytest.fixture(autouse=True)
def bench_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def write_noise_run(folder, skip=(), op_vq=0.750, drop=(), filter_estimate=1):
    """A noise run with a 500 ohm, 0.5 pF tank, flat noise densities and known slopes."""
    columns = {}
    # The operating point as wrdata writes it, with vdd as the scale
    point = {"vdd": 1.8, "v(vdd)": 1.8, "v(xdut.tp)": 1.46, "v(xdut.tn)": 1.46, "v(xdut.vn)": op_vq,
             "v(xdut.vq)": op_vq, "mx_units": 12, "mt_units": 24, "mb_units": 3,
             "mx_step": 4e-6, "mt_step": 8e-6, "mb_step": 1e-6, "gate_step": 5e-6,
             "filter_estimate": filter_estimate, "filter_r": 320e3, "filter_c": 12e-12}
    for name, node in GROUP_NODES.items():
        point[node] = 0.9
        point[f"gm_{name}"] = GROUP_GM[name]
        point[f"id_{name}"] = 30e-6
    point["vdsat_mx_p"] = 0.155
    for name in drop:
        del point[name]
    columns["noise_op.txt"] = {name: [value] for name, value in point.items()}
    frequency = np.linspace(300e6, 2e9, 171)
    impedance = parallel_rlc(frequency, 500.0, 1 / ((2 * math.pi * 1e9) ** 2 * 0.5e-12), 0.5e-12)
    columns["noise_z.txt"] = {"frequency": frequency, "zreal": impedance.real, "zimag": impedance.imag}
    columns["noise_v.txt"] = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-8)}
    offsets = 10 ** np.linspace(4, 7, 31)
    flat = {"noise_vq.txt": 100e-9, "noise_vctrl.txt": 4e-9, "noise_gate_p.txt": 15e-9, "noise_gate_n.txt": 15e-9}
    flat.update({f"noise_{name}.txt": value for name, value in GROUP_NOISE.items()})
    for name, value in flat.items():
        columns[name] = {"frequency": offsets, "onoise_spectrum": np.full_like(offsets, value)}
    time = timebase(40)
    # Base run, vq 1 mV up for 4 MHz more, vctrl 18 mV up for 9 MHz more, each gate 20 mV up for 3.6 MHz less
    runs = {"noise_tran.txt": (NOISE_F0, 0.750, 0.900, 1.00, 1.00),
            "noise_tran_bias.txt": (904e6, 0.751, 0.900, 1.00, 1.00),
            "noise_tran_vctrl.txt": (909e6, 0.750, 0.918, 1.00, 1.00),
            "noise_tran_gate_p.txt": (896.4e6, 0.750, 0.900, 1.02, 1.00),
            "noise_tran_gate_n.txt": (896.4e6, 0.750, 0.900, 1.00, 1.02)}
    runs.update({f"noise_tran_{name}.txt": (f, 0.750, 0.900, 1.00, 1.00) for name, (_, f) in GROUP_STEPS.items()})
    for name, (f, vq, vctrl, gate_p, gate_n) in runs.items():
        tank = 0.4 * np.sin(2 * math.pi * f * time)
        columns[name] = {"time": time, "v(xdut.tp)": 1.5 + tank / 2, "v(xdut.tn)": 1.5 - tank / 2,
                         "v(xdut.vq)": vq + 0.005 * np.cos(4 * math.pi * f * time),
                         "v(vctrl)": np.full_like(time, vctrl),
                         GATE_NODES["p"]: np.full_like(time, gate_p), GATE_NODES["n"]: np.full_like(time, gate_n)}
    columns["noise_tran.txt"]["v(xdut.xcore.xaip_x)"] = 0.9 + 0.1 * np.sin(4 * math.pi * NOISE_F0 * time)
    columns["noise_tran.txt"]["i(vsupply)"] = np.full_like(time, -3.2e-3)
    for name, data in columns.items():
        if name not in skip:
            write(folder / name, data)


def expected_parts():
    """Every part of write_noise_run in dBc/Hz, worked out from its inputs."""
    parts = {"upstream": 20 * math.log10(100e-9 * 4e9 / (math.sqrt(2) * 1e6)),
             "vctrl": 20 * math.log10(4e-9 * 0.5e9 / (math.sqrt(2) * 1e6))}
    for name, (step, f) in GROUP_STEPS.items():
        current = math.sqrt(GROUP_UNITS[name]) * GROUP_NOISE[name]
        parts[name] = 20 * math.log10(current * abs(f - NOISE_F0) / step / (math.sqrt(2) * 1e6))
    for side in ("p", "n"):
        parts[f"gate_{side}"] = 20 * math.log10(15e-9 * 180e6 / (math.sqrt(2) * 1e6))
    return parts


def test_noise_parts_of_a_known_run(tmp_path, capsys):
    write_noise_run(tmp_path)
    measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    figures = printed(out)
    parts = expected_parts()
    assert figures["df_dvq_mhz_per_v"] == pytest.approx(4000, rel=1e-3)
    assert figures["kvco_mhz_per_v"] == pytest.approx(500, rel=1e-3)
    assert figures["vq_noise_1mhz_nv"] == pytest.approx(100, rel=1e-6)
    assert figures["vq_noise_100khz_nv"] == pytest.approx(100, rel=1e-6)
    for name, value in parts.items():
        assert figures[f"pn_{name}_dbc"] == pytest.approx(value, abs=0.01), name
    assert "not a periodic noise analysis" in out
    names = ("tank", "upstream", "mx_p", "mx_n", "mt", "mb_p", "mb_n", "gate_p", "gate_n", "vctrl")
    total = 10 * math.log10(sum(10 ** (figures[f"pn_{name}_dbc"] / 10) for name in names))
    assert figures["pn_1mhz_dbc"] == pytest.approx(total, abs=1e-3)
    assert figures["pn_1mhz_dbc"] > figures["pn_upstream_dbc"]


def test_noise_run_gives_each_group_at_its_gate(tmp_path, capsys):
    write_noise_run(tmp_path)
    measure.measure_noise(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    # MX on side p: 12 units of 0.25 mS and 10 pA, and -6.75e11 Hz/A from 4 uA
    assert figures["mx_p_gm_ms"] == pytest.approx(3.0, rel=1e-6)
    assert figures["mx_p_noise_1mhz_pa"] == pytest.approx(34.641, rel=1e-4)
    assert figures["mx_p_gate_noise_1mhz_nv"] == pytest.approx(11.547, rel=1e-4)
    assert figures["mx_p_k_mhz_per_v"] == pytest.approx(2025, rel=2e-3)
    assert figures["mx_p_current_ua"] == pytest.approx(360, rel=1e-6)
    assert figures["mx_p_vdsat_v"] == pytest.approx(0.155, rel=1e-6)
    assert figures["mx_p_drain_low_v"] == pytest.approx(0.8, abs=1e-3)
    # The tail: 24 units of 0.3 mS, 8 uA raising f by 1.6 MHz
    assert figures["mt_gm_ms"] == pytest.approx(7.2, rel=1e-6)
    assert figures["mt_k_mhz_per_v"] == pytest.approx(-1440, rel=2e-3)
    assert figures["gate_p_k_mhz_per_v"] == pytest.approx(-180, rel=2e-3)
    core = 10 * math.log10(sum(10 ** (figures[f"pn_{name}_dbc"] / 10) for name in GROUP_STEPS))
    assert figures["pn_core_bias_dbc"] == pytest.approx(core, abs=1e-3)


def test_noise_run_estimates_the_filtered_upstream_term(tmp_path, capsys):
    write_noise_run(tmp_path)
    measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    figures = printed(out)
    density = measure.filtered_density(100e-9, 320e3, 12e-12, 300.15)
    assert figures["vq_filtered_nv"] == pytest.approx(density * 1e9, rel=1e-5)
    assert figures["pn_upstream_filtered_dbc"] == pytest.approx(
        20 * math.log10(density * 4e9 / (math.sqrt(2) * 1e6)), abs=0.01)
    names = ("tank", "upstream_filtered", "mx_p", "mx_n", "mt", "mb_p", "mb_n", "gate_p", "gate_n", "vctrl")
    held = 10 * math.log10(sum(10 ** (figures[f"pn_{name}_dbc"] / 10) for name in names))
    assert figures["pn_hold_1mhz_dbc"] == pytest.approx(held, abs=1e-3)
    assert figures["pn_hold_1mhz_dbc"] < figures["pn_1mhz_dbc"]
    assert "bias filter is not in this netlist" in out


def test_noise_run_with_the_filter_built_takes_vq_as_measured(tmp_path, capsys):
    write_noise_run(tmp_path, filter_estimate=0)
    measure.measure_noise(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert "pn_upstream_filtered_dbc" not in figures
    assert "pn_hold_1mhz_dbc" not in figures
    assert "pn_1mhz_dbc" in figures


def test_noise_run_without_a_temperature_gives_no_hold_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    write_noise_run(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "pn_hold_1mhz_dbc = " not in out
    assert "pn_1mhz_dbc = " not in out


def test_noise_run_gives_the_figures_of_merit(tmp_path, capsys):
    write_noise_run(tmp_path)
    measure.measure_noise(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert figures["power_mw"] == pytest.approx(5.76, rel=1e-6)
    assert figures["tuning_range_pct"] == pytest.approx(66.6667, rel=1e-5)
    fom = -figures["pn_1mhz_dbc"] + 20 * math.log10(figures["carrier_mhz"]) - 10 * math.log10(5.76)
    assert figures["fom_dbc"] == pytest.approx(fom, abs=1e-3)
    assert figures["fom_t_dbc"] == pytest.approx(fom + 20 * math.log10(20 / 3), abs=1e-3)


@pytest.mark.parametrize("skip", ["noise_vq.txt", "noise_tran_bias.txt", "noise_vctrl.txt", "noise_tran_vctrl.txt",
                                  "noise_mx_p.txt", "noise_tran_mx_n.txt", "noise_mt.txt", "noise_tran_mb_p.txt",
                                  "noise_gate_n.txt", "noise_tran_gate_p.txt"])
def test_noise_run_with_a_missing_file_gives_no_total(tmp_path, capsys, skip):
    write_noise_run(tmp_path, skip=(skip,))
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "pn_tank_dbc = " in out
    assert "pn_1mhz_dbc = " not in out
    assert "fom_dbc = " not in out
    assert "noise: no " in out


@pytest.mark.parametrize("drop", ["gm_mx_p", "mt_units", "mb_step", "filter_r", "filter_estimate"])
def test_noise_run_missing_an_operating_point_figure_gives_no_total(tmp_path, capsys, drop):
    write_noise_run(tmp_path, drop=(drop,))
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "pn_1mhz_dbc = " not in out
    assert "pn_hold_1mhz_dbc = " not in out


def test_noise_run_without_supply_current_gives_no_figure_of_merit(tmp_path, capsys):
    write_noise_run(tmp_path)
    time = timebase(40)
    tank = 0.4 * np.sin(2 * math.pi * NOISE_F0 * time)
    write(tmp_path / "noise_tran.txt", {"time": time, "v(xdut.tp)": 1.5 + tank / 2, "v(xdut.tn)": 1.5 - tank / 2,
                                        "v(xdut.vq)": np.full_like(time, 0.750), "v(vctrl)": np.full_like(time, 0.9),
                                        GATE_NODES["p"]: np.full_like(time, 1.0),
                                        GATE_NODES["n"]: np.full_like(time, 1.0)})
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "fom_dbc = " not in out


def test_noise_run_with_a_garbled_spectrum_gives_no_total(tmp_path, capsys):
    write_noise_run(tmp_path)
    (tmp_path / "noise_vq.txt").write_text("frequency onoise_spectrum\n" + "1e4 1e-7\n" * 5 + "1e5 lots\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "pn_upstream_dbc = " not in out
    assert "pn_1mhz_dbc = " not in out


def test_noise_run_with_a_dead_stepped_tank_gives_no_total(tmp_path, capsys):
    write_noise_run(tmp_path)
    time = timebase(40)
    tank = 0.4 * np.exp(-time / 5e-9) * np.sin(2 * math.pi * 904e6 * time)
    write(tmp_path / "noise_tran_bias.txt", {"time": time, "v(xdut.tp)": 1.5 + tank / 2, "v(xdut.tn)": 1.5 - tank / 2,
                                             "v(xdut.vq)": np.full_like(time, 0.751),
                                             "v(vctrl)": np.full_like(time, 0.9)})
    measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "pn_upstream_dbc = " not in out
    assert "pn_vctrl_dbc = " in out
    assert "pn_1mhz_dbc = " not in out


def test_noise_run_prints_its_operating_point(tmp_path, capsys):
    write_noise_run(tmp_path, op_vq=0.7515)
    measure.measure_noise(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert figures["op_tank_v"] == pytest.approx(1.46, abs=1e-9)
    assert figures["op_vq_v"] == pytest.approx(0.7515, abs=1e-9)
    assert figures["vq_settle_shift_mv"] == pytest.approx(-1.5, abs=0.01)
    assert "pn_1mhz_dbc" in figures


def test_operating_point_check_reads_the_closing_span(tmp_path, capsys):
    # vq comes up from zero in the first 15 ns, as after a start from a wrong point
    write_noise_run(tmp_path)
    time = timebase(40)
    tank = 0.4 * np.sin(2 * math.pi * 900e6 * time)
    write(tmp_path / "noise_tran.txt", {"time": time, "v(xdut.tp)": 1.5 + tank / 2, "v(xdut.tn)": 1.5 - tank / 2,
                                        "v(xdut.vq)": np.where(time < 15e-9, 0.0, 0.750),
                                        "v(vctrl)": np.full_like(time, 0.9)})
    measure.check_operating_point(str(tmp_path))
    assert printed(capsys.readouterr().out)["vq_settle_shift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("op_vq", [0.7475, 0.7525, 0.0])
def test_noise_run_off_its_operating_point_fails(tmp_path, capsys, op_vq):
    # The carrier transient settles at vq = 0.750 V
    write_noise_run(tmp_path, op_vq=op_vq)
    with pytest.raises(measure.MeasureError, match="operating point"):
        measure.measure_noise(str(tmp_path))
    assert "pn_" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "vdd v(xdut.tp) v(xdut.tn) v(xdut.vq)\n",
                                  "vdd v(xdut.tp) v(xdut.tn) v(xdut.vq)\n1.8 1.46 1.46 0.75\n1.8 1.46 1.46 0.75\n",
                                  "vdd v(xdut.tp) v(xdut.tn) v(xdut.vq)\n1.8 1.46 1.46\n",
                                  "vdd v(xdut.tp) v(xdut.tn) v(xdut.vq)\n1.8 1.46 1.46 nan\n",
                                  "vdd v(xdut.tp) v(xdut.tn)\n1.8 1.46 1.46\n"])
def test_noise_run_with_a_garbled_operating_point_fails(tmp_path, capsys, text):
    write_noise_run(tmp_path)
    (tmp_path / "noise_op.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(str(tmp_path))
    assert "pn_" not in capsys.readouterr().out


def test_noise_run_without_its_operating_point_fails(tmp_path, capsys):
    write_noise_run(tmp_path, skip=("noise_op.txt",))
    with pytest.raises(measure.MeasureError, match="operating point"):
        measure.measure_noise(str(tmp_path))
    assert "pn_" not in capsys.readouterr().out


def test_noise_command_fails_on_an_empty_folder(tmp_path):
    done = run_measure("noise", tmp_path)
    assert done.returncode != 0
    assert "pn_1mhz_dbc = " not in done.stdout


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
