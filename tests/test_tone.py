# Tone check tests

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
import tone  # noqa: E402

CARRIER_HZ = 812.345e6
START = 0.2e-6
STOP = 2.2e-6


def carrier(beta, amplitude=0.4, am=0.0, step=7e-12):
    time = np.arange(0.0, STOP, step)
    envelope = amplitude * (1.0 + am * np.cos(2 * math.pi * tone.TONE_HZ * time))
    phase = 2 * math.pi * CARRIER_HZ * time + beta * np.sin(2 * math.pi * tone.TONE_HZ * time)
    return time, envelope * np.sin(phase)


# Sidebands

def test_fm_sidebands_read_beta_over_two():
    time, signal = carrier(0.05)
    found, lower, upper = tone.sidebands(time, signal, start=START, stop=STOP)
    assert found == pytest.approx(CARRIER_HZ, abs=0.6e6)
    assert lower == pytest.approx(20 * math.log10(0.025), abs=0.05)
    assert upper == pytest.approx(20 * math.log10(0.025), abs=0.05)


def test_am_alone_gives_sidebands_of_half_its_index():
    time, signal = carrier(0.0, am=0.02)
    _, lower, upper = tone.sidebands(time, signal, start=START, stop=STOP)
    assert lower == pytest.approx(20 * math.log10(0.01), abs=0.05)
    assert upper == pytest.approx(20 * math.log10(0.01), abs=0.05)


def test_deviation_from_zero_crossings():
    time, signal = carrier(0.05)
    assert tone.deviation(time, signal, start=START, stop=STOP) == pytest.approx(0.05 * tone.TONE_HZ, rel=0.01)


def test_too_few_cycles_fail():
    time, signal = carrier(0.05)
    with pytest.raises(measure.MeasureError):
        tone.deviation(time, signal, start=START, stop=START + 50e-9)


# Tone on vq and the estimate

def test_tone_amplitude_by_correlation():
    time = np.arange(0.0, STOP, 10e-12)
    node = 0.7 + 130e-6 * np.sin(2 * math.pi * tone.TONE_HZ * time + 0.3) + 1e-6 * time / STOP
    assert tone.tone_amplitude(time, node, start=START, stop=STOP) == pytest.approx(130e-6, rel=0.01)


def test_predicted_level_is_narrowband_fm():
    assert tone.predicted_dbc(4e9, 125e-6) == pytest.approx(20 * math.log10(0.05), abs=1e-9)


def test_figure_is_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("noise: a line\ndf_dvq_mhz_per_v = 3712.5\n")
    assert tone.read_figure(str(path), "df_dvq_mhz_per_v") == pytest.approx(3712.5)
    with pytest.raises(measure.MeasureError):
        tone.read_figure(str(path), "kvco_mhz_per_v")
