"""Gain switching tests"""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from elavo import MeasurementError
from elavo.gain_switch import measure, read_waveforms

F0 = 60e9
VDDL = 1.2
RELEASE = 1.0e-9
FIRST = 30.0e-9
SECOND = 55.0e-9
STOP = 78.0e-9
READY = 20.0e-9
HIGH = 0.065
LOW = HIGH / 10.0 ** (15.0 / 20.0)
BAND_DB = 1.0


def logic_edge(time, at, rising, width=0.1e-9):
    """A logic level that ramps between 0 and VDDL around at."""
    ramp = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return VDDL * (ramp if rising else 1.0 - ramp)


def settle_answer(tau, rising):
    """Time for an exponential approach between HIGH and LOW to enter the 1 dB band."""
    band = 10.0 ** (BAND_DB / 20.0)
    if rising:
        return tau * math.log((HIGH - LOW) / (LOW * (band - 1.0)))
    return tau * math.log((HIGH - LOW) / (HIGH * (1.0 - 1.0 / band)))


def synthetic(path, tau_low=1.5e-9, tau_high=0.7e-9, first=FIRST, second=SECOND, unknown_at=None,
              ready=READY, dip_at=None, samples_per_period=32, seed=11):
    """Write a switching run: a tone that steps down at first and back at second, on a jittered grid."""
    generator = np.random.default_rng(seed)
    step = 1.0 / F0 / samples_per_period
    time = np.arange(0.0, STOP, step)
    time[1:-1] += generator.uniform(-0.3, 0.3, time.size - 2) * step

    # shape the amplitude with an exponential approach after each edge
    amplitude = np.full(time.size, HIGH)
    down = (time >= first) & (time < second)
    amplitude[down] = LOW + (HIGH - LOW) * np.exp(-(time[down] - first) / tau_low)
    level = amplitude[down][-1] if np.any(down) else HIGH
    up = time >= second
    amplitude[up] = HIGH - (HIGH - level) * np.exp(-(time[up] - second) / tau_high)
    if dip_at is not None:
        amplitude[np.abs(time - dip_at) < 0.1e-9] *= 0.5

    # add a DC offset and a second harmonic that the measurement must reject
    phase = 2.0 * math.pi * F0 * time
    rfout = 0.01 + amplitude * np.sin(phase + 0.4) + 0.1 * amplitude * np.sin(2.0 * phase)
    gain_low = logic_edge(time, first, True) * (time < (first + second) / 2.0) + logic_edge(time, second, False) * (time >= (first + second) / 2.0)
    gain_ready = logic_edge(time, RELEASE + ready, True)
    gain_ready = np.where((time >= first) & (time < second), logic_edge(time, first + ready, True), gain_ready)
    gain_ready = np.where(time >= second, logic_edge(time, second + ready, True), gain_ready)
    unknown = np.zeros(time.size)
    if unknown_at is not None:
        unknown = logic_edge(time, unknown_at, True)
    rst_n = logic_edge(time, RELEASE, True)
    vddl = np.full(time.size, VDDL)

    columns = np.column_stack((time, rfout, gain_low, gain_ready, unknown, rst_n, vddl))
    header = "time v(rfout) v(gain_low) v(gain_ready) v(unknown) v(rst_n) v(vddl)"
    np.savetxt(path, columns, fmt="% .9e", header=header, comments=" ")
    return path


def result_of(path):
    return measure(path, read_waveforms(path), F0, 2e-9, BAND_DB)


def test_known_step(tmp_path):
    result = result_of(synthetic(tmp_path / "step.txt"))
    assert result.step_db == pytest.approx(15.0, abs=0.02)
    assert result.high == pytest.approx(HIGH, rel=0.005)
    assert result.low == pytest.approx(LOW, rel=0.005)
    assert [edge.rising for edge in result.edges] == [True, False]


def test_known_settling_and_ready(tmp_path):
    result = result_of(synthetic(tmp_path / "settle.txt", tau_low=1.5e-9, tau_high=0.7e-9))
    down, up = result.edges
    assert down.settle == pytest.approx(settle_answer(1.5e-9, True), abs=0.05e-9)
    assert up.settle == pytest.approx(settle_answer(0.7e-9, False), abs=0.05e-9)
    assert result.settle == pytest.approx(down.settle)
    assert result.ready == pytest.approx(READY, abs=0.01e-9)


def test_swapped_edges(tmp_path):
    # The slower edge is now the return to high gain.
    result = result_of(synthetic(tmp_path / "swapped.txt", tau_low=0.4e-9, tau_high=3.0e-9))
    assert result.settle == pytest.approx(settle_answer(3.0e-9, False), abs=0.05e-9)
    assert result.settle == pytest.approx(result.edges[1].settle)
    assert result.step_db == pytest.approx(15.0, abs=0.02)


def test_unknown_during_reset_passes(tmp_path):
    path = synthetic(tmp_path / "reset.txt")
    lines = path.read_text().splitlines()
    for index in range(1, 40):
        fields = lines[index].split()
        fields[4] = f"{VDDL: .9e}"
        lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert result_of(path).step_db == pytest.approx(15.0, abs=0.02)


def test_unknown_after_reset_fails(tmp_path):
    with pytest.raises(MeasurementError, match="controller port is unknown at 40.0"):
        result_of(synthetic(tmp_path / "unknown.txt", unknown_at=40e-9))


def test_unsettled_state_fails(tmp_path):
    with pytest.raises(MeasurementError, match="still 1 dB off its level in the settled part after the edge at 30"):
        result_of(synthetic(tmp_path / "dip.txt", dip_at=53.9e-9))


