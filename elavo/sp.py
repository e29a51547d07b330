"""S-parameter figures of the sp bench"""

import argparse

import numpy as np

from elavo import BAND_HZ, CENTRE_HZ, MeasurementError
from elavo.cli import print_figures, progress, run
from elavo.stability import determinant, mu, rollett_k
from elavo.touchstone import read_s2p

TOOL = "elavo.sp"
SWEEP_HZ = (1e9, 120e9)
TABLE_SPACING_HZ = 5e9

# Frequencies are printed to 7 digits, so match points to 1 ppm
TOLERANCE = 1e-6


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def _select(frequency, low, high):
    return (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))


def check_coverage(network, low, high, what):
    frequency = network.frequency
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise MeasurementError(
            f"{network.source}: data run from {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz "
            f"and do not cover the {what} {low / 1e9:g} to {high / 1e9:g} GHz"
        )


def centre_s21_db(network):
    frequency = network.frequency
    centre = np.flatnonzero(np.abs(frequency - CENTRE_HZ) <= TOLERANCE * CENTRE_HZ)
    if centre.size != 1:
        raise MeasurementError(f"{network.source}: no data point at exactly {CENTRE_HZ / 1e9:g} GHz")
    return float(db20(network.s21[centre[0]]))


def figures(network, sweep_hz=SWEEP_HZ, with_mu=False):
    """Return the figures of the sp bench as a dict, with K and delta (and mu) taken over sweep_hz."""
    frequency = network.frequency
    check_coverage(network, *sweep_hz, "sweep")
    centre = centre_s21_db(network)

    # Reduce the band
    band = _select(frequency, *BAND_HZ)
    if np.count_nonzero(band) < 2:
        raise MeasurementError(
            f"{network.source}: fewer than two points between {BAND_HZ[0] / 1e9:g} and {BAND_HZ[1] / 1e9:g} GHz"
        )
    band_s = network.s[band]

    # Reduce the sweep
    sweep = _select(frequency, *sweep_hz)
    sweep_s = network.s[sweep]

    band_s21 = db20(band_s[:, 1, 0])
    result = {
        "s21_60_db": centre,
        "s21_min_db": float(np.min(band_s21)),
        "s11_max_db": float(np.max(db20(band_s[:, 0, 0]))),
        "s22_max_db": float(np.max(db20(band_s[:, 1, 1]))),
        "k_min": lowest_k(network, sweep_hz)[0],
        "delta_max": float(np.max(np.abs(determinant(sweep_s)))),
        "s21_flatness_db": float(np.max(band_s21) - np.min(band_s21)),
    }
    if with_mu:
        result["mu_min"] = float(np.min(mu(sweep_s)))
    return result


def lowest_k(network, sweep_hz):
    """Lowest Rollett K over sweep_hz and its frequency."""
    sweep = _select(network.frequency, *sweep_hz)
    k = rollett_k(network.s[sweep])
    return float(np.min(k)), float(network.frequency[sweep][np.argmin(k)])


def table_rows(network):
    """Indices for the table: one point near each grid frequency, every point in the band."""
    frequency = network.frequency
    keep = set(np.flatnonzero(_select(frequency, *BAND_HZ)))
    grid = np.arange(0.0, frequency[-1] + TABLE_SPACING_HZ, TABLE_SPACING_HZ)
    for target in grid:
        nearest = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[nearest] - target) < TABLE_SPACING_HZ / 2:
            keep.add(nearest)
    return sorted(keep)


def write_table(network, path):
    k = rollett_k(network.s)
    delta = np.abs(determinant(network.s))
    mu_input = mu(network.s)
    lines = [
        f"S-parameters of {network.source} ({network.z0:g} ohm)",
        "points in the band are marked with *",
        "",
        f"{'f (GHz)':>9} {'S11 dB':>8} {'S21 dB':>8} {'S12 dB':>8} {'S22 dB':>8} {'K':>9} {'|delta|':>8} {'mu':>8}",
    ]
    band = _select(network.frequency, *BAND_HZ)
    for index in table_rows(network):
        s = network.s[index]
        mark = "*" if band[index] else " "
        lines.append(
            f"{network.frequency[index] / 1e9:9.3f} {db20(s[0, 0]):8.2f} {db20(s[1, 0]):8.2f} "
            f"{db20(s[0, 1]):8.2f} {db20(s[1, 1]):8.2f} {k[index]:9.3f} {delta[index]:8.4f} "
            f"{mu_input[index]:8.4f} {mark}"
        )
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.sp", description="S-parameter figures from a Touchstone file")
    parser.add_argument("file", help="2-port Touchstone file written by wrs2p")
    parser.add_argument("--table", help="write a readable table here")
    parser.add_argument("--points", type=int, help="expected number of frequency points")
    parser.add_argument("--z0", type=float, default=50.0, help="expected reference impedance (ohm)")
    parser.add_argument("--high", help="Touchstone file of the high-gain state with a 60 GHz point, for step_db")
    parser.add_argument(
        "--sweep", nargs=2, type=float, metavar=("LOW", "HIGH"),
        help=f"span of k_min and delta_max, and of mu_min, which only this option prints (GHz, default "
        f"{SWEEP_HZ[0] / 1e9:g} {SWEEP_HZ[1] / 1e9:g})",
    )
    arguments = parser.parse_args(argv)
    if arguments.sweep and not 0 < arguments.sweep[0] < arguments.sweep[1]:
        parser.error("--sweep needs 0 < LOW < HIGH")
    sweep_hz = tuple(value * 1e9 for value in arguments.sweep) if arguments.sweep else SWEEP_HZ

    # Read the file
    progress(TOOL, f"reading {arguments.file}")
    network = read_s2p(arguments.file, z0=arguments.z0, points=arguments.points)
    progress(
        TOOL,
        f"{len(network.frequency)} points, {network.frequency[0] / 1e9:g} to {network.frequency[-1] / 1e9:g} GHz",
    )

    # Reduce to figures
    result = figures(network, sweep_hz, with_mu=bool(arguments.sweep))
    if arguments.sweep:
        k_min, where = lowest_k(network, sweep_hz)
        progress(TOOL, f"lowest K {k_min:.4g} at {where / 1e9:g} GHz")

    # Step from the high-gain state
    if arguments.high:
        progress(TOOL, f"reading the high-gain state from {arguments.high}")
        high = read_s2p(arguments.high, z0=arguments.z0)
        result["step_db"] = centre_s21_db(high) - result["s21_60_db"]
    if arguments.table:
        write_table(network, arguments.table)
        progress(TOOL, f"table written to {arguments.table}")
    print_figures(result)


if __name__ == "__main__":
    run(TOOL, main)
