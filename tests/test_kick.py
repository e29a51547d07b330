"""Residue and ring frequency after a kick"""

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from elavo import MeasurementError
from elavo.kick import figures
from elavo.p1db import read_wrdata

RING_HZ = 243e9
STOP_S = 3e-9


def ring(path, decay_s=None, amplitude=1e-2, stop=STOP_S, seed=5):
    """Write a kick run: a ring that starts at 10 ps on a jittered 0.1 ps grid, dying with decay_s if given."""
    generator = np.random.default_rng(seed)
    step = 0.1e-12
    time = np.arange(0.0, stop + step / 2, step)
    time[1:-1] += generator.uniform(-0.3, 0.3, time.size - 2) * step

    # shape the ring with an offset that the measurement must ignore
    started = np.clip(time - 10e-12, 0.0, None)
    envelope = amplitude * (time > 10e-12)
    if decay_s is not None:
        envelope = envelope * np.exp(-started / decay_s)
    rfout = 0.02 + envelope * np.sin(2.0 * math.pi * RING_HZ * started)

    np.savetxt(path, np.column_stack((time, rfout)), fmt="% .10e", header="time v(rfout)", comments=" ")
    return path


def result_of(path):
    return figures(path, *read_wrdata(path, columns=("v(rfout)",)))


def run_post(path):
    print(f"running elavo.kick on {path}", file=sys.stderr)
    return subprocess.run([sys.executable, "-m", "elavo.kick", str(path)], cwd=ROOT, capture_output=True, text=True)


def test_decaying_ring(tmp_path):
    result = result_of(ring(tmp_path / "decaying.txt", decay_s=0.2e-9))
    expected = 20.0 * math.log10(math.exp(-2.4e-9 / 0.2e-9))
    assert result["residue_db"] < -80
    assert result["residue_db"] == pytest.approx(expected, abs=1.0)


def test_sustained_ring(tmp_path):
    result = result_of(ring(tmp_path / "sustained.txt"))
    assert result["residue_db"] == pytest.approx(0.0, abs=0.1)
    assert result["ring_ghz"] == pytest.approx(RING_HZ / 1e9, abs=0.7)


def test_growing_ring(tmp_path):
    result = result_of(ring(tmp_path / "growing.txt", decay_s=-2e-9))
    expected = 20.0 * math.log10(math.exp(2.4e-9 / 2e-9))
    assert result["residue_db"] == pytest.approx(expected, abs=1.0)


def test_command_line(tmp_path):
    completed = run_post(ring(tmp_path / "cli.txt"))
    assert completed.returncode == 0, completed.stderr
    printed = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert list(printed) == ["residue_db", "ring_ghz"]
    assert float(printed["ring_ghz"]) == pytest.approx(RING_HZ / 1e9, abs=0.7)


def test_missing_file_fails(tmp_path):
    completed = run_post(tmp_path / "absent.txt")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "absent.txt: data file not found" in completed.stderr


def test_short_record_fails():
    completed = run_post(CASES / "kick_short.txt")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "do not cover 0.02 to 2.9 ns" in completed.stderr


def test_late_start_fails(tmp_path):
    path = ring(tmp_path / "late.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[400:]) + "\n")
    with pytest.raises(MeasurementError, match="do not cover"):
        result_of(path)


def test_still_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not move"):
        result_of(ring(tmp_path / "still.txt", amplitude=0.0))


def test_garbled_file_fails(tmp_path):
    path = ring(tmp_path / "garbled.txt")
    path.write_text(path.read_text().replace("e-12", "e-1x", 1))
    completed = run_post(path)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "a field is not a number" in completed.stderr
