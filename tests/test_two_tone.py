"""Two-tone intercept tests"""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from elavo import MeasurementError
from elavo import two_tone
from elavo.two_tone import (
    RECORD_S,
    RS,
    SAMPLE_S,
    SETTLE_S,
    STEP_S,
    TOLERANCES,
    TONE_DBM,
    TONE_HIGH_HZ,
    TONE_LOW_HZ,
    MAX_RECOVERIES,
    check_log,
    check_steps,
    intercept,
    measure,
    record_name,
    spectrum,
    tone_power,
)

A1 = 10.0
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def amplitude_at_input(tone_dbm):
    """Peak voltage of one tone at a matched 50 ohm input."""
    return math.sqrt(2.0 * RS * 1e-3 * 10.0 ** (tone_dbm / 10.0))


def cubic_iip3(a3, tone_dbm):
    """Intercept that a1 x - a3 x^3 shows at one level, the fundamental holding its compression of 9/4 a3 A^3."""
    amplitude = amplitude_at_input(tone_dbm)
    fundamental = A1 * amplitude - 2.25 * a3 * amplitude**3
    product = 0.75 * a3 * amplitude**3
    return tone_dbm + 10.0 * math.log10(fundamental / product)


def cubic_a3(iip3_dbm):
    """Cubic coefficient whose small-signal intercept is iip3_dbm."""
    return 4.0 / 3.0 * A1 / amplitude_at_input(iip3_dbm) ** 2


def write_record(path, tone_dbm, output, record_s=RECORD_S, low_hz=TONE_LOW_HZ, high_hz=TONE_HIGH_HZ):
    """Write a record as the deck does, the output a function of the input voltage, time and tone level."""
    count = int(round(record_s / SAMPLE_S))
    time = SETTLE_S + np.arange(count + 1) * SAMPLE_S
    peak = math.sqrt(8.0 * RS * 1e-3 * 10.0 ** (tone_dbm / 10.0))
    emf = peak * (np.sin(2.0 * math.pi * low_hz * time) + np.sin(2.0 * math.pi * high_hz * time))
    rows = np.column_stack((time, emf, output(emf / 2.0, time, tone_dbm)))
    np.savetxt(path, rows, fmt="%.10e", header=" time              v(emf)            v(rfout)", comments="")
    return path


def products(time, amplitude):
    return amplitude * (
        np.cos(2.0 * math.pi * (2.0 * TONE_LOW_HZ - TONE_HIGH_HZ) * time)
        + np.cos(2.0 * math.pi * (2.0 * TONE_HIGH_HZ - TONE_LOW_HZ) * time)
    )


def shift_time(line, offset):
    fields = line.split()
    return " ".join([f"{float(fields[0]) + offset:.10e}", *fields[1:]])


def records(folder, output, levels=TONE_DBM):
    print(f"writing records at {', '.join(f'{level:g}' for level in levels)} dBm", file=sys.stderr)
    return {level: write_record(folder / record_name(level), level, output) for level in levels}


def cubic(a3):
    return lambda x, time, tone_dbm: A1 * x - a3 * x**3


def ruled(slope, product_at_m36_dbm=-80.0):
    """Linear gain with products that rise at a set slope from a set level at -36 dBm a tone."""

    def output(x, time, tone_dbm):
        product_dbm = product_at_m36_dbm + slope * (tone_dbm + 36.0)
        return A1 * x + products(time, math.sqrt(2.0 * RS * 1e-3 * 10.0 ** (product_dbm / 10.0)))

    return output


# known answers


@pytest.mark.parametrize("iip3_dbm", [0.0, -10.0])
def test_cubic_intercept(tmp_path, iip3_dbm):
    a3 = cubic_a3(iip3_dbm)
    result = measure(records(tmp_path, cubic(a3)))
    assert result.iip3_dbm == pytest.approx(cubic_iip3(a3, TONE_DBM[1]), abs=0.01)
    assert result.iip3_dbm == pytest.approx(iip3_dbm, abs=0.3)
    assert result.im3_slope == pytest.approx(3.0, abs=0.005)
    high = result.levels[1]
    compression = 1.0 - 2.25 * a3 * amplitude_at_input(TONE_DBM[1]) ** 2 / A1
    assert high.gain_db == pytest.approx(20.0 + 20.0 * math.log10(compression), abs=0.005)
    assert high.pout_dbm["im3_low"] == pytest.approx(high.pout_dbm["im3_high"], abs=0.001)


