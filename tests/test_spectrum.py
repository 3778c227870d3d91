# Common-mode spectrum tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "spectrum.py")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import spectrum  # noqa: E402
from runs import figures  # noqa: E402

STEP = 2e-12
F0 = 1.5e9
SWING = 0.8
TANK_DC = 1.4


def timebase(stop_ns=60):
    return np.arange(0.0, stop_ns * 1e-9, STEP)


def tank(time, common):
    """Tank nodes for a differential sine of peak SWING around a given common mode."""
    half = SWING / 2 * np.sin(2 * math.pi * F0 * time)
    return TANK_DC + common + half, TANK_DC + common - half


def harmonic(time, amplitude, multiple, phase=0.0):
    return amplitude * np.cos(2 * math.pi * multiple * F0 * time + phase)


def write(path, time, positive, negative):
    with open(path, "w") as handle:
        handle.write("time v(xdut.tp) v(xdut.tn)\n")
        for row in zip(time, positive, negative):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


# Clean and leaking tanks

def test_pure_second_harmonic_common_mode():
    time = timebase()
    result = spectrum.common_mode_spectrum(time, *tank(time, harmonic(time, 0.08, 2)))
    assert result["f0_hz"] == pytest.approx(F0, rel=1e-3)
    assert result["differential_v"] == pytest.approx(SWING, rel=0.01)
    assert result["even_db"] == pytest.approx(20 * math.log10(0.08 / SWING), abs=0.1)
    assert result["odd_db"] < -90


def test_settling_common_mode_reads_no_spur():
    # Without the window the drift leaks to about -75 dB near 0.2 f0
    time = timebase()
    common = harmonic(time, 0.08, 2) + 0.03 * np.exp(-time / 20e-9)
    result = spectrum.common_mode_spectrum(time, *tank(time, common))
    assert result["odd_db"] < -90


def test_fundamental_leak_reads_its_size():
    time = timebase()
    common = harmonic(time, 0.08, 2) + harmonic(time, 0.008, 1, 0.7)
    result = spectrum.common_mode_spectrum(time, *tank(time, common))
    assert result["odd_db"] == pytest.approx(20 * math.log10(0.008 / SWING), abs=1.0)
    assert result["odd_hz"] == pytest.approx(F0, rel=0.01)


def test_leak_tells_a_factor_of_two():
    time = timebase()
    small = spectrum.common_mode_spectrum(time, *tank(time, harmonic(time, 0.004, 1)))
    large = spectrum.common_mode_spectrum(time, *tank(time, harmonic(time, 0.008, 1)))
    assert large["odd_db"] - small["odd_db"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_off_harmonic_tone_is_found():
    # A common-mode oscillation of its own, unrelated to f0
    time = timebase()
    common = harmonic(time, 0.08, 2) + harmonic(time, 0.02, 1.37)
    result = spectrum.common_mode_spectrum(time, *tank(time, common))
    assert result["odd_db"] == pytest.approx(20 * math.log10(0.02 / SWING), abs=1.0)
    assert result["odd_hz"] == pytest.approx(1.37 * F0, rel=0.02)


def test_largest_component_wins_in_either_order():
    time = timebase()
    first = harmonic(time, 0.02, 1) + harmonic(time, 0.005, 3)
    second = harmonic(time, 0.005, 1) + harmonic(time, 0.02, 3)
    at_f0 = spectrum.common_mode_spectrum(time, *tank(time, first))
    at_3f0 = spectrum.common_mode_spectrum(time, *tank(time, second))
    assert at_f0["odd_hz"] == pytest.approx(F0, rel=0.01)
    assert at_3f0["odd_hz"] == pytest.approx(3 * F0, rel=0.01)
    expected = 20 * math.log10(0.02 / SWING)
    assert at_f0["odd_db"] == pytest.approx(expected, abs=1.0)
    assert at_3f0["odd_db"] == pytest.approx(expected, abs=1.0)


def test_swapped_sides_give_the_same_figures():
    time = timebase()
    positive, negative = tank(time, harmonic(time, 0.08, 2) + harmonic(time, 0.008, 1))
    straight = spectrum.common_mode_spectrum(time, positive, negative)
    swapped = spectrum.common_mode_spectrum(time, negative, positive)
    assert swapped["odd_db"] == pytest.approx(straight["odd_db"], abs=0.01)
    assert swapped["even_db"] == pytest.approx(straight["even_db"], abs=0.01)


def test_decaying_tank_gives_no_spectrum():
    time = timebase()
    positive, negative = tank(time, harmonic(time, 0.08, 2))
    decay = np.exp(-time / 6.6e-9)
    assert spectrum.common_mode_spectrum(time, TANK_DC + (positive - TANK_DC) * decay,
                                         TANK_DC + (negative - TANK_DC) * decay) is None


def test_short_run_fails():
    time = timebase(30)
    with pytest.raises(spectrum.MeasureError):
        spectrum.common_mode_spectrum(time, *tank(time, harmonic(time, 0.08, 2)))


def test_coarse_time_step_fails():
    time = np.arange(0.0, 60e-9, 50e-12)
    with pytest.raises(spectrum.MeasureError):
        spectrum.common_mode_spectrum(time, *tank(time, harmonic(time, 0.08, 2)))


# Command and files

def test_command_prints_the_figures(tmp_path):
    time = timebase()
    path = tmp_path / "common_mode.txt"
    write(path, time, *tank(time, harmonic(time, 0.08, 2) + harmonic(time, 0.008, 1)))
    done = run(path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["f0_mhz"] == pytest.approx(F0 / 1e6, rel=1e-3)
    assert found["cm_odd_db"] == pytest.approx(-40.0, abs=1.0)
    assert found["cm_even_db"] == pytest.approx(-20.0, abs=0.1)


def test_command_fails_on_a_missing_file(tmp_path):
    done = run(tmp_path / "none.txt")
    assert done.returncode != 0
    assert "cm_odd_db" not in done.stdout


def test_command_fails_on_a_garbled_file(tmp_path):
    time = timebase()
    path = tmp_path / "common_mode.txt"
    write(path, time, *tank(time, harmonic(time, 0.08, 2)))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "2.1e-08 1.4 garbled"
    path.write_text("\n".join(lines) + "\n")
    done = run(path)
    assert done.returncode != 0
    assert "cm_odd_db" not in done.stdout


def test_command_fails_without_the_tank_columns(tmp_path):
    time = timebase()
    path = tmp_path / "common_mode.txt"
    positive, negative = tank(time, harmonic(time, 0.08, 2))
    path.write_text("time v(outp) v(outn)\n" + "".join(
        f"{a:.12e} {b:.12e} {c:.12e}\n" for a, b, c in zip(time, positive, negative)))
    done = run(path)
    assert done.returncode != 0
    assert "cm_odd_db" not in done.stdout
