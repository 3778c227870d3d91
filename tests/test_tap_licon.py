# Tap contact check

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "layout", "tap_licon.drc")
CASES = os.path.join(ROOT, "tests", "cases", "tap_cases.rb")


def klayout(script, **values):
    command = ["klayout", "-b", "-r", script]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tap_cases")
    result = klayout(CASES, out=folder)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("name", ["contacted", "gate_both_ends"])
def test_contacted_taps_pass(cases, name):
    result = klayout(CHECK, gds=cases / f"{name}.gds")
    assert result.returncode == 0, result.stderr
    assert "0 without licon" in result.stdout


@pytest.mark.parametrize("name", ["bare", "gate_one_end"])
def test_bare_tap_fails(cases, name):
    result = klayout(CHECK, gds=cases / f"{name}.gds")
    assert result.returncode != 0
    assert "1 tap pieces without licon" in result.stdout + result.stderr


def test_layout_without_taps_fails(cases):
    result = klayout(CHECK, gds=cases / "no_tap.gds")
    assert result.returncode != 0
    assert "holds no tap shapes" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = klayout(CHECK, gds=tmp_path / "missing.gds")
    assert result.returncode != 0
    assert "not found" in result.stderr
