"""Gain switching with the controller co-simulated"""

import argparse
import math
from dataclasses import dataclass

import numpy as np

from elavo import MeasurementError
from elavo.cli import print_figures, progress, run
from elavo.p1db import read_wrdata

TOOL = "elavo.gain_switch"
COLUMNS = ("v(rfout)", "v(gain_low)", "v(gain_ready)", "v(unknown)", "v(rst_n)", "v(vddl)")
SAMPLES_PER_PERIOD = 32
WINDOW_PERIODS = 4
MIN_SAMPLES_PER_PERIOD = 16
MIN_VDDL_V = 0.5
DRIFT_SHARE = 0.1

# The next edge's ramp starts before its mid-level crossing, so the settled
# part of a state ends this long before that crossing.
GUARD_S = 0.25e-9


@dataclass
class Waveforms:
    time: np.ndarray
    rfout: np.ndarray
    gain_low: np.ndarray
    gain_ready: np.ndarray
    unknown: np.ndarray
    rst_n: np.ndarray
    vddl: np.ndarray


@dataclass
class Edge:
    time: float
    rising: bool
    final: float
    settle: float
    ready: float

    @property
    def name(self):
        return "to low gain" if self.rising else "to high gain"


@dataclass
class Result:
    release: float
    edges: list
    high: float
    low: float

    @property
    def step_db(self):
        return 20.0 * math.log10(self.high / self.low)

    @property
    def settle(self):
        return max(edge.settle for edge in self.edges)

    @property
    def ready(self):
        return min(edge.ready for edge in self.edges)


def read_waveforms(path):
    return Waveforms(*read_wrdata(path, COLUMNS))


def crossings(time, signal, level):
    """Times where signal crosses level, interpolated, with True for a rising crossing."""
    above = signal > level
    indices = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in indices:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        result.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return result


def envelope(path, time, signal, f0):
    """Amplitude at f0 over a sliding window of whole periods, with the window's centre times."""
    period = 1.0 / f0
    largest_gap = np.max(np.diff(time))
    if largest_gap > period / MIN_SAMPLES_PER_PERIOD:
        raise MeasurementError(
            f"{path}: largest time step {largest_gap * 1e12:.3g} ps, needs at most "
            f"{period / MIN_SAMPLES_PER_PERIOD * 1e12:.3g} ps at {f0:g} Hz"
        )

    # resample on a grid of whole periods, then demodulate
    step = period / SAMPLES_PER_PERIOD
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    samples = np.interp(grid, time, signal)
    phase = 2.0 * math.pi * f0 * (grid - grid[0])
    width = SAMPLES_PER_PERIOD * WINDOW_PERIODS
    if grid.size < width:
        raise MeasurementError(f"{path}: shorter than {WINDOW_PERIODS} periods at {f0:g} Hz")
    kernel = np.full(width, 2.0 / width)
    in_phase = np.convolve(samples * np.cos(phase), kernel, mode="valid")
    quadrature = np.convolve(samples * np.sin(phase), kernel, mode="valid")
    centres = grid[: in_phase.size] + (width - 1) * step / 2.0
    return centres, np.hypot(in_phase, quadrature)