def test_expanding_cubic_reads_the_same_products(tmp_path):
    a3 = cubic_a3(-10.0)
    result = measure(records(tmp_path, cubic(-a3)))
    amplitude = amplitude_at_input(TONE_DBM[1])
    expected = TONE_DBM[1] + 10.0 * math.log10((A1 * amplitude + 2.25 * a3 * amplitude**3) / (0.75 * a3 * amplitude**3))
    assert result.iip3_dbm == pytest.approx(expected, abs=0.01)
    assert result.iip3_dbm - cubic_iip3(a3, TONE_DBM[1]) > 0.2


def test_intercept_is_read_at_the_higher_level_in_either_order(tmp_path):
    a3 = cubic_a3(-14.0)
    written = records(tmp_path, cubic(a3))
    low_first = measure(dict(sorted(written.items())))
    high_first = measure(dict(sorted(written.items(), reverse=True)))
    high, low = cubic_iip3(a3, max(TONE_DBM)), cubic_iip3(a3, min(TONE_DBM))
    assert abs(high - low) > 0.2
    for result in (low_first, high_first):
        assert result.iip3_dbm == pytest.approx(high, abs=0.01)
        assert [level.tone_dbm for level in result.levels] == sorted(TONE_DBM)
        assert result.levels[0].iip3_dbm == pytest.approx(low, abs=0.01)


@pytest.mark.parametrize("slope", [2.8, 3.2])
def test_slope_near_three_passes(tmp_path, slope):
    result = measure(records(tmp_path, ruled(slope)))
    assert result.im3_slope == pytest.approx(slope, abs=0.005)


@pytest.mark.parametrize("slope", [2.0, 3.4, 5.0])
def test_slope_far_from_three_fails(tmp_path, slope):
    with pytest.raises(MeasurementError, match="not third-order"):
        measure(records(tmp_path, ruled(slope)))


def test_spectrum_reads_a_tone_and_dc():
    time = np.arange(1000) * 1e-12
    signal = 0.2 + 0.1 * np.cos(2.0 * math.pi * 50e9 * time)
    frequency, power = spectrum(time, signal, 50.0)
    assert tone_power(frequency, power, 50e9) == pytest.approx(10.0 * math.log10(0.1**2 / 100.0 / 1e-3), abs=1e-6)
    assert tone_power(frequency, power, 0.0) == pytest.approx(10.0 * math.log10(0.2**2 / 50.0 / 1e-3), abs=1e-6)
    assert power[int(np.argmax(power))] == pytest.approx(tone_power(frequency, power, 0.0))


def test_intercept_of_one_spectrum():
    frequency = np.arange(0, 2000) * 50e6
    power = np.full(frequency.shape, -150.0)
    for target, level in ((TONE_LOW_HZ, -10.0), (TONE_HIGH_HZ, -10.2), (59.85e9, -70.0), (60.15e9, -70.4)):
        power[int(round(target / 50e6))] = level
    iip3, tone, third = intercept(frequency, power, -30.0)
    assert (tone, third) == pytest.approx((-10.1, -70.2))
    assert iip3 == pytest.approx(-30.0 + 60.1 / 2.0)


# records that must fail


def test_missing_record_fails(tmp_path):
    written = records(tmp_path, cubic(cubic_a3(0.0)))
    written[TONE_DBM[0]].unlink()
    with pytest.raises(MeasurementError, match="data file not found"):
        measure(written)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines[:-1000], r"samples, expected 100001"),
        (lambda lines: lines[:-1] + [lines[-1].rsplit(None, 1)[0]], "2 fields, expected 3"),
        (lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:], "not a number"),
        (lambda lines: [" time v(emf) v(out)"] + lines[1:], "header is"),
        (lambda lines: lines[:500] + [shift_time(lines[500], 0.1 * SAMPLE_S)] + lines[501:], "not an even"),
        (lambda lines: lines[:1] + lines[2:], "starts at"),
        (lambda lines: lines[:500] + lines[501:] + [lines[-1]], "time does not rise"),
    ],
    ids=["truncated", "cut-row", "bad-number", "wrong-vector", "uneven", "late-start", "repeated-row"],
)
def test_garbled_record_fails(tmp_path, change, message):
    written = records(tmp_path, cubic(cubic_a3(0.0)))
    path = written[TONE_DBM[1]]
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        measure(written)


