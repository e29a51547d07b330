"""Compression tests"""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, deck_text, run_ngspice
from elavo import MeasurementError
from elavo.p1db import compression, read_wrdata, steps

F0 = 60e9
STEP_S = 100e-12
RS = RL = 50.0
A1 = 10.0


def cubic_answer(a3):
    """Available power (dBm) where a1 x - a3 x^3 behind a matched 50 ohm input falls 1 dB."""
    amplitude_squared = 4.0 / 3.0 * A1 / a3 * (1.0 - 10.0 ** (-1.0 / 20.0))
    return 10.0 * math.log10(amplitude_squared / (2.0 * RS) / 1e-3)


def synthetic(path, levels_dbm, limiter, samples_per_period=40, seed=7):
    """Write a stepped tone through a limiter, on a jittered time grid and with settling at each step."""
    generator = np.random.default_rng(seed)
    period = 1.0 / F0
    count = int(round(len(levels_dbm) * STEP_S / period * samples_per_period))
    base = np.linspace(0.0, len(levels_dbm) * STEP_S, count + 1)
    jitter = generator.uniform(-0.3, 0.3, base.size) * period / samples_per_period
    jitter[0] = jitter[-1] = 0.0
    time = base + jitter
    step = np.minimum((time // STEP_S).astype(int), len(levels_dbm) - 1)
    amplitude = np.sqrt(8.0 * RS * 1e-3 * 10.0 ** (np.asarray(levels_dbm)[step] / 10.0))
    emf = amplitude * np.sin(2.0 * math.pi * F0 * time)

    # Add a decaying ring at each step start that must be skipped
    since = time - step * STEP_S
    ring = 0.5 * amplitude * np.exp(-since / (STEP_S / 20.0)) * np.cos(2.0 * math.pi * 0.37 * F0 * time)
    output = limiter((emf + ring) / 2.0)
    lines = [" time            v(emf)          v(rfout)"]
    lines += [f" {t: .8e}  {e: .8e}  {o: .8e}" for t, e, o in zip(time, emf, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path, **options):
    time, emf, output = read_wrdata(path)
    sweep = steps(path, time, emf, output, F0, STEP_S, RS, RL, options.get("cycles", 4))
    return compression(path, sweep)


@pytest.mark.parametrize("a3", [3633.6, 900.0])
def test_cubic_limiter(tmp_path, a3):
    answer = cubic_answer(a3)
    levels = np.arange(answer - 20.0, answer + 4.0, 0.5)
    path = synthetic(tmp_path / "cubic.txt", levels, lambda x: A1 * x - a3 * x ** 3)
    gain, point = measure(path)
    assert gain == pytest.approx(20.0 * math.log10(A1), abs=0.02)
    assert point == pytest.approx(answer, abs=0.1)


def test_tanh_limiter(tmp_path):
    vsat = 0.3
    levels = np.arange(-45.0, -15.0, 0.5)
    path = synthetic(tmp_path / "tanh.txt", levels, lambda x: vsat * np.tanh(A1 * x / vsat))
    grid = np.linspace(0.0, 2.0 * math.pi, 4001)[:-1]

    def drop(level):
        amplitude = math.sqrt(2.0 * RS * 1e-3 * 10.0 ** (level / 10.0))
        out = vsat * np.tanh(A1 * amplitude * np.sin(grid) / vsat)
        return 20.0 * math.log10(2.0 * np.mean(out * np.sin(grid)) / (A1 * amplitude))

    # Bisect for the exact 1 dB point of the tanh
    low, high = -40.0, -10.0
    for _ in range(60):
        middle = (low + high) / 2.0
        low, high = (middle, high) if drop(middle) > -1.0 else (low, middle)
    gain, point = measure(path)
    assert gain == pytest.approx(20.0, abs=0.02)
    assert point == pytest.approx(low, abs=0.1)


def test_ngspice_cubic_deck(tmp_path):
    path = run_ngspice(deck_text("p1db_cubic.sp"), tmp_path, "p1db.txt")
    gain, point = measure(path)
    assert gain == pytest.approx(20.0, abs=0.02)
    assert point == pytest.approx(cubic_answer(3633.6), abs=0.1)


@pytest.mark.parametrize(
    "log, message",
    [
        ("power steps of 100e-12 s\n", None),
        ("other lines\n", "0 lines 'power steps of T s'"),
        ("power steps of 100e-12 s\npower steps of 100e-12 s\n", "2 lines 'power steps of T s'"),
        ("power steps of 1OO s\n", "garbled line"),
        ("power steps of -1e-9 s\n", "garbled line"),
    ],
    ids=["found", "missing", "twice", "garbled", "negative"],
)
def test_step_from_the_run_log(tmp_path, log, message):
    answer = cubic_answer(3633.6)
    path = synthetic(tmp_path / "log.txt", np.arange(answer - 20.0, answer + 4.0, 1.0), lambda x: A1 * x - 3633.6 * x ** 3)
    (tmp_path / "run.log").write_text(log)
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.p1db", str(path), "--f0", "60e9", "--log", str(tmp_path / "run.log")],
        cwd=ROOT, capture_output=True, text=True,
    )
    if message is None:
        assert completed.returncode == 0, completed.stderr
        assert float(completed.stdout.split(" = ")[1]) == pytest.approx(answer, abs=0.15)
    else:
        assert completed.returncode != 0
        assert completed.stdout == ""
        assert message in completed.stderr


def test_step_from_the_log_is_used(tmp_path):
    answer = cubic_answer(3633.6)
    path = synthetic(tmp_path / "long.txt", np.arange(answer - 20.0, answer + 4.0, 1.0), lambda x: A1 * x - 3633.6 * x ** 3)
    (tmp_path / "run.log").write_text("power steps of 700e-12 s\n")
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.p1db", str(path), "--f0", "60e9", "--log", str(tmp_path / "run.log")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "not a whole number of 7e-10 s steps" in completed.stderr


def test_command_line(tmp_path):
    answer = cubic_answer(3633.6)
    path = synthetic(tmp_path / "cli.txt", np.arange(answer - 20.0, answer + 4.0, 1.0), lambda x: A1 * x - 3633.6 * x ** 3)
    table = tmp_path / "table.txt"
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.p1db", str(path), "--f0", "60e9", "--step-s", "100e-12",
         "--rs", "50", "--rl", "50", "--table", str(table)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ip1db_dbm = ")
    assert float(lines[0].split(" = ")[1]) == pytest.approx(answer, abs=0.15)
    assert "small-signal gain" in table.read_text()


def test_no_compression_fails(tmp_path):
    path = synthetic(tmp_path / "linear.txt", np.arange(-40.0, -20.0, 1.0), lambda x: A1 * x)
    with pytest.raises(MeasurementError, match="never 1 dB"):
        measure(path)


def test_sweep_starting_in_compression_fails(tmp_path):
    answer = cubic_answer(3633.6)
    path = synthetic(tmp_path / "late.txt", np.arange(answer - 4.0, answer + 4.0, 1.0), lambda x: A1 * x - 3633.6 * x ** 3)
    with pytest.raises(MeasurementError, match="does not start in the small-signal region"):
        measure(path)


def test_sparse_step_fails(tmp_path):
    path = synthetic(tmp_path / "sparse.txt", np.arange(-40.0, -20.0, 1.0), lambda x: A1 * x, samples_per_period=8)
    with pytest.raises(MeasurementError, match="step 1 has .* samples"):
        measure(path)


def test_window_longer_than_step_fails(tmp_path):
    path = synthetic(tmp_path / "long.txt", np.arange(-40.0, -20.0, 1.0), lambda x: A1 * x)
    with pytest.raises(MeasurementError, match="do not fit in a step"):
        measure(path, cycles=7)


def test_partial_last_step_fails(tmp_path):
    path = synthetic(tmp_path / "partial.txt", np.arange(-40.0, -20.0, 1.0), lambda x: A1 * x)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) - 500]) + "\n")
    with pytest.raises(MeasurementError, match="not a whole number of"):
        measure(path)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:10] + [lines[10].replace("e-", "x-", 1)] + lines[11:], "not a number"),
        (lambda lines: lines[:10] + [lines[10].rsplit(None, 1)[0]] + lines[11:], "2 fields, expected 3"),
        (lambda lines: [" time v(emf) v(out)"] + lines[1:], "header is"),
        (lambda lines: lines[1:], "header is"),
        (lambda lines: lines[:10] + [lines[12], lines[11]] + lines[13:], "time does not rise"),
        (lambda lines: lines[:2], "fewer than two data rows"),
        (lambda lines: [], "empty file"),
    ],
    ids=["bad-number", "short-row", "wrong-vector", "no-header", "time-order", "one-row", "empty"],
)
def test_garbled_file_fails(tmp_path, change, message):
    path = synthetic(tmp_path / "garbled.txt", np.arange(-40.0, -20.0, 1.0), lambda x: A1 * x)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        measure(path)


