"""Band and stability figures of the sp bench"""

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, sweep_frequencies, write_s2p
from elavo import MeasurementError
from elavo.sp import figures
from elavo.stability import mu
from elavo.touchstone import read_s2p


def reference_k(s):
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def build(frequency, rising):
    """A network whose band values ramp up (or down) across 57 to 64 GHz, with worse values just outside."""
    count = len(frequency)
    s = np.zeros((count, 2, 2), dtype=complex)
    band = (frequency >= 57e9) & (frequency <= 64e9)
    ramp = np.linspace(0.0, 1.0, np.count_nonzero(band))
    if not rising:
        ramp = ramp[::-1]
    s[:, 0, 0] = 0.1
    s[:, 1, 1] = 0.1j
    s[:, 1, 0] = 10.0
    s[band, 0, 0] = 0.2 + 0.1 * ramp
    s[band, 1, 1] = 1j * (0.25 + 0.1 * ramp)
    s[band, 1, 0] = -(5.0 + 3.0 * ramp)

    # Place worse values just outside the band
    below = int(np.argmin(abs(frequency - 56e9)))
    above = int(np.argmin(abs(frequency - 65e9)))
    s[below, 0, 0], s[above, 1, 1] = 0.9, 0.9j
    s[[below, above], 1, 0] = 1.0

    # Ramp the reverse gain across the whole sweep
    sweep = np.linspace(0.0, 1.0, count)
    if not rising:
        sweep = sweep[::-1]
    s[:, 0, 1] = 0.001 + 0.02 * sweep
    return s


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_worst_values_in_both_orders(tmp_path, rising):
    frequency = sweep_frequencies()
    s = build(frequency, rising)
    result = figures(read_s2p(write_s2p(tmp_path / "ramp.s2p", frequency, s), points=120))
    assert result["s21_min_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-4)
    assert result["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert result["s22_max_db"] == pytest.approx(20 * np.log10(0.35), abs=1e-4)
    k = reference_k(s)
    delta = abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    assert result["k_min"] == pytest.approx(k.min(), rel=1e-5)
    assert result["delta_max"] == pytest.approx(delta.max(), rel=1e-5)
    assert k.argmin() == delta.argmax() == (119 if rising else 0)


def test_centre_point_is_used(tmp_path):
    frequency = sweep_frequencies()
    s = build(frequency, True)
    s[59, 1, 0] = 4.0
    result = figures(read_s2p(write_s2p(tmp_path / "centre.s2p", frequency, s)))
    assert frequency[59] == 60e9
    assert result["s21_60_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-4)
    assert result["s21_min_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-4)


def test_missing_centre_point_fails(tmp_path):
    frequency = np.linspace(1e9, 120e9, 100)
    s = build(frequency, True)
    with pytest.raises(MeasurementError, match="no data point at exactly 60 GHz"):
        figures(read_s2p(write_s2p(tmp_path / "offgrid.s2p", frequency, s)))


def test_band_edges_count(tmp_path):
    frequency = sweep_frequencies()
    s = build(frequency, True)
    s[56, 0, 0] = 0.5
    s[63, 1, 1] = 0.6
    result = figures(read_s2p(write_s2p(tmp_path / "edges.s2p", frequency, s)))
    assert frequency[56] == 57e9 and frequency[63] == 64e9
    assert result["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)
    assert result["s22_max_db"] == pytest.approx(20 * np.log10(0.6), abs=1e-4)


def test_command_line_prints_figures(tmp_path):
    frequency = sweep_frequencies()
    path = write_s2p(tmp_path / "cli.s2p", frequency, build(frequency, False))
    table = tmp_path / "table.txt"
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.sp", str(path), "--table", str(table), "--points", "120"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert completed.returncode == 0, completed.stderr
    names = [line.split(" = ")[0] for line in completed.stdout.splitlines()]
    assert names == ["s21_60_db", "s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max", "s21_flatness_db"]
    for line in completed.stdout.splitlines():
        float(line.split(" = ")[1])
    rows = [line for line in table.read_text().splitlines() if line.strip()[:1].isdigit() and line.endswith("*")]
    assert len(rows) == 8


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_flatness_in_both_orders(tmp_path, rising):
    frequency = sweep_frequencies()
    result = figures(read_s2p(write_s2p(tmp_path / "ramp.s2p", frequency, build(frequency, rising))))
    assert result["s21_flatness_db"] == pytest.approx(20 * np.log10(8.0 / 5.0), abs=1e-4)


def step_command(tmp_path, low_s21, high_s21, high_frequency=None):
    frequency = sweep_frequencies()
    low = build(frequency, True)
    low[59, 1, 0] = low_s21
    high_frequency = np.array([59e9, 60e9, 61e9]) if high_frequency is None else high_frequency
    high = np.tile(np.array([[0.1, 0.01], [high_s21, 0.1]], dtype=complex), (len(high_frequency), 1, 1))
    low_path = write_s2p(tmp_path / "low.s2p", frequency, low)
    high_path = write_s2p(tmp_path / "high.s2p", high_frequency, high)
    return subprocess.run(
        [sys.executable, "-m", "elavo.sp", str(low_path), "--high", str(high_path)],
        cwd=ROOT, capture_output=True, text=True,
    )


@pytest.mark.parametrize("low_s21, high_s21", [(0.5, 9.0), (9.0, 0.5)], ids=["step-down", "step-up"])
def test_step_from_the_high_gain_state(tmp_path, low_s21, high_s21):
    completed = step_command(tmp_path, low_s21, high_s21)
    assert completed.returncode == 0, completed.stderr
    figures_printed = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(figures_printed["step_db"]) == pytest.approx(20 * np.log10(high_s21 / low_s21), abs=1e-4)


def test_step_needs_a_60_ghz_point(tmp_path):
    completed = step_command(tmp_path, 0.5, 9.0, np.array([59e9, 61e9]))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "high.s2p: no data point at exactly 60 GHz" in completed.stderr


def test_command_line_fails_on_bad_input(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0 0 1 0\n")
    completed = subprocess.run([sys.executable, "-m", "elavo.sp", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "bad.s2p:2: data line has 5 numbers" in completed.stderr


def wide_network(tmp_path):
    """The ramp network from 1 to 300 GHz with a dip of K at 200 GHz."""
    frequency = np.arange(1, 301) * 1e9
    s = build(frequency, True)
    s[199, 0, 0] = 0.95
    return s, write_s2p(tmp_path / "wide.s2p", frequency, s)


def test_sweep_sets_the_span_of_k(tmp_path):
    s, path = wide_network(tmp_path)
    network = read_s2p(path)
    k = reference_k(s)
    default = figures(network)
    wide = figures(network, (1e9, 300e9), with_mu=True)
    assert default["k_min"] == pytest.approx(k[:120].min(), rel=1e-5)
    assert wide["k_min"] == pytest.approx(k[199], rel=1e-5)
    assert wide["k_min"] < default["k_min"]
    assert wide["mu_min"] == pytest.approx(mu(s).min(), rel=1e-5)
    assert "mu_min" not in default


def test_sweep_must_be_covered(tmp_path):
    frequency = sweep_frequencies()
    network = read_s2p(write_s2p(tmp_path / "narrow.s2p", frequency, build(frequency, True)))
    with pytest.raises(MeasurementError, match="do not cover the sweep 1 to 300 GHz"):
        figures(network, (1e9, 300e9))


def sp_command(path, *options):
    return subprocess.run([sys.executable, "-m", "elavo.sp", str(path), *options], cwd=ROOT, capture_output=True, text=True)


def test_command_line_sweep(tmp_path):
    s, path = wide_network(tmp_path)
    k = reference_k(s)
    default = sp_command(path)
    wide = sp_command(path, "--sweep", "1", "300")
    assert default.returncode == 0, default.stderr
    assert wide.returncode == 0, wide.stderr
    default_figures = dict(line.split(" = ") for line in default.stdout.splitlines())
    wide_figures = dict(line.split(" = ") for line in wide.stdout.splitlines())
    assert "mu_min" not in default_figures
    assert list(wide_figures)[-1] == "mu_min"
    assert float(default_figures["k_min"]) == pytest.approx(k[:120].min(), rel=1e-5)
    assert float(wide_figures["k_min"]) == pytest.approx(k[199], rel=1e-5)
    assert "lowest K 0.4088 at 200 GHz" in wide.stderr


def test_command_line_sweep_must_rise(tmp_path):
    _, path = wide_network(tmp_path)
    completed = sp_command(path, "--sweep", "300", "1")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "--sweep needs 0 < LOW < HIGH" in completed.stderr
