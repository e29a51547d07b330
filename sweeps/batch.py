"""Shared sweep settings and ngspice batch runs"""

import os
import re
import subprocess

CORNERS = ("typical", "slow", "slow_cold", "fast")

# (lpin, lshared): the four ends of the integrator's range, the tied pins and the bench default
DEFAULT_GROUND = ("5p", "1p")
GROUNDS = (("0.1p", "0.1p"), ("0.1p", "2p"), ("10p", "0.1p"), ("10p", "2p"), ("2p", "3p"), DEFAULT_GROUND)

# A missing vector only warns and ngspice still exits 0, so it counts as a failure here.
FAILURE = re.compile(r"^\s*error\b|simulation interrupted|is not available|no such vector|measure.*failed", re.IGNORECASE)


def run_ngspice(folder, deck="run.sp"):
    """Run deck in folder on one thread, log to run.log, and return the failure lines (empty when it ran)."""
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        completed = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if completed.returncode != 0:
        failures.insert(0, f"ngspice exit {completed.returncode}")
    return failures
