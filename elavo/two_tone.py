"""Two-tone third-order intercept"""

import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elavo import CENTRE_HZ, MeasurementError
from elavo.cli import print_figures, progress, run
from elavo.p1db import read_wrdata

TOOL = "elavo.two_tone"

# Tones, levels and record of benches/two_tone.sp, which tests/test_two_tone.py
# holds to these values
TONE_SPACING_HZ = 100e6
TONE_LOW_HZ = CENTRE_HZ - TONE_SPACING_HZ / 2
TONE_HIGH_HZ = CENTRE_HZ + TONE_SPACING_HZ / 2
TONE_DBM = (-36.0, -30.0)
SETTLE_S = 3e-9
RECORD_S = 20e-9
SAMPLE_S = 0.2e-12
STEP_S = 0.1e-12
TOLERANCES = {"reltol": 1e-6, "vntol": 1e-9, "abstol": 1e-13, "trtol": 1000.0}
RS = RL = 50.0

# A failed Newton iteration cuts a step to an eighth, or to an eighth of an
# eighth, and the steps then double back to the whole step. A record may hold
# a few such recoveries; any other step that is not whole fails it.
NEWTON_CUT = 8
MAX_RECOVERIES = 10

# Acceptance of a record
IM3_SLOPE = 3.0
IM3_SLOPE_TOLERANCE = 0.3
LEVEL_TOLERANCE_DB = 0.05
FLOOR_MARGIN_DB = 20.0
FLOOR_SPAN_HZ = 1e9

SPECTRUM_FILE = "two_tone_spectrum.txt"
SPECTRUM_STOP_HZ = 240e9
LINES = ("tone_low", "tone_high", "im3_low", "im3_high")
RUN_LINE = re.compile(r"^run at (\S+) dBm: reltol (\S+), vntol (\S+), abstol (\S+), trtol (\S+), (\S+) points\s*$")


@dataclass
class Level:
    tone_dbm: float
    available_dbm: float
    pout_dbm: dict
    floor_dbm: float

    @property
    def output_tone_dbm(self):
        return (self.pout_dbm["tone_low"] + self.pout_dbm["tone_high"]) / 2.0

    @property
    def output_im3_dbm(self):
        return (self.pout_dbm["im3_low"] + self.pout_dbm["im3_high"]) / 2.0

    @property
    def gain_db(self):
        return self.output_tone_dbm - self.available_dbm

    @property
    def iip3_dbm(self):
        return self.available_dbm + (self.output_tone_dbm - self.output_im3_dbm) / 2.0


@dataclass
class Intercept:
    iip3_dbm: float
    im3_slope: float
    levels: list
    frequency: np.ndarray
    power_dbm: np.ndarray


def line_frequencies(low_hz=TONE_LOW_HZ, high_hz=TONE_HIGH_HZ):
    return {
        "tone_low": low_hz,
        "tone_high": high_hz,
        "im3_low": 2.0 * low_hz - high_hz,
        "im3_high": 2.0 * high_hz - low_hz,
    }


def level_tag(tone_dbm):
    """Name of a tone level in file and figure names, m36 for -36 dBm."""
    return ("m" if tone_dbm < 0 else "p") + f"{abs(tone_dbm):g}".replace(".", "p")


def record_name(tone_dbm):
    return f"two_tone_{level_tag(tone_dbm)}.txt"


