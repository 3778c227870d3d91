# Model fit tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

KNOWN = np.array([480.0, 0.46, -0.035, 0.25, 0.35, 0.01, 0.85, 0.6, 0.45, -0.3, -0.004])


def synthetic(params, vdd):
    runs = fit.points(vdd)
    measured = np.array([float(fit.frequency_mhz(params, code, frac, supply)) for _, code, frac, supply in runs])
    return runs, measured


def write_sine(path, frequency, amplitude, growth=0.0, stop_ns=40.0):
    time = np.arange(0.0, stop_ns * 1e-9, 5e-12)
    envelope = amplitude * np.exp(growth * time)
    signal = envelope * np.sin(2 * math.pi * frequency * time)
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn)\n")
        for t, value in zip(time, signal):
            handle.write(f"{t:.9e} {0.9 + value / 2:.9e} {0.9 - value / 2:.9e}\n")


# Points

def test_points_hold_the_fit_and_held_out_sets():
    runs = fit.points(1.8)
    kinds = [run[0] for run in runs]
    assert kinds.count("fit") == 30
    assert kinds.count("mid") == 12
    assert kinds.count("edge") == 8
    assert kinds.count("quarter") == 2
    assert kinds.count("supply") == 12
    supplies = sorted({run[3] for run in runs if run[0] == "fit" and run[1] == 7})
    assert supplies == pytest.approx([1.62, 1.98])
    used = {run[1:] for run in runs if run[0] == "fit"}
    assert not used & {run[1:] for run in runs if run[0] != "fit"}


def test_supply_points_span_the_range_at_every_corner():
    for vdd in (1.62, 1.8, 1.98):
        runs = fit.points(vdd)
        assert {round(run[3], 2) for run in runs if run[0] == "fit"} == {1.62, 1.8, 1.98}
        assert {round(run[3], 2) for run in runs if run[0] == "supply"} == {1.62, 1.8, 1.98} - {vdd}
        edges = {(run[1], run[2]) for run in runs if run[0] == "fit" and abs(run[3] - vdd) > 0.01}
        assert {(0, 0.0), (0, 1.0), (5, 0.0), (5, 1.0), (15, 0.0), (15, 1.0)} <= edges


# Equations

def test_frequency_at_mid_supply_is_the_centre():
    for code in (0, 7, 15):
        assert fit.frequency_mhz(KNOWN, code, 0.5, 1.8) == pytest.approx(fit.centre_mhz(KNOWN, code, 1.8))


def test_frequency_rises_with_vctrl_and_code():
    low = fit.frequency_mhz(KNOWN, 3, 0.0, 1.8)
    high = fit.frequency_mhz(KNOWN, 3, 1.0, 1.8)
    assert high > low
    assert fit.frequency_mhz(KNOWN, 4, 0.5, 1.8) > fit.frequency_mhz(KNOWN, 3, 0.5, 1.8)


def test_centre_of_code_zero_is_f0_at_nominal_supply():
    assert fit.centre_mhz(KNOWN, 0, 1.8) == pytest.approx(480.0)
    assert fit.centre_mhz(KNOWN, 0, 1.9) == pytest.approx(480.0 * 1.025)


# Least squares

def test_fit_recovers_known_parameters():
    runs, measured = synthetic(KNOWN, 1.8)
    params, rms = fit.fit(runs, measured, 1.8)
    assert rms < 1e-3
    for code in range(16):
        for frac in (0.0, 0.5, 1.0):
            assert fit.frequency_mhz(params, code, frac, 1.8) == pytest.approx(
                fit.frequency_mhz(KNOWN, code, frac, 1.8), rel=1e-4)
    assert params[:4] == pytest.approx(KNOWN[:4], rel=1e-3, abs=1e-4)
    for supply in (1.62, 1.98):
        for code in (0, 15):
            for frac in (0.0, 1.0):
                assert fit.frequency_mhz(params, code, frac, supply) == pytest.approx(
                    fit.frequency_mhz(KNOWN, code, frac, supply), rel=1e-4)


def test_midpoint_and_depth_follow_the_supply():
    assert fit.midpoint(KNOWN, 1.98) - fit.midpoint(KNOWN, 1.62) == pytest.approx(0.45 * 0.36)
    assert fit.depth(KNOWN, 0, 1.9) == pytest.approx(0.35 * (1 - 0.3 * 0.1))
    log_current = math.log(1 + 0.6 * 15)
    assert fit.depth(KNOWN, 15, 1.8) == pytest.approx(0.35 + 0.01 * log_current - 0.004 * log_current ** 2)