def measure(path, waves, f0, settled_s, band_db):
    """Release, edges, the settled level of each state, settling and ready times."""
    vddl = float(np.median(waves.vddl))
    if vddl < MIN_VDDL_V:
        raise MeasurementError(f"{path}: vddl is {vddl:.3g} V, the logic supply is off")
    threshold = vddl / 2.0

    # find the release of reset
    rises = [time for time, rising in crossings(waves.time, waves.rst_n, threshold) if rising]
    if not rises:
        raise MeasurementError(f"{path}: rst_n never rises through {threshold:.3g} V")
    release = rises[0]

    # refuse any unknown at a controller port after reset
    after = waves.time >= release
    flagged = after & (waves.unknown > threshold)
    if np.any(flagged):
        first = waves.time[np.argmax(flagged)]
        raise MeasurementError(f"{path}: a controller port is unknown at {first * 1e9:.3f} ns, after reset at {release * 1e9:.3f} ns")
    if np.interp(release, waves.time, waves.gain_low) > threshold:
        raise MeasurementError(f"{path}: gain_low is high at the release of reset")

    # take the two changes of gain_low
    changes = [(time, rising) for time, rising in crossings(waves.time, waves.gain_low, threshold) if time > release]
    if len(changes) != 2:
        raise MeasurementError(f"{path}: gain_low changes {len(changes)} times after reset, expected two")
    if changes[0][1] == changes[1][1]:
        raise MeasurementError(f"{path}: gain_low crosses {threshold:.3g} V the same way twice")

    centres, amplitude = envelope(path, waves.time, waves.rfout, f0)
    half_window = WINDOW_PERIODS / f0 / 2.0
    ready_rises = [time for time, rising in crossings(waves.time, waves.gain_ready, threshold) if rising]

    edges = []
    ends = [changes[1][0], waves.time[-1]]
    for (start, rising), end in zip(changes, ends):
        label = f"edge at {start * 1e9:.3f} ns"

        # average the settled part of the state
        window_end = end - half_window - GUARD_S
        window_start = window_end - settled_s
        if window_start < start + half_window:
            raise MeasurementError(f"{path}: the state after the {label} lasts {(end - start) * 1e9:.3g} ns, too short for its settled part")
        settled = (centres >= window_start) & (centres <= window_end)
        final = float(np.mean(amplitude[settled]))
        if not final > 0:
            raise MeasurementError(f"{path}: no tone at {f0:g} Hz on rfout after the {label}")

        # A level still moving slowly would pass the band test against its own mean.
        quarter = max(np.count_nonzero(settled) // 4, 1)
        part = amplitude[settled]
        drift = abs(20.0 * math.log10(np.mean(part[-quarter:]) / np.mean(part[:quarter])))
        if drift > band_db * DRIFT_SHARE:
            raise MeasurementError(f"{path}: rfout drifts {drift:.3g} dB across the settled part after the {label}")

        # find the last time outside the band
        inside = (centres > start) & (centres <= window_end)
        error = np.abs(20.0 * np.log10(np.maximum(amplitude[inside], 1e-300) / final))
        outside = np.nonzero(error > band_db)[0]
        last = centres[inside][outside[-1]] if outside.size else start
        if last >= window_start:
            raise MeasurementError(f"{path}: rfout is still {band_db:g} dB off its level in the settled part after the {label}")

        # time gain_ready's rise
        ready = [time for time in ready_rises if start < time <= end]
        if not ready:
            raise MeasurementError(f"{path}: gain_ready does not rise after the {label} before the next change")
        edges.append(Edge(time=start, rising=rising, final=final, settle=last - start, ready=ready[0] - start))

    high = next(edge.final for edge in edges if not edge.rising)
    low = next(edge.final for edge in edges if edge.rising)
    return Result(release=release, edges=edges, high=high, low=low)


def dbm(amplitude, rl):
    return 10.0 * math.log10(amplitude**2 / (2.0 * rl) / 1e-3)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.gain_switch", description="Gain switching with the controller co-simulated")
    parser.add_argument("file", help="wrdata file: time, " + ", ".join(COLUMNS))
    parser.add_argument("--f0", type=float, default=60e9, help="tone frequency (Hz)")
    parser.add_argument("--rl", type=float, default=50.0, help="load resistance (ohm)")
    parser.add_argument("--settled-ns", type=float, default=2.0, help="length of each state's settled part (ns)")
    parser.add_argument("--band-db", type=float, default=1.0, help="settling band around the final level (dB)")
    arguments = parser.parse_args(argv)
    for name in ("f0", "rl", "settled_ns", "band_db"):
        if not getattr(arguments, name) > 0:
            raise MeasurementError(f"--{name.replace('_', '-')} must be positive")

    # read the run
    progress(TOOL, f"reading {arguments.file}")
    waves = read_waveforms(arguments.file)
    progress(TOOL, f"{len(waves.time)} samples over {waves.time[-1] * 1e9:.4g} ns")

    # measure both edges
    result = measure(arguments.file, waves, arguments.f0, arguments.settled_ns * 1e-9, arguments.band_db)
    progress(TOOL, f"reset released at {result.release * 1e9:.3f} ns, no unknown at a controller port after it")
    for edge in result.edges:
        progress(
            TOOL,
            f"gain_low edge {edge.name} at {edge.time * 1e9:.3f} ns: rfout {dbm(edge.final, arguments.rl):.2f} dBm, "
            f"settled in {edge.settle * 1e9:.3f} ns, gain_ready after {edge.ready * 1e9:.3f} ns",
        )
    print_figures(
        {
            "step_db": result.step_db,
            "high_dbm": dbm(result.high, arguments.rl),
            "low_dbm": dbm(result.low, arguments.rl),
            "settle_ns": result.settle * 1e9,
            "ready_ns": result.ready * 1e9,
            "ready_margin_ns": (result.ready - result.settle) * 1e9,
        }
    )


if __name__ == "__main__":
    run(TOOL, main)
