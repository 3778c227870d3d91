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


# Noise bench files

def write_noise_run(folder, skip=(), op_vn=0.750):
    """A noise run with a 500 ohm, 0.5 pF tank, flat vn and vctrl noise and known slopes."""
    columns = {}
    # The operating point as wrdata writes it, with vdd as the scale
    columns["noise_op.txt"] = {"vdd": [1.8], "v(xdut.tp)": [1.46], "v(xdut.tn)": [1.46], "v(xdut.vn)": [op_vn]}
    frequency = np.linspace(300e6, 2e9, 171)
    impedance = parallel_rlc(frequency, 500.0, 1 / ((2 * math.pi * 1e9) ** 2 * 0.5e-12), 0.5e-12)
    columns["noise_z.txt"] = {"frequency": frequency, "zreal": impedance.real, "zimag": impedance.imag}
    columns["noise_v.txt"] = {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 1e-8)}
    offsets = 10 ** np.linspace(4, 7, 31)
    columns["noise_vn.txt"] = {"frequency": offsets, "onoise_spectrum": np.full_like(offsets, 100e-9)}
    columns["noise_vctrl.txt"] = {"frequency": offsets, "onoise_spectrum": np.full_like(offsets, 4e-9)}
    time = timebase(40)
    # Base run, vn 1 mV up for 4 MHz more, vctrl 18 mV up for 9 MHz more
    for name, f, vn, vctrl in (("noise_tran.txt", 900e6, 0.750, 0.900),
                               ("noise_tran_bias.txt", 904e6, 0.751, 0.900),
                               ("noise_tran_vctrl.txt", 909e6, 0.750, 0.918)):
        tank = 0.4 * np.sin(2 * math.pi * f * time)
        columns[name] = {"time": time, "v(xdut.tp)": 1.5 + tank / 2, "v(xdut.tn)": 1.5 - tank / 2,
                         "v(xdut.vn)": vn + 0.005 * np.cos(4 * math.pi * f * time),
                         "v(vctrl)": np.full_like(time, vctrl)}
    for name, data in columns.items():
        if name not in skip:
            write(folder / name, data)


def test_noise_parts_of_a_known_run(tmp_path, capsys):
    write_noise_run(tmp_path)
    measure.measure_noise(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    bias = 20 * math.log10(100e-9 * 4e9 / (math.sqrt(2) * 1e6))
    vctrl = 20 * math.log10(4e-9 * 0.5e9 / (math.sqrt(2) * 1e6))
    assert figures["df_dvn_mhz_per_v"] == pytest.approx(4000, rel=1e-3)
    assert figures["kvco_mhz_per_v"] == pytest.approx(500, rel=1e-3)
    assert figures["vn_noise_1mhz_nv"] == pytest.approx(100, rel=1e-6)
    assert figures["vn_noise_100khz_nv"] == pytest.approx(100, rel=1e-6)
    assert figures["pn_bias_dbc"] == pytest.approx(bias, abs=0.01)
    assert figures["pn_vctrl_dbc"] == pytest.approx(vctrl, abs=0.01)
    total = 10 * math.log10(sum(10 ** (figures[f"pn_{name}_dbc"] / 10) for name in ("tank", "bias", "vctrl")))
    assert figures["pn_1mhz_dbc"] == pytest.approx(total, abs=1e-3)
    assert figures["pn_1mhz_dbc"] > figures["pn_bias_dbc"]


@pytest.mark.parametrize("skip", ["noise_vn.txt", "noise_tran_bias.txt", "noise_vctrl.txt", "noise_tran_vctrl.txt"])
def test_noise_run_with_a_missing_file_gives_no_total(tmp_path, capsys, skip):
    write_noise_run(tmp_path, skip=(skip,))
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "pn_tank_dbc = " in out
    assert "pn_1mhz_dbc = " not in out
    assert "noise: no " in out


def test_noise_run_with_a_garbled_spectrum_gives_no_total(tmp_path, capsys):
    write_noise_run(tmp_path)
    (tmp_path / "noise_vn.txt").write_text("frequency onoise_spectrum\n" + "1e4 1e-7\n" * 5 + "1e5 lots\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "pn_bias_dbc = " not in out
    assert "pn_1mhz_dbc = " not in out


def test_noise_run_with_a_dead_stepped_tank_gives_no_total(tmp_path, capsys):
    write_noise_run(tmp_path)
    time = timebase(40)
    tank = 0.4 * np.exp(-time / 5e-9) * np.sin(2 * math.pi * 904e6 * time)
    write(tmp_path / "noise_tran_bias.txt", {"time": time, "v(xdut.tp)": 1.5 + tank / 2, "v(xdut.tn)": 1.5 - tank / 2,
                                             "v(xdut.vn)": np.full_like(time, 0.751),
                                             "v(vctrl)": np.full_like(time, 0.9)})
    measure.measure_noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "pn_bias_dbc = " not in out
    assert "pn_vctrl_dbc = " in out
    assert "pn_1mhz_dbc = " not in out


def test_noise_run_prints_its_operating_point(tmp_path, capsys):
    write_noise_run(tmp_path, op_vn=0.7515)
    measure.measure_noise(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert figures["op_tank_v"] == pytest.approx(1.46, abs=1e-9)
    assert figures["op_vn_v"] == pytest.approx(0.7515, abs=1e-9)
    assert figures["vn_settle_shift_mv"] == pytest.approx(-1.5, abs=0.01)
    assert "pn_1mhz_dbc" in figures


def test_operating_point_check_reads_the_closing_span(tmp_path, capsys):
    # vn comes up from zero in the first 15 ns, as after a start from a wrong point
    write_noise_run(tmp_path)
    time = timebase(40)
    tank = 0.4 * np.sin(2 * math.pi * 900e6 * time)
    write(tmp_path / "noise_tran.txt", {"time": time, "v(xdut.tp)": 1.5 + tank / 2, "v(xdut.tn)": 1.5 - tank / 2,
                                        "v(xdut.vn)": np.where(time < 15e-9, 0.0, 0.750),
                                        "v(vctrl)": np.full_like(time, 0.9)})
    measure.check_operating_point(str(tmp_path))
    assert printed(capsys.readouterr().out)["vn_settle_shift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("op_vn", [0.7475, 0.7525, 0.0])
def test_noise_run_off_its_operating_point_fails(tmp_path, capsys, op_vn):
    # The carrier transient settles at vn = 0.750 V
    write_noise_run(tmp_path, op_vn=op_vn)
    with pytest.raises(measure.MeasureError, match="operating point"):
        measure.measure_noise(str(tmp_path))
    assert "pn_" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "vdd v(xdut.tp) v(xdut.tn) v(xdut.vn)\n",
                                  "vdd v(xdut.tp) v(xdut.tn) v(xdut.vn)\n1.8 1.46 1.46 0.75\n1.8 1.46 1.46 0.75\n",
                                  "vdd v(xdut.tp) v(xdut.tn) v(xdut.vn)\n1.8 1.46 1.46\n",
                                  "vdd v(xdut.tp) v(xdut.tn) v(xdut.vn)\n1.8 1.46 1.46 nan\n",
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