def test_missing_file_fails(tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.p1db", str(tmp_path / "absent.txt"), "--f0", "60e9", "--step-s", "100e-12"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "absent.txt: data file not found" in completed.stderr


def bench_on_stand_in(tmp_path, steps):
    """Run the compression bench around the stand-in amplifier and return what it printed."""
    lines = (ROOT / "benches" / "p1db.sp").read_text().splitlines()
    deck = [lines[0], f".include {CASES / 'p1db_stand_in.sp'}", ".param vdd=2 ibias1=0.375m ibias2=0.7m rdc=0.525"]
    deck += [line for line in lines[1:] if not line.lower().startswith(".include")]

    # Shorten the sweep as signoff's --at would, with a .param after the deck's own
    end = deck.index(".end")
    deck[end:end] = [f".param steps={steps}"]
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH; the tests that simulate cannot run")
    print(f"running ngspice on {path}", file=sys.stderr)
    completed = subprocess.run([executable, "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    return completed.stdout


def test_bench_finds_the_vce_peak(tmp_path):
    output = bench_on_stand_in(tmp_path, steps=8)
    figures = [line for line in output.splitlines() if line.startswith("vce_peak_max_v = ")]
    assert len(figures) == 1
    assert float(figures[0].split(" = ")[1]) == pytest.approx(1.3, abs=1e-3)
    assert "highest Vce peak on q2b with -33 dBm available" in output
    assert re.search(r"^q4a peaks at 1\.2\d* V with -31 dBm available$", output, re.MULTILINE)
    assert re.search(r"^qr2 peaks at 0\.85\d* V with", output, re.MULTILINE)
    time, _, _ = read_wrdata(tmp_path / "p1db.txt")
    assert time[-1] == pytest.approx(8e-9)
