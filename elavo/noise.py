"""Noise figure and per-device budget from ngspice .noise"""

import argparse
import math
import re
from dataclasses import dataclass

import numpy as np

from elavo import BAND_HZ, CENTRE_HZ, MeasurementError
from elavo.cli import print_figures, progress, run
from elavo.rawfile import read_raw

TOOL = "elavo.noise"
BOLTZMANN = 1.380649e-23
T0 = 290.0
ADDITIVITY = 0.01

GROUPS = (
    "base resistance",
    "emitter resistance",
    "collector resistance",
    "parasitic base",
    "base shot",
    "collector shot",
    "coil loss",
    "bias network",
)
SWITCH = "gain switch"
OTHER = "other"

# npn13G2 is a VBIC model, which calls its extrinsic base resistance rb
BJT_GROUPS = {
    "rb": "base resistance",
    "rbx": "base resistance",
    "rbi": "base resistance",
    "re": "emitter resistance",
    "rc": "collector resistance",
    "rci": "collector resistance",
    "rbp": "parasitic base",
    "ib": "base shot",
    "ibep": "base shot",
    "ic": "collector shot",
}


# The kit's MOS devices are OSDI models, named after their card in the
# vector names (n.xm.nsg13_lv_nmos). Only the gain step holds any.
MOS = re.compile(r"nsg13_(lv|hv)_(n|p)mos$")


@dataclass
class Generator:
    device: str
    name: str
    power: float
    group: str = OTHER


@dataclass
class NoiseResult:
    frequency: float
    gain: float
    source_power: float
    output_power: float
    generators: list

    @property
    def factor(self):
        return 1.0 + self.output_power / self.source_power

    @property
    def nf_db(self):
        return 10.0 * math.log10(self.factor)

    def groups(self):
        totals = {name: 0.0 for name in GROUPS + (SWITCH, OTHER)}
        for generator in self.generators:
            totals[generator.group] += generator.power / self.source_power
        return totals


def _split_device(device):
    """Split 'r.xlna.xlb1.r1' into ('r', ['xlna', 'xlb1'], 'r1') and a top-level 'rc' into ('r', [], 'rc')."""
    parts = device.split(".")
    if len(parts) == 1:
        return device[0], [], device
    return parts[0], parts[1:-1], parts[-1]


def _classify(device, generator, bjt_paths):
    kind, path, leaf = _split_device(device)
    if kind == "q":
        return BJT_GROUPS.get(generator, OTHER)
    if kind == "r":
        # The npn13G2 subcircuit holds its own substrate and thermal resistors
        if tuple(path) in bjt_paths:
            return OTHER
        # A coil model splits its loss between r1 and the DC-bypassed r2
        if path and path[-1].startswith("xl") and leaf in ("r1", "r2"):
            return "coil loss"
        # cap_cmim carries its own 55 mohm series resistor, which is no bias noise
        if path and path[-1].startswith("xc") and leaf == "r1":
            return OTHER
        return "bias network"
    if kind == "n" and "thermal noise" in generator:
        return "bias network"
    if kind == "n" and MOS.match(leaf):
        return SWITCH
    return OTHER


def _devices(path, names):
    """Map each device total to its generators, from the vector names alone."""
    devices = {}
    for name in names:
        parents = [other for other in names if other != name and name.startswith(other + "_")]
        if not parents:
            devices.setdefault(name, [])
            continue
        parent = max(parents, key=len)
        devices.setdefault(parent, []).append(name[len(parent) + 1:])
    for device, generators in devices.items():
        for generator in generators:
            if f"{device}_{generator}" in devices:
                raise MeasurementError(f"{path}: noise vector names of '{device}' cannot be told apart")
    return devices


def read_noise_plot(path):
    # The kit's MOS card gives two generators the name flicker
    plots = [plot for plot in read_raw(path, repeats=True) if plot.name.startswith("Noise Spectral Density")]
    if len(plots) != 1:
        raise MeasurementError(f"{path}: expected one noise spectral density plot, found {len(plots)}")
    plot = plots[0]
    if plot.names[0] != "frequency":
        raise MeasurementError(f"{path}: first vector is '{plot.names[0]}', expected frequency")
    return plot


