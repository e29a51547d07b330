"""Input 1 dB compression from a stepped transient"""

import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elavo import MeasurementError
from elavo.cli import print_figures, progress, run
from elavo.columns import read_rows

TOOL = "elavo.p1db"
HARMONICS = 5
MIN_SAMPLES_PER_PERIOD = 16
SMALL_SIGNAL_STEPS = 2
SMALL_SIGNAL_SPREAD_DB = 0.02


@dataclass
class Step:
    index: int
    emf: complex
    output: complex
    available_dbm: float
    output_dbm: float

    @property
    def gain_db(self):
        return self.output_dbm - self.available_dbm


def read_wrdata(path, columns=("v(emf)", "v(rfout)")):
    """Return time and each of the columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: data file not found")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file (byte {error.start})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # Check the header
    header = lines[0].split()
    expected = ["time", *columns]
    if [name.lower() for name in header] != expected:
        raise MeasurementError(f"{path}: header is '{' '.join(header)}', expected '{' '.join(expected)}'")

    # Read the rows
    data = read_rows(path, enumerate(lines[1:], start=2), len(expected))
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise MeasurementError(f"{path}:{row}: time does not rise")
    return (data[:, 0], *(data[:, index] for index in range(1, len(expected))))


def fundamental(time, signal, f0):
    """Complex peak amplitude at f0, fitted together with its harmonics on an uneven time grid."""
    omega = 2.0 * math.pi * f0 * (time - time[0])
    basis = [np.ones_like(time)]
    for harmonic in range(1, HARMONICS + 1):
        basis += [np.cos(harmonic * omega), np.sin(harmonic * omega)]
    matrix = np.column_stack(basis)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, signal, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("fundamental fit is singular, too few distinct samples")
    return complex(coefficients[1], -coefficients[2])


def steps(path, time, emf, output, f0, step_s, rs, rl, cycles):
    """Reduce every step to its available and output power."""
    period = 1.0 / f0
    window = cycles * period
    if window >= step_s:
        raise MeasurementError(f"{cycles} cycles at {f0:g} Hz do not fit in a step of {step_s:g} s")
    if time[0] > 1e-3 * step_s:
        raise MeasurementError(f"{path}: data start at {time[0]:g} s, expected 0")
    count = time[-1] / step_s
    if count < 1 - 1e-3 or abs(count - round(count)) > 1e-3:
        raise MeasurementError(f"{path}: data end at {time[-1]:g} s, not a whole number of {step_s:g} s steps")
    count = int(round(count))
    needed = max(cycles * MIN_SAMPLES_PER_PERIOD, 4 * (2 * HARMONICS + 1))

    result = []
    for index in range(count):
        # Take the last whole cycles of the step
        end = (index + 1) * step_s
        start = end - window
        inside = (time >= start - 1e-6 * period) & (time <= end + 1e-6 * period)
        samples = np.count_nonzero(inside)
        selected = time[inside]
        largest_gap = np.max(np.diff(np.concatenate(([start], selected, [end])))) if samples else window
        if samples < needed or largest_gap > period / MIN_SAMPLES_PER_PERIOD * 1.5:
            raise MeasurementError(
                f"{path}: step {index + 1} has {samples} samples in its last {cycles} cycles "
                f"(largest gap {largest_gap / period:.2f} periods), needs {needed} with no gap over "
                f"{1.5 / MIN_SAMPLES_PER_PERIOD:.2f} periods"
            )

        # Fit both fundamentals
        emf_amplitude = fundamental(selected, emf[inside], f0)
        output_amplitude = fundamental(selected, output[inside], f0)
        available = abs(emf_amplitude) ** 2 / (8.0 * rs)
        delivered = abs(output_amplitude) ** 2 / (2.0 * rl)
        if available <= 0 or delivered <= 0:
            raise MeasurementError(f"{path}: step {index + 1} has no tone at {f0:g} Hz")
        result.append(
            Step(
                index=index + 1,
                emf=emf_amplitude,
                output=output_amplitude,
                available_dbm=10.0 * math.log10(available / 1e-3),
                output_dbm=10.0 * math.log10(delivered / 1e-3),
            )
        )
    return result


def compression(path, sweep):
    """Small-signal gain and the available input power where the gain has fallen 1 dB."""
    ordered = sorted(sweep, key=lambda step: step.available_dbm)
    if len(ordered) < SMALL_SIGNAL_STEPS + 1:
        raise MeasurementError(f"{path}: {len(ordered)} steps, too few for a compression sweep")
    levels = np.array([step.available_dbm for step in ordered])
    if np.any(np.diff(levels) < 0.01):
        raise MeasurementError(f"{path}: two steps have the same input power")

    # Average the lowest steps for the small-signal gain
    lowest = [step.gain_db for step in ordered[:SMALL_SIGNAL_STEPS]]
    if max(lowest) - min(lowest) > SMALL_SIGNAL_SPREAD_DB:
        raise MeasurementError(
            f"{path}: gain of the lowest steps differs by {max(lowest) - min(lowest):.2f} dB, "
            "the sweep does not start in the small-signal region"
        )
    small_signal = float(np.mean(lowest))

    # Interpolate the crossing of the 1 dB drop
    target = small_signal - 1.0
    for previous, current in zip(ordered, ordered[1:]):
        if current.gain_db <= target:
            fraction = (previous.gain_db - target) / (previous.gain_db - current.gain_db)
            point = previous.available_dbm + fraction * (current.available_dbm - previous.available_dbm)
            return small_signal, point
    raise MeasurementError(
        f"{path}: gain falls at most {small_signal - min(step.gain_db for step in ordered):.2f} dB "
        f"up to {ordered[-1].available_dbm:.2f} dBm, never 1 dB"
    )


def write_table(path, sweep, small_signal, point, source):
    lines = [
        f"Compression sweep of {source}",
        f"small-signal gain {small_signal:.3f} dB, input 1 dB compression {point:.3f} dBm",
        "",
        f"{'step':>4} {'Pavail dBm':>11} {'Pout dBm':>9} {'gain dB':>8} {'drop dB':>8}",
    ]
    for step in sweep:
        lines.append(
            f"{step.index:4d} {step.available_dbm:11.3f} {step.output_dbm:9.3f} "
            f"{step.gain_db:8.3f} {small_signal - step.gain_db:8.3f}"
        )
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def step_from_log(path):
    """Step length from the deck's line 'power steps of T s' in its run log"""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: run log not found")
    lines = [line.strip() for line in path.read_text(encoding="ascii", errors="replace").splitlines()]
    found = [line for line in lines if line.startswith("power steps of")]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines 'power steps of T s', expected one")
    match = re.fullmatch(r"power steps of (\S+) s", found[0])
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not value > 0:
        raise MeasurementError(f"{path}: garbled line '{found[0]}'")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.p1db", description="Input 1 dB compression from a stepped transient")
    parser.add_argument("file", help="wrdata file: time, v(emf), v(rfout)")
    parser.add_argument("--f0", type=float, required=True, help="tone frequency (Hz)")
    steps_given = parser.add_mutually_exclusive_group(required=True)
    steps_given.add_argument("--step-s", type=float, help="duration of each power step (s)")
    steps_given.add_argument("--log", help="run log whose line 'power steps of T s' gives the step")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance (ohm)")
    parser.add_argument("--rl", type=float, default=50.0, help="load resistance (ohm)")
    parser.add_argument("--cycles", type=int, default=4, help="whole cycles taken at the end of each step")
    parser.add_argument("--table", help="write the sweep table here")
    arguments = parser.parse_args(argv)
    if arguments.log:
        arguments.step_s = step_from_log(arguments.log)
        progress(TOOL, f"{arguments.log}: power steps of {arguments.step_s:g} s")
    for name in ("f0", "step_s", "rs", "rl", "cycles"):
        if not getattr(arguments, name) > 0:
            raise MeasurementError(f"--{name.replace('_', '-')} must be positive")

    # Read the sweep
    progress(TOOL, f"reading {arguments.file}")
    time, emf, output = read_wrdata(arguments.file)
    progress(TOOL, f"{len(time)} samples over {time[-1] * 1e9:.4g} ns")

    # Reduce every step
    sweep = steps(arguments.file, time, emf, output, arguments.f0, arguments.step_s, arguments.rs, arguments.rl, arguments.cycles)
    for step in sweep:
        progress(TOOL, f"step {step.index}: Pavail {step.available_dbm:.2f} dBm, gain {step.gain_db:.3f} dB")
    small_signal, point = compression(arguments.file, sweep)
    progress(TOOL, f"small-signal gain {small_signal:.3f} dB")
    if arguments.table:
        write_table(arguments.table, sweep, small_signal, point, arguments.file)
        progress(TOOL, f"table written to {arguments.table}")
    print_figures({"ip1db_dbm": point})


if __name__ == "__main__":
    run(TOOL, main)