def spectrum(time, signal, load_ohm=RS):
    """Power (dBm into load_ohm) in every bin of a rectangular-window FFT of an evenly sampled record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    count = len(signal)
    if count < 4 or len(time) != count:
        raise MeasurementError(f"a spectrum needs at least 4 samples, each with its time ({count} samples, {len(time)} times)")
    step = (time[-1] - time[0]) / (count - 1)
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise MeasurementError("the record is not evenly sampled")

    # Scale every bin to its power, DC and Nyquist without the factor of two
    spectrum_power = np.abs(np.fft.rfft(signal)) ** 2 * 2.0 / count**2 / load_ohm
    spectrum_power[0] /= 2.0
    if count % 2 == 0:
        spectrum_power[-1] /= 2.0
    frequency = np.fft.rfftfreq(count, step)
    return frequency, 10.0 * np.log10(np.maximum(spectrum_power / 1e-3, 1e-30))


def bin_index(frequency, target):
    resolution = frequency[1] - frequency[0]
    index = int(round((target - frequency[0]) / resolution))
    if index < 0 or index >= len(frequency) or abs(frequency[index] - target) > 1e-3 * resolution:
        raise MeasurementError(f"{target / 1e9:.6g} GHz is not on a bin of the {resolution / 1e6:.6g} MHz grid")
    return index


def tone_power(frequency, power_dbm, target):
    """Power (dBm) in the bin at target, which must lie exactly on a bin."""
    return float(power_dbm[bin_index(frequency, target)])


def intercept(frequency, power_dbm, available_dbm, low_hz=TONE_LOW_HZ, high_hz=TONE_HIGH_HZ):
    """Input intercept (dBm) of one record, and its mean output tone and product, from the dB mean of each pair."""
    lines = line_frequencies(low_hz, high_hz)
    tone = np.mean([tone_power(frequency, power_dbm, lines[name]) for name in ("tone_low", "tone_high")])
    third = np.mean([tone_power(frequency, power_dbm, lines[name]) for name in ("im3_low", "im3_high")])
    return float(available_dbm + (tone - third) / 2.0), float(tone), float(third)


def read_record(path, settle_s=SETTLE_S, record_s=RECORD_S, sample_s=SAMPLE_S):
    """Time, emf and output over one record, held to its start, length and sample step."""
    time, emf, output = read_wrdata(path)
    count = int(round(record_s / sample_s))
    if abs(time[0] - settle_s) > 1e-3 * sample_s:
        raise MeasurementError(f"{path}: the record starts at {time[0]:.6g} s, expected {settle_s:.6g} s")
    if len(time) not in (count, count + 1):
        raise MeasurementError(f"{path}: {len(time)} samples, expected {count + 1} over {record_s:.6g} s")
    gaps = np.abs(np.diff(time) - sample_s)
    worst = int(np.argmax(gaps))
    if gaps[worst] > 1e-3 * sample_s:
        raise MeasurementError(f"{path}:{worst + 3}: samples are not an even {sample_s:.6g} s apart")
    return time[:count], emf[:count], output[:count]


def empty_bins(frequency, low_hz=TONE_LOW_HZ, high_hz=TONE_HIGH_HZ, span_hz=FLOOR_SPAN_HZ):
    """Bins near the lines that no mixing product of the two tones reaches."""
    spacing = high_hz - low_hz
    near = (frequency >= 2.0 * low_hz - high_hz - span_hz) & (frequency <= 2.0 * high_hz - low_hz + span_hz)
    offset = np.mod((frequency - low_hz) / spacing + 0.5, 1.0) - 0.5
    selected = np.flatnonzero(near & (np.abs(offset) > 1e-6))
    if selected.size == 0:
        resolution = frequency[1] - frequency[0]
        raise MeasurementError(f"bins of {resolution / 1e6:.6g} MHz leave no bin between lines {spacing / 1e6:.6g} MHz apart")
    return selected


def reduce_record(path, tone_dbm, settle_s=SETTLE_S, record_s=RECORD_S, sample_s=SAMPLE_S, rs=RS, rl=RL):
    """One level's available tone power, output lines and floor, with its output spectrum."""
    time, emf, output = read_record(path, settle_s, record_s, sample_s)
    lines = line_frequencies()

    # Check the drive against its level. A tone a few percent of a bin off
    # its bin leaks into the other tone's bin, two bins away, enough to fail.
    frequency, available = spectrum(time, emf, 4.0 * rs)
    drive = [tone_power(frequency, available, lines[name]) for name in ("tone_low", "tone_high")]
    for name, value in zip(("tone_low", "tone_high"), drive):
        if abs(value - tone_dbm) > LEVEL_TOLERANCE_DB:
            raise MeasurementError(f"{path}: {name} is {value:.3f} dBm available, expected {tone_dbm:.3f} dBm")

    # Read the lines and the empty bins between them
    frequency, power = spectrum(time, output, rl)
    pout = {name: tone_power(frequency, power, lines[name]) for name in LINES}
    floor = float(np.max(power[empty_bins(frequency)]))
    lowest = min(pout["im3_low"], pout["im3_high"])
    if lowest - floor < FLOOR_MARGIN_DB:
        raise MeasurementError(
            f"{path}: a product ({lowest:.2f} dBm) stands {lowest - floor:.2f} dB above the empty bins "
            f"({floor:.2f} dBm), less than {FLOOR_MARGIN_DB:g} dB"
        )
    level = Level(tone_dbm=tone_dbm, available_dbm=float(np.mean(drive)), pout_dbm=pout, floor_dbm=floor)
    return level, frequency, power


