"""Runs a bench's post script on a folder as the sign-off does, and reads the figures it prints."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, folder, *arguments, environment=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **(environment or {}))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *arguments],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return result.returncode, figures