def test_drifting_state_fails(tmp_path):
    with pytest.raises(MeasurementError, match="drifts 0.4.* dB across the settled part after the edge at 30"):
        result_of(synthetic(tmp_path / "drift.txt", tau_low=12e-9))


def test_late_ready_fails(tmp_path):
    with pytest.raises(MeasurementError, match="gain_ready does not rise after the edge at 30"):
        result_of(synthetic(tmp_path / "late.txt", ready=26e-9))


def test_one_edge_fails(tmp_path):
    with pytest.raises(MeasurementError, match="changes 1 times after reset"):
        result_of(synthetic(tmp_path / "one.txt", second=STOP + 1e-9))


def test_sparse_samples_fail(tmp_path):
    with pytest.raises(MeasurementError, match="largest time step"):
        result_of(synthetic(tmp_path / "sparse.txt", samples_per_period=10))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:10] + [lines[10].replace("e-", "x-", 1)] + lines[11:], "not a number"),
        (lambda lines: lines[:10] + [lines[10].rsplit(None, 1)[0]] + lines[11:], "6 fields, expected 7"),
        (lambda lines: [lines[0].replace("v(unknown)", "v(flag)")] + lines[1:], "header is"),
        (lambda lines: lines[1:], "header is"),
        (lambda lines: [], "empty file"),
    ],
    ids=["bad-number", "short-row", "wrong-vector", "no-header", "empty"],
)
def test_garbled_file_fails(tmp_path, change, message):
    path = synthetic(tmp_path / "garbled.txt")
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        result_of(path)


def run_post(path):
    print(f"running elavo.gain_switch on {path}", file=sys.stderr)
    return subprocess.run([sys.executable, "-m", "elavo.gain_switch", str(path), "--f0", "60e9"], cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    completed = run_post(synthetic(tmp_path / "cli.txt"))
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert list(figures) == ["step_db", "high_dbm", "low_dbm", "settle_ns", "ready_ns", "ready_margin_ns"]
    assert float(figures["step_db"]) == pytest.approx(15.0, abs=0.02)
    assert float(figures["ready_margin_ns"]) == pytest.approx(float(figures["ready_ns"]) - float(figures["settle_ns"]), abs=1e-4)


def test_command_line_fails_on_unknown(tmp_path):
    completed = run_post(synthetic(tmp_path / "cli_unknown.txt", unknown_at=40e-9))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "controller port is unknown" in completed.stderr


def test_missing_file_fails(tmp_path):
    completed = run_post(tmp_path / "absent.txt")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "absent.txt: data file not found" in completed.stderr


def parameter(pattern, text, source):
    match = re.search(pattern, text, re.MULTILINE)
    if match is None:
        raise AssertionError(f"{source} does not match '{pattern}'")
    return int(match.group(1))


def test_deck_counts_equal_the_controller():
    rtl = (ROOT / "rtl" / "lna_gain_ctrl.sv").read_text()
    deck = (ROOT / "benches" / "gain_switch.sp").read_text()
    for name in ("dwell", "settle"):
        assert parameter(rf"^\.param .*\b{name}=(\d+)", deck, "gain_switch.sp") == parameter(
            rf"parameter int {name.upper()} = (\d+)", rtl, "lna_gain_ctrl.sv"
        )


def bench_on_stand_in(tmp_path, rtl_text):
    """Run the switching bench around the stand-in amplifier with the given controller and return the post's run."""
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; the switching bench cannot run")
    rtl = tmp_path / "lna_gain_ctrl.sv"
    rtl.write_text(rtl_text)
    image = tmp_path / "build" / "logic" / "lna_gain_ctrl_cosim.vvp"
    image.parent.mkdir(parents=True)
    print(f"compiling the controller into {image}", file=sys.stderr)
    subprocess.run(
        ["iverilog", "-g2012", "-s", "lna_gain_ctrl_cosim", "-o", str(image), str(ROOT / "benches" / "logic" / "lna_gain_ctrl_cosim.sv"), str(rtl)],
        check=True,
    )

    # assemble the deck as signoff would, with the stand-in for the cells
    lines = (ROOT / "benches" / "gain_switch.sp").read_text().splitlines()
    deck = [lines[0], f".include {CASES / 'gain_switch_stand_in.sp'}", ".param vdd=2 vddl=1.2 rdc=0.525"]
    for line in lines[1:]:
        if line.lower().startswith(".include ../cells"):
            continue
        if line.lower().startswith(".include fixture.sp"):
            line = f".include {ROOT / 'benches' / 'fixture.sp'}"
        deck.append(line.replace("$ROOT", str(tmp_path)))
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    print(f"running ngspice on {path}", file=sys.stderr)
    completed = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    return run_post(tmp_path / "gain_switch.txt")


def test_bench_on_stand_in(tmp_path):
    completed = bench_on_stand_in(tmp_path, (ROOT / "rtl" / "lna_gain_ctrl.sv").read_text())
    assert completed.returncode == 0, completed.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in completed.stdout.splitlines())}
    settle = parameter(r"^\.param .*\bsettle=(\d+)", (ROOT / "benches" / "gain_switch.sp").read_text(), "gain_switch.sp")
    assert figures["step_db"] == pytest.approx(20.0 * math.log10(5.0), abs=0.02)
    assert figures["settle_ns"] < 0.2
    assert figures["ready_ns"] == pytest.approx(settle * 5.0, abs=0.05)


def test_bench_fails_on_an_unreset_output(tmp_path):
    rtl = (ROOT / "rtl" / "lna_gain_ctrl.sv").read_text()
    reset = "            gain_low   <= 1'b0;\n            gain_ready <= 1'b0;\n"
    assert reset in rtl
    completed = bench_on_stand_in(tmp_path, rtl.replace(reset, "            gain_low   <= 1'b0;\n"))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "controller port is unknown" in completed.stderr