def measure(records, settle_s=SETTLE_S, record_s=RECORD_S, sample_s=SAMPLE_S):
    """Intercept, slope and lines from {tone level (dBm): wrdata path} of two levels, with the higher level's output spectrum."""
    if len(records) != 2:
        raise MeasurementError(f"{len(records)} tone levels given, expected two")
    low, high = sorted(records)
    if high - low < 1.0:
        raise MeasurementError(f"the tone levels {low:g} and {high:g} dBm are less than 1 dB apart")
    reduced = [reduce_record(records[level], level, settle_s, record_s, sample_s) for level in (low, high)]
    levels = [level for level, _, _ in reduced]

    # Read the intercept only where the products grow as a cube
    rise = levels[1].output_im3_dbm - levels[0].output_im3_dbm
    slope = rise / (levels[1].available_dbm - levels[0].available_dbm)
    if abs(slope - IM3_SLOPE) > IM3_SLOPE_TOLERANCE:
        raise MeasurementError(
            f"the products rise {slope:.2f} dB per dB from {low:g} to {high:g} dBm, "
            f"not {IM3_SLOPE:g} within {IM3_SLOPE_TOLERANCE:g}, so they are not third-order"
        )
    _, frequency, power = reduced[1]
    return Intercept(iip3_dbm=levels[1].iip3_dbm, im3_slope=slope, levels=levels, frequency=frequency, power_dbm=power)


def check_log(path, levels=TONE_DBM):
    """Insist that every level ran once, at the deck's tolerances."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: log not found")
    runs = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = RUN_LINE.match(line)
        if not match:
            continue
        try:
            level = float(match.group(1))
            used = {name: float(match.group(index)) for index, name in enumerate(TOLERANCES, start=2)}
            float(match.group(6))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field of the run line is not a number") from None
        if level in runs:
            raise MeasurementError(f"{path}:{number}: a second run at {level:g} dBm")
        runs[level] = used

    # Compare each run with the deck
    for level in levels:
        if level not in runs:
            raise MeasurementError(f"{path}: no run line for {level:g} dBm")
        for name, value in TOLERANCES.items():
            if not math.isclose(runs[level][name], value, rel_tol=1e-6):
                raise MeasurementError(f"{path}: the run at {level:g} dBm used {name} {runs[level][name]:g}, expected {value:g}")
    extra = sorted(set(runs) - set(levels))
    if extra:
        raise MeasurementError(f"{path}: a run at {extra[0]:g} dBm, which is not a level of the bench")


def steps_name(tone_dbm):
    return f"two_tone_{level_tag(tone_dbm)}_steps.txt"


def check_steps(path, settle_s=SETTLE_S, record_s=RECORD_S, step_s=STEP_S):
    """Return the Newton recoveries of a run's saved points, and fail any other step that is not whole."""
    time, _ = read_wrdata(path, columns=("time",))
    if time[0] < settle_s - 1e-18 or time[0] > settle_s + step_s * (1.0 + 1e-6):
        raise MeasurementError(f"{path}: the points start at {time[0]:.6g} s, not within a step of {settle_s:.6g} s")
    if not math.isclose(time[-1], settle_s + record_s, rel_tol=0, abs_tol=1e-18):
        raise MeasurementError(f"{path}: the points end at {time[-1]:.6g} s, not at {settle_s + record_s:.6g} s")
    ratio = np.diff(time) / step_s
    whole = np.abs(ratio - 1.0) < 1e-4
    recoveries = 0
    index = 0
    last = len(ratio) - 1
    while index <= last:
        if whole[index]:
            index += 1
            continue
        if index == last and ratio[index] < 1.0:
            break  # the last step ends on the stop time
        first = ratio[index]
        cuts = [NEWTON_CUT ** -count for count in (1, 2)]
        if not any(abs(first / cut - 1.0) < 1e-3 for cut in cuts):
            raise MeasurementError(
                f"{path}: a step of {first * step_s:.6g} s at {time[index]:.6g} s is neither whole nor cut "
                f"to an eighth by a failed Newton iteration, so the truncation error cut it"
            )
        size = first
        while index <= last and not whole[index]:
            if abs(ratio[index] / size - 1.0) > 1e-3 and not (index == last and ratio[index] < size):
                raise MeasurementError(
                    f"{path}: after the cut at {time[index]:.6g} s a step of {ratio[index] * step_s:.6g} s "
                    f"does not double back to the whole step"
                )
            size *= 2.0
            index += 1
        recoveries += 1
    if recoveries > MAX_RECOVERIES:
        raise MeasurementError(f"{path}: {recoveries} Newton recoveries over the record, more than {MAX_RECOVERIES}")
    return recoveries