def test_binary_record_fails(tmp_path):
    written = records(tmp_path, cubic(cubic_a3(0.0)))
    written[TONE_DBM[0]].write_bytes(b"\x00\xff" * 100)
    with pytest.raises(MeasurementError, match="not a text file"):
        measure(written)


def test_record_off_the_grid_fails(tmp_path):
    short = {
        level: write_record(tmp_path / f"short_{level:g}.txt", level, cubic(cubic_a3(0.0)), record_s=10e-9)
        for level in TONE_DBM
    }
    with pytest.raises(MeasurementError, match="59.95 GHz is not on a bin of the 100 MHz grid"):
        measure(short, record_s=10e-9)


def test_tone_off_its_bin_fails(tmp_path):
    shifted = {
        level: write_record(
            tmp_path / record_name(level), level, cubic(cubic_a3(0.0)), low_hz=TONE_LOW_HZ + 1.5e6, high_hz=TONE_HIGH_HZ + 1.5e6
        )
        for level in TONE_DBM
    }
    with pytest.raises(MeasurementError, match="tone_low is .* dBm available"):
        measure(shifted)


def test_tones_on_other_bins_fail(tmp_path):
    moved = {
        level: write_record(tmp_path / record_name(level), level, cubic(cubic_a3(0.0)), low_hz=60e9, high_hz=60.1e9)
        for level in TONE_DBM
    }
    with pytest.raises(MeasurementError, match="tone_low is .* dBm available"):
        measure(moved)


def test_level_other_than_named_fails(tmp_path):
    written = records(tmp_path, cubic(cubic_a3(0.0)))
    with pytest.raises(MeasurementError, match="expected -35.000 dBm"):
        measure({-35.0: written[TONE_DBM[0]], TONE_DBM[1]: written[TONE_DBM[1]]})


def test_products_in_the_floor_fail(tmp_path):
    generator = np.random.default_rng(3)
    noisy = lambda x, time, tone_dbm: cubic(cubic_a3(0.0))(x, time, tone_dbm) + generator.normal(0.0, 2e-4, time.shape)
    with pytest.raises(MeasurementError, match="above the empty bins"):
        measure(records(tmp_path, noisy))


@pytest.mark.parametrize("levels, message", [((-36.0,), "1 tone levels given"), ((-36.0, -33.0, -30.0), "3 tone levels given")])
def test_other_than_two_levels_fail(tmp_path, levels, message):
    with pytest.raises(MeasurementError, match=message):
        measure(records(tmp_path, cubic(cubic_a3(0.0)), levels))


def test_levels_too_close_fail(tmp_path):
    written = records(tmp_path, cubic(cubic_a3(0.0)), (-30.5, -30.0))
    with pytest.raises(MeasurementError, match="less than 1 dB apart"):
        measure(written)


def test_uneven_spectrum_fails():
    time = np.arange(100) * 1e-12
    time[50] += 0.2e-12
    with pytest.raises(MeasurementError, match="not evenly sampled"):
        spectrum(time, np.sin(time * 1e11))


# the run log


def run_line(level, reltol="1E-06", points="200001"):
    return f"run at {level:g} dBm: reltol {reltol}, vntol 1E-09, abstol 1E-13, trtol 1000, {points} points\n"


def test_log_with_every_run_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\n" + run_line(-36) + "Transient analysis time = 60\n" + run_line(-30))
    check_log(log)


