"""Runs a measurement script as signoff runs a bench's post command: python3 -m measure.NAME
from the project's root, with SIGNOFF_DIR naming the run folder that holds the record."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def run_measure(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", f"measure.{name}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