def write_spectrum(path, frequency, power):
    keep = frequency <= SPECTRUM_STOP_HZ * (1.0 + 1e-9)
    rows = np.column_stack((frequency[keep], power[keep]))
    np.savetxt(path, rows, fmt=("%.9g", "%.6g"), header="frequency_hz pout_dbm", comments="# ")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.two_tone", description="Two-tone third-order intercept")
    parser.add_argument("folder", help="run folder of benches/two_tone.sp")
    parser.add_argument("--log", help="ngspice log of the run, checked for the tolerances and steps of every level")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")

    # Check how the deck ran
    if arguments.log:
        check_log(arguments.log)
        used = ", ".join(f"{name} {value:g}" for name, value in TOLERANCES.items())
        progress(TOOL, f"{arguments.log}: every level ran at {used}")
    for level in TONE_DBM:
        recoveries = check_steps(folder / steps_name(level))
        progress(TOOL, f"{level:g} dBm per tone: every step over the record is {STEP_S:g} s, "
                       f"but for {recoveries} recover{'y' if recoveries == 1 else 'ies'} from a failed Newton iteration")

    # Reduce both levels
    records = {level: folder / record_name(level) for level in TONE_DBM}
    for level, path in records.items():
        progress(TOOL, f"{level:g} dBm per tone: reading {path}")
    result = measure(records)
    for level in result.levels:
        lines = ", ".join(f"{name} {level.pout_dbm[name]:.2f}" for name in LINES)
        progress(
            TOOL,
            f"{level.available_dbm:.3f} dBm per tone: {lines} dBm out, gain {level.gain_db:.3f} dB, "
            f"empty bins up to {level.floor_dbm:.1f} dBm, intercept {level.iip3_dbm:.3f} dBm",
        )
    progress(TOOL, f"products rise {result.im3_slope:.3f} dB per dB")

    # Keep the spectrum of the higher level for the datasheet
    high = max(records)
    write_spectrum(folder / SPECTRUM_FILE, result.frequency, result.power_dbm)
    progress(TOOL, f"spectrum of {records[high]} up to {SPECTRUM_STOP_HZ / 1e9:g} GHz written to {folder / SPECTRUM_FILE}")

    figures = {"iip3_dbm": result.iip3_dbm, "im3_slope": result.im3_slope, "spectrum_tone_dbm": high}
    for level in result.levels:
        for name in LINES:
            figures[f"pout_{name}_{level_tag(level.tone_dbm)}_dbm"] = level.pout_dbm[name]
    print_figures(figures)


if __name__ == "__main__":
    run(TOOL, main)
