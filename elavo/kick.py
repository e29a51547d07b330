"""Ring after a kick at the output"""

import argparse
import math

import numpy as np

from elavo import MeasurementError
from elavo.cli import print_figures, progress, run
from elavo.p1db import read_wrdata

TOOL = "elavo.kick"
EARLY_S = (0.02e-9, 0.52e-9)
LATE_S = (2.4e-9, 2.9e-9)
RING_START_S = 1.5e-9
RING_SAMPLES_MIN = 16


def check_coverage(path, time):
    if time[0] > EARLY_S[0] or time[-1] < LATE_S[1]:
        raise MeasurementError(
            f"{path}: data run from {time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns "
            f"and do not cover {EARLY_S[0] * 1e9:g} to {LATE_S[1] * 1e9:g} ns"
        )


def peak_to_peak(path, time, signal, window):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{path}: fewer than two samples from {window[0] * 1e9:g} to {window[1] * 1e9:g} ns")
    return float(np.ptp(signal[inside]))


def ring_frequency(path, time, signal):
    """Frequency of the largest spectral line from RING_START_S to the end."""
    count = np.count_nonzero(time >= RING_START_S)
    if count < RING_SAMPLES_MIN:
        raise MeasurementError(f"{path}: fewer than {RING_SAMPLES_MIN} samples after {RING_START_S * 1e9:g} ns")

    # Resample onto an even grid
    grid = np.linspace(RING_START_S, time[-1], count)
    ring = np.interp(grid, time, signal)
    ring -= np.mean(ring)

    # Take the strongest line above DC
    spectrum = np.abs(np.fft.rfft(ring * np.hanning(count)))
    frequency = np.fft.rfftfreq(count, grid[1] - grid[0])
    if not np.any(spectrum[1:] > 0):
        raise MeasurementError(f"{path}: v(rfout) is flat after {RING_START_S * 1e9:g} ns, so it has no ring frequency")
    return float(frequency[1 + int(np.argmax(spectrum[1:]))])


def figures(path, time, output):
    """Return the residue and the ring frequency as a dict."""
    check_coverage(path, time)
    early = peak_to_peak(path, time, output, EARLY_S)
    if early == 0:
        raise MeasurementError(f"{path}: v(rfout) does not move from {EARLY_S[0] * 1e9:g} to {EARLY_S[1] * 1e9:g} ns")
    late = peak_to_peak(path, time, output, LATE_S)
    if late == 0:
        raise MeasurementError(f"{path}: v(rfout) is flat from {LATE_S[0] * 1e9:g} to {LATE_S[1] * 1e9:g} ns, so the residue has no level")
    return {
        "residue_db": 20.0 * math.log10(late / early),
        "ring_ghz": ring_frequency(path, time, output) / 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.kick", description="Residue and ring frequency after a kick")
    parser.add_argument("file", help="wrdata file: time, v(rfout)")
    arguments = parser.parse_args(argv)

    # Read the run
    progress(TOOL, f"reading {arguments.file}")
    time, output = read_wrdata(arguments.file, columns=("v(rfout)",))
    progress(TOOL, f"{len(time)} samples over {time[-1] * 1e9:.4g} ns")

    # Reduce to figures
    result = figures(arguments.file, time, output)
    progress(TOOL, f"residue {result['residue_db']:.2f} dB, strongest line at {result['ring_ghz']:.1f} GHz")
    print_figures(result)


if __name__ == "__main__":
    run(TOOL, main)