def test_fit_is_not_fooled_by_a_wrong_code_step():
    runs, measured = synthetic(KNOWN, 1.8)
    broken = measured.copy()
    for index, (kind, code, frac, supply) in enumerate(runs):
        if code & 4:
            broken[index] *= 0.9
    params, _ = fit.fit(runs, broken, 1.8)
    errors = [abs(fit.frequency_mhz(params, code, frac, supply) / value - 1) * 100
              for (kind, code, frac, supply), value in zip(runs, broken) if kind != "fit"]
    assert max(errors) > 3


# Band figures

def test_span_and_overlap_of_two_known_bands():
    runs, _ = synthetic(KNOWN, 1.8)
    spans, overlaps = fit.span_overlap(KNOWN, 1.8)
    low, high = fit.band_edges(KNOWN, 1.8)
    assert spans[0] == pytest.approx((high[0] - low[0]) / ((high[0] + low[0]) / 2) * 100)
    assert overlaps[0] == pytest.approx((high[0] - low[1]) / (high[0] - low[0]) * 100)
    assert len(spans) == 16 and len(overlaps) == 15


def test_margin_from_either_edge_and_outside():
    low, high = fit.band_edges(KNOWN, 1.8)
    width = high[5] - low[5]
    assert fit.margin_pct(KNOWN, 1.8, 5, low[5] + 0.1 * width) == pytest.approx(10)
    assert fit.margin_pct(KNOWN, 1.8, 5, high[5] - 0.2 * width) == pytest.approx(20)
    assert fit.margin_pct(KNOWN, 1.8, 5, high[5] + 0.1 * width) == pytest.approx(-10)
    assert fit.margin_pct(KNOWN, 1.8, 5, low[5] - 0.3 * width) == pytest.approx(-30)


# Transistor waveforms

def test_frequency_of_a_held_oscillation(tmp_path):
    write_sine(tmp_path / "point_0.txt", 900e6, 1.2)
    values = fit.frequencies(str(tmp_path), [("fit", 0, 0.0, 1.8)])
    assert values[0] == pytest.approx(900.0, rel=1e-3)


def test_a_dying_point_fails(tmp_path):
    write_sine(tmp_path / "point_0.txt", 900e6, 1.2, growth=-1e8)
    with pytest.raises(fit.FitError):
        fit.frequencies(str(tmp_path), [("fit", 0, 0.0, 1.8)])


def test_a_missing_point_fails(tmp_path):
    with pytest.raises(fit.measure.MeasureError):
        fit.frequencies(str(tmp_path), [("fit", 0, 0.0, 1.8)])


# Search output

def test_search_lines_are_read_in_order():
    text = ("search target_mhz=900.000 count=1800 code=5 range_error=0 cycles=3192\n"
            "search target_mhz=600.000 count=1200 code=0 range_error=1 cycles=3194\n")
    assert fit.parse_search(text, (900.0, 600.0)) == [(900.0, 5, 0), (600.0, 0, 1)]


def test_a_garbled_or_missing_search_line_fails():
    with pytest.raises(fit.FitError):
        fit.parse_search("search target_mhz=900.000 code=5\n", (900.0,))
    with pytest.raises(fit.FitError):
        fit.parse_search("search target_mhz=900.000 count=1800 code=5 range_error=0 cycles=3192\n", (900.0, 600.0))


# The SystemVerilog model and the fit's equations

def test_systemverilog_model_matches_the_equations(tmp_path):
    binary = tmp_path / "model.vvp"
    overrides = [f"-Pmodel_frequency_tb.{name.upper()}={value:.9g}" for name, value in zip(fit.NAMES, KNOWN)]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides,
                    os.path.join(ROOT, "model", "plavix_vco_model.sv"),
                    os.path.join(HERE, "cases", "model_frequency_tb.sv")], check=True)
    points = [(0, 0.0, 1.8), (7, 0.5, 1.71), (15, 1.0, 1.98), (3, 0.25, 1.62)]
    (tmp_path / "points.txt").write_text("".join(f"{c} {f} {s}\n" for c, f, s in points))
    ran = subprocess.run(["vvp", "-n", str(binary), f"+points={tmp_path / 'points.txt'}"],
                         capture_output=True, text=True, check=True)
    lines = [line for line in ran.stdout.splitlines() if line.startswith("point ")]
    assert len(lines) == len(points)
    for (code, frac, supply), line in zip(points, lines):
        divided = float(line.rsplit("=", 1)[1])
        expected = fit.frequency_mhz(KNOWN, code, frac, supply) / 8
        assert divided == pytest.approx(expected, abs=0.15)
