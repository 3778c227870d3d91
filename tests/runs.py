# Shared test helpers for the measure scripts

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
MEASURE = os.path.join(HERE, "..", "benches", "measure.py")


def figures(text):
    """Figures that a measure printed as 'name = value' lines."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def run_measure(bench, folder):
    """Run benches/measure.py on one bench's run folder, as signoff's post command does."""
    return subprocess.run([sys.executable, MEASURE, bench], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)