def analyse(path, rs=50.0, frequency=None, plot=None):
    """Noise figure at a 290 K source of rs and the contribution of every generator.

    frequency picks the point; without it the file must hold exactly one.
    """
    if plot is None:
        plot = read_noise_plot(path)

    # Pick the frequency point
    frequencies = np.real(plot["frequency"])
    if frequency is None:
        if plot.points != 1:
            raise MeasurementError(f"{path}: {plot.points} frequency points, give the one to use")
        point = 0
    else:
        matches = np.flatnonzero(np.abs(frequencies - frequency) <= 1e-6 * frequency)
        if matches.size != 1:
            raise MeasurementError(f"{path}: no point at {frequency:g} Hz")
        point = int(matches[0])

    # Convert densities to power
    kinds = {plot.types[plot.names.index(name)] for name in plot.names[1:]}
    if kinds == {"voltage-density"}:
        square = True
    elif kinds == {"voltage^2-density"}:
        square = False
    else:
        raise MeasurementError(f"{path}: noise vectors are {sorted(kinds)}, expected voltage densities")

    def power(name):
        if name not in plot.values:
            raise MeasurementError(f"{path}: vector '{name}' is missing")
        value = float(np.real(plot[name][point]))
        if value < 0:
            raise MeasurementError(f"{path}: vector '{name}' is negative")
        return value * value if square else value

    output_power = power("onoise_spectrum")
    input_power = power("inoise_spectrum")
    if output_power <= 0 or input_power <= 0:
        raise MeasurementError(f"{path}: total output or input noise is zero")

    # Group generators under their devices
    contributions = [name for name in plot.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not contributions:
        raise MeasurementError(
            f"{path}: no per-device noise vectors; run noise with a points-per-summary argument "
            "(noise v(out) vin lin 1 60g 60g 1)"
        )
    devices = _devices(path, [name[len("onoise_"):] for name in contributions])
    bjt_paths = {tuple(_split_device(device)[1]) for device in devices if _split_device(device)[0] == "q"}
    generators = []
    for device, names in sorted(devices.items()):
        total = power("onoise_" + device)
        if not names:
            generators.append(Generator(device, "", total, _classify(device, "", bjt_paths)))
            continue
        parts = [Generator(device, name, power(f"onoise_{device}_{name}")) for name in names]
        summed = sum(part.power for part in parts)
        if abs(summed - total) > ADDITIVITY * max(total, 1e-300):
            raise MeasurementError(
                f"{path}: generators of '{device}' add to {summed:.4g}, its total is {total:.4g}"
            )
        for part in parts:
            part.group = _classify(device, part.name, bjt_paths)
        generators.extend(parts)

    # Check the devices against the total
    device_sum = sum(power("onoise_" + device) for device in devices)
    if abs(device_sum - output_power) > ADDITIVITY * output_power:
        raise MeasurementError(
            f"{path}: devices add to {device_sum:.4g} V^2/Hz, onoise_spectrum is {output_power:.4g} V^2/Hz"
        )

    gain_squared = output_power / input_power
    source_power = 4.0 * BOLTZMANN * T0 * rs * gain_squared
    return NoiseResult(
        frequency=float(frequencies[point]),
        gain=math.sqrt(gain_squared),
        source_power=source_power,
        output_power=output_power,
        generators=generators,
    )


def band_curve(path, rs, plot):
    """Noise figure (dB) at every point of the plot, as (frequency, value) pairs."""
    return [(float(value), analyse(path, rs, value, plot).nf_db) for value in np.real(plot["frequency"])]


def band_maximum(path, rs, low, high, plot=None, curve=None):
    """Highest noise figure (dB) over the points from low to high, which the file must span."""
    if plot is None:
        plot = read_noise_plot(path)
    frequencies = np.real(plot["frequency"])
    if frequencies[0] > low * (1 + 1e-6) or frequencies[-1] < high * (1 - 1e-6):
        raise MeasurementError(
            f"{path}: noise points run from {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz "
            f"and do not span {low / 1e9:g} to {high / 1e9:g} GHz"
        )
    if curve is None:
        curve = band_curve(path, rs, plot)
    inside = [(value, frequency) for frequency, value in curve if low * (1 - 1e-6) <= frequency <= high * (1 + 1e-6)]
    return max(inside)


def check_budget(result, path):
    totals = result.groups()
    empty = [name for name in GROUPS if totals[name] <= 0]
    if empty:
        raise MeasurementError(f"{path}: noise budget group(s) empty: {', '.join(empty)}")
    summed = sum(totals.values())
    excess = result.factor - 1.0
    if abs(summed - excess) > ADDITIVITY * excess:
        raise MeasurementError(f"{path}: budget groups add to {summed:.4g}, F - 1 is {excess:.4g}")
    return totals


def write_table(result, totals, path, source, band=()):
    excess = result.factor - 1.0
    lines = [
        f"Noise budget of {source} at {result.frequency / 1e9:g} GHz, source at {T0:g} K",
        f"gain from vin {20 * math.log10(result.gain):.2f} dB, F - 1 = {excess:.4f}, NF = {result.nf_db:.3f} dB",
        "",
        f"{'group':<21} {'F - 1':>8} {'share':>7}",
    ]
    for name, value in totals.items():
        lines.append(f"{name:<21} {value:8.4f} {100 * value / excess:6.1f}%")
    lines += ["", f"{'device':<44} {'generator':<36} {'group':<21} {'F - 1':>8}"]
    ranked = sorted(result.generators, key=lambda item: item.power, reverse=True)
    for item in ranked:
        share = item.power / result.source_power
        if share < 1e-5 * excess:
            continue
        lines.append(f"{item.device:<44} {item.name or '(total)':<36} {item.group:<21} {share:8.4f}")
    if band:
        lines += ["", f"{'f (GHz)':>9} {'NF dB':>7}"]
        lines += [f"{frequency / 1e9:9.3f} {value:7.3f}" for frequency, value in band]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.noise", description="Noise figure from an ngspice .noise raw file")
    parser.add_argument("file", help="ASCII raw file of the noise1 plot")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance (ohm)")
    parser.add_argument("--f0", type=float, default=CENTRE_HZ, help="frequency of nf_db and of the budget (Hz)")
    parser.add_argument("--table", help="write the per-device budget here")
    parser.add_argument("--low", help="raw file of the low-gain state at f0, for nf_low_db")
    arguments = parser.parse_args(argv)
    if not arguments.rs > 0:
        raise MeasurementError(f"source resistance {arguments.rs} must be positive")

    # Read and reduce
    progress(TOOL, f"reading {arguments.file}")
    plot = read_noise_plot(arguments.file)
    result = analyse(arguments.file, rs=arguments.rs, frequency=arguments.f0, plot=plot)
    progress(
        TOOL,
        f"{result.frequency / 1e9:g} GHz, gain from vin {20 * math.log10(result.gain):.2f} dB, "
        f"{len(result.generators)} generators",
    )

    # Check the budget
    totals = check_budget(result, arguments.file)
    for name, value in totals.items():
        progress(TOOL, f"{name}: F - 1 = {value:.4f}")
    figures = {"nf_db": result.nf_db}

    # Add the band maximum when the file holds a sweep
    band = []
    if plot.points > 1:
        band = band_curve(arguments.file, arguments.rs, plot)
        worst, where = band_maximum(arguments.file, arguments.rs, *BAND_HZ, plot=plot, curve=band)
        progress(TOOL, f"highest noise figure {worst:.3f} dB at {where / 1e9:g} GHz")
        figures["nf_max_db"] = worst

    # Add the low-gain state
    if arguments.low:
        progress(TOOL, f"reading the low-gain state from {arguments.low}")
        low = analyse(arguments.low, rs=arguments.rs, frequency=arguments.f0)
        figures["nf_low_db"] = low.nf_db
        progress(TOOL, f"low-gain state: gain from vin {20 * math.log10(low.gain):.2f} dB, NF {low.nf_db:.3f} dB")

    if arguments.table:
        write_table(result, totals, arguments.table, arguments.file, band)
        progress(TOOL, f"budget written to {arguments.table}")
    print_figures(figures)


if __name__ == "__main__":
    run(TOOL, main)