@pytest.mark.parametrize(
    "text, message",
    [
        (run_line(-36), "no run line for -30 dBm"),
        (run_line(-36) + run_line(-30, reltol="0.0001"), "used reltol 0.0001, expected 1e-06"),
        (run_line(-36) + run_line(-30, points="2x0001"), "not a number"),
        (run_line(-36) + run_line(-30) + run_line(-30), "a second run at -30 dBm"),
        (run_line(-36) + run_line(-30) + run_line(-33), "a run at -33 dBm"),
    ],
    ids=["missing-run", "loose-reltol", "garbled", "repeated", "extra-level"],
)
def test_bad_log_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="log not found"):
        check_log(tmp_path / "run.log")


# the steps of a run


def write_steps(path, steps):
    """Write the times of a run's saved points as the deck does, from the record's start and a list of steps."""
    time = SETTLE_S + np.concatenate(([0.0], np.cumsum(steps)))
    rows = np.column_stack((time, time))
    np.savetxt(path, rows, fmt="%.12e", header=" time              time", comments="")
    return path


def whole_steps(count):
    return [STEP_S] * count


def record_steps(*cuts):
    """Steps over the record, whole but for each cut (step number, first fraction) that recovers by doubling."""
    starts = dict(cuts)
    steps, elapsed = [], 0.0
    while RECORD_S - elapsed > 1e-6 * STEP_S:
        sizes = [STEP_S]
        if len(steps) in starts:
            sizes = []
            size = starts.pop(len(steps))
            while size < 1.0 - 1e-9:
                sizes.append(size * STEP_S)
                size *= 2.0
        for size in sizes:
            size = min(size, RECORD_S - elapsed)
            steps.append(size)
            elapsed += size
    return steps


def test_whole_steps_pass(tmp_path):
    assert check_steps(write_steps(tmp_path / "steps.txt", record_steps())) == 0


def test_newton_recoveries_pass_and_are_counted(tmp_path):
    path = write_steps(tmp_path / "steps.txt", record_steps((56122, 1 / 8), (120000, 1 / 64)))
    assert check_steps(path) == 2


@pytest.mark.parametrize(
    "steps, message",
    [
        (record_steps((5000, 0.3)), "neither whole nor cut"),
        (record_steps(*[(1000 * (k + 1), 1 / 8) for k in range(MAX_RECOVERIES + 1)]), "Newton recoveries"),
        (record_steps()[:-5000], "the points end at"),
    ],
    ids=["truncation-cut", "too-many-recoveries", "short-record"],
)
def test_bad_steps_fail(tmp_path, steps, message):
    with pytest.raises(MeasurementError, match=message):
        check_steps(write_steps(tmp_path / "steps.txt", steps))


def test_steps_that_do_not_double_back_fail(tmp_path):
    steps = record_steps((7000, 1 / 8))
    steps[7001] = STEP_S / 8
    steps[-1] += STEP_S / 8
    with pytest.raises(MeasurementError, match="does not double back"):
        check_steps(write_steps(tmp_path / "steps.txt", steps))


def test_missing_steps_fail(tmp_path):
    with pytest.raises(MeasurementError, match="data file not found"):
        check_steps(tmp_path / "steps.txt")


# the bench deck


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    return float(match.group(1)) * UNITS.get(match.group(2)[:1], 1.0)


def control_lines(text):
    body = text[text.index(".control") :]
    return [line.strip() for line in body.splitlines() if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("deck", [ROOT / "benches" / "two_tone.sp", CASES / "two_tone_cubic.sp"])
def test_deck_matches_the_reduction(deck):
    text = deck.read_text()
    parameters = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param (.*)$", text, re.MULTILINE))))
    assert spice_number(parameters["flow"]) == pytest.approx(TONE_LOW_HZ, rel=1e-12)
    assert spice_number(parameters["fhigh"]) == pytest.approx(TONE_HIGH_HZ, rel=1e-12)

    # Walk each level's run in order
    lines = control_lines(text)
    levels = [float(line.split("=")[1]) for line in lines if line.startswith("alterparam tone_dbm=")]
    assert levels == list(TONE_DBM)
    for level in levels:
        start = lines.index(f"alterparam tone_dbm={level:g}")
        run = lines[start : start + 13]
        assert run[1] == "reset"
        options = dict(item.split("=") for item in run[2].split()[1:])
        assert {name: float(value) for name, value in options.items()} == TOLERANCES
        _, sample, stop, start_time, step = run[3].split()
        assert spice_number(sample) == pytest.approx(SAMPLE_S)
        assert spice_number(start_time) == pytest.approx(SETTLE_S)
        assert spice_number(stop) == pytest.approx(SETTLE_S + RECORD_S)
        assert spice_number(step) == pytest.approx(STEP_S)
        echoed = run[5].split('"')[1]
        for name in TOLERANCES:
            echoed = echoed.replace(f"${name}", "1")
        match = two_tone.RUN_LINE.match(echoed.replace("$&points", "200001"))
        assert match and float(match.group(1)) == level
        assert run[7] == f"wrdata {two_tone.steps_name(level)} time"
        assert run[-1] == f"wrdata {record_name(level)} v(emf) v(rfout)"


def test_cubic_case_runs_the_bench_control_block():
    bench = control_lines((ROOT / "benches" / "two_tone.sp").read_text())
    case = control_lines((CASES / "two_tone_cubic.sp").read_text())
    assert case == bench


# through ngspice


def run_case(tmp_path, replacements=()):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH; the tests that simulate cannot run")
    text = (CASES / "two_tone_cubic.sp").read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "deck.sp").write_text(text)
    print(f"running ngspice on {tmp_path / 'deck.sp'}", file=sys.stderr)
    with open(tmp_path / "run.log", "w") as log:
        completed = subprocess.run([executable, "-b", "deck.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT, timeout=120)
    assert completed.returncode == 0, (tmp_path / "run.log").read_text()[-2000:]
    return tmp_path


def post(folder):
    return subprocess.run(
        [sys.executable, "-m", "elavo.two_tone", str(folder), "--log", str(folder / "run.log")],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_ngspice_cubic_deck(tmp_path):
    folder = run_case(tmp_path)
    completed = post(folder)
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(cubic_iip3(133.33333, TONE_DBM[1]), abs=0.02)
    assert float(figures["im3_slope"]) == pytest.approx(3.0, abs=0.02)
    assert float(figures["spectrum_tone_dbm"]) == TONE_DBM[1]
    assert float(figures["pout_tone_low_m30_dbm"]) == pytest.approx(-10.0 + 20.0 * math.log10(0.997), abs=0.01)
    assert float(figures["pout_im3_high_m36_dbm"]) == pytest.approx(-88.0, abs=0.1)

    # Check the spectrum for the datasheet
    lines = (folder / two_tone.SPECTRUM_FILE).read_text().splitlines()
    assert lines[0] == "# frequency_hz pout_dbm"
    data = np.loadtxt(lines[1:])
    assert data[0, 0] == 0.0 and data[-1, 0] == pytest.approx(240e9)
    assert np.all(np.diff(data[:, 0]) == pytest.approx(50e6))
    assert data[int(np.argmax(data[:, 1])), 0] in (TONE_LOW_HZ, TONE_HIGH_HZ)


def test_ngspice_quintic_deck_fails(tmp_path):
    quintic = "- 1e7 * v(rfin) * v(rfin) * v(rfin) * v(rfin) * v(rfin)"
    folder = run_case(tmp_path, [("- 133.33333 * v(rfin) * v(rfin) * v(rfin)", quintic)])
    completed = post(folder)
    assert completed.returncode != 0
    assert completed.stdout == ""
    slope = re.search(r"products rise (\S+) dB per dB", completed.stderr)
    assert slope and float(slope.group(1)) == pytest.approx(5.0, abs=0.05)
    assert "not third-order" in completed.stderr


def test_ngspice_loose_tolerance_fails(tmp_path):
    folder = run_case(tmp_path, [("option reltol=1e-6", "option reltol=1e-5")])
    completed = post(folder)
    assert completed.returncode != 0
    assert "used reltol 1e-05, expected 1e-06" in completed.stderr


def test_missing_folder_fails(tmp_path):
    completed = post(tmp_path / "absent")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "run folder not found" in completed.stderr
