"""Model bench: block runs, fit and model runs at one corner"""

import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from elavo import BAND_HZ, CENTRE_HZ, MeasurementError, model, two_tone
from elavo.cards import read_cards
from elavo.cli import print_figures, progress, run
from elavo.noise import band_curve, read_noise_plot
from elavo.p1db import compression, read_wrdata, steps
from elavo.sp import db20
from elavo.touchstone import read_s2p
from elavo.twoport_noise import read_noise_parameters

TOOL = "elavo.model_bench"
ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "lna.va"
CARDS = ROOT / "model" / "lna_cards.lib"
RS = 50.0
SIMULATION_TIMEOUT_S = 1800

# The block runs are the sign-off benches themselves, so the fit sees the
# same feeds, ground pins and ports as the rows do. The noise parameters come
# from the sp bench with two-port noise over the band. The transistors'
# intercept is the two_tone bench's own, so it is not run again here.
BLOCKS = {
    "sp": ("sp.sp", ("lna.s2p",), ()),
    "noise": ("noise.sp", ("noise.raw",), ()),
    "noise_parameters": (
        "sp.sp",
        ("noise_parameters.raw",),
        (
            (".sp lin 239 1g 120g", ".sp lin 15 57g 64g 1"),
            ("wrs2p lna.s2p", "set filetype=ascii\nwrite noise_parameters.raw frequency nf nfmin rn sopt"),
        ),
    ),
    "p1db": ("p1db.sp", ("p1db.txt",), ()),
}
# Cells that the configuration lists, as each bench includes them from cells/
LISTED_CELLS = ("coil.sp", "lna_core.sp", "lna_step_drv.sp", "lna_steer_drv.sp", "straps/typical.sp")
P1DB_STEP_S = 1e-9
P1DB_CYCLES = 4

# Model compression curve
CURVE_START_DBM = -40.0
CURVE_STEPS = 41
CURVE_PERIODS = 30

MODEL_NAME = "lna_fit"
SOURCES_OHM = (25.0, 100.0)
EDGES_HZ = (50e9, 70e9)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix", re.IGNORECASE)


def simulate(deck, folder, outputs):
    """Run one deck with ngspice in its folder and insist on every output it names."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasurementError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    progress(TOOL, f"running ngspice in {folder}")
    try:
        completed = subprocess.run(
            [executable, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT_S
        )
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{path}: ngspice ran past {SIMULATION_TIMEOUT_S} s") from None
    log = completed.stdout + completed.stderr
    (folder / "run.log").write_text(log)
    if completed.returncode != 0:
        raise MeasurementError(f"{path}: ngspice exited with {completed.returncode}, see {folder / 'run.log'}")
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise MeasurementError(f"{path}: ngspice reported '{line.strip()}'")
    for name in outputs:
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise MeasurementError(f"{path}: ngspice wrote no {name}")
    return [folder / name for name in outputs]


def block_deck(bench, header, netlist, replacements=()):
    """Turn a sign-off bench into a deck that loads the corner and the listed cells.

    Each replacement is an (old, new) pair of whole lines, and each old line
    must occur exactly once, so a bench that drifts from the block run fails.
    """
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    for old, new in replacements:
        count = sum(line.strip() == old for line in lines)
        if count != 1:
            raise MeasurementError(f"benches/{bench}: the line '{old}' occurs {count} times, expected once")
        lines = [new if line.strip() == old else line for line in lines]
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = (ROOT / "benches" / match.group(1)).resolve()
            if target.is_relative_to(ROOT / "cells") and target.relative_to(ROOT / "cells").as_posix() in LISTED_CELLS:
                continue
            line = f".include {target}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def circuit_temperature(header):
    """The corner's temperature from the .temp line of its header, in C."""
    values = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{header}: {len(values)} .temp lines, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise MeasurementError(f"{header}: .temp {values[0]} is not a number") from None


def transistor_runs(header, netlist, folder):
    """Simulate the amplifier at the corner and reduce each run."""
    results = {}
    for name, (bench, outputs, replacements) in BLOCKS.items():
        results[name] = simulate(block_deck(bench, header, netlist, replacements), folder / name, outputs)

    (network_path,), (noise_path,), (parameters_path,), (p1db_path,) = (
        results[name] for name in ("sp", "noise", "noise_parameters", "p1db")
    )
    network = read_s2p(network_path)
    nf = np.array(band_curve(noise_path, RS, read_noise_plot(noise_path)))
    noise = read_noise_parameters(parameters_path, circuit_temperature(header))
    time, emf, output = read_wrdata(p1db_path)
    sweep = steps(p1db_path, time, emf, output, CENTRE_HZ, P1DB_STEP_S, RS, RS, P1DB_CYCLES)
    gain_db, ip1db = compression(p1db_path, sweep)
    progress(TOOL, f"transistors: gain {gain_db:.3f} dB, input 1 dB compression {ip1db:.3f} dBm")
    return network, nf, noise, ip1db


def compile_model(folder):
    executable = shutil.which("openvaf")
    if executable is None:
        raise MeasurementError("openvaf is not on PATH")
    target = folder / "lna.osdi"
    completed = subprocess.run([executable, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if completed.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE}:\n{completed.stdout}{completed.stderr}")
    return target


def model_deck(title, osdi, card, body, analysis):
    return "\n".join(
        [
            title,
            card,
            body,
            f"n1 rfin rfout 0 {MODEL_NAME}",
            "",
            ".control",
            f"pre_osdi {osdi}",
            "set num_threads=1",
            analysis,
            ".endc",
            ".end",
            "",
        ]
    )


def model_sp(osdi, card, folder):
    body = "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50\nvport2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n.csparam Rbase=50"
    analysis = "sp lin 239 1g 120g\nwrs2p model.s2p"
    deck = model_deck("elavo model S-parameters", osdi, card, body, analysis)
    (path,) = simulate(deck, folder, ["model.s2p"])
    return read_s2p(path)


def model_noise(osdi, card, folder, rs=RS):
    body = f"vin emf 0 dc 0 ac 1\nrsource emf rfin {rs:g} noisy=0\nrload rfout 0 50 noisy=0"
    analysis = "set filetype=ascii\nnoise v(rfout) vin lin 15 57g 64g 1\nsetplot noise1\nwrite noise.raw all"
    deck = model_deck("elavo model noise figure", osdi, card, body, analysis)
    (path,) = simulate(deck, folder, ["noise.raw"])
    return np.array(band_curve(path, rs, read_noise_plot(path)))


def shipped_card(corner):
    """The line that loads the shipped card of a corner, after checking that the file holds it."""
    if corner not in read_cards(CARDS):
        raise MeasurementError(f"{CARDS} holds no card for corner {corner}")
    return f".lib {CARDS} {corner}"


def model_compression(osdi, parameters, folder):
    """Step a 60 GHz tone over the whole curve and return the sweep and its 1 dB point."""
    step_s = CURVE_PERIODS / CENTRE_HZ
    start = math.sqrt(8 * RS * 1e-3 * 10 ** (CURVE_START_DBM / 10))
    body = "\n".join(
        [
            f"bemf emf 0 v={{{start:.6e}*pwr(10, floor(time/{step_s:.6e})/20)*sin({2 * math.pi * CENTRE_HZ:.9e}*time)}}",
            "rsource emf rfin 50",
            "rload rfout 0 50",
        ]
    )
    stop = CURVE_STEPS * step_s
    analysis = (
        f"tran 0.25p {stop:.6e} 0 0.25p\nset wr_singlescale\nset wr_vecnames\nwrdata compression.txt v(emf) v(rfout)"
    )
    deck = model_deck("elavo model compression", osdi, parameters.card(MODEL_NAME), body, analysis)
    (path,) = simulate(deck, folder / "model_compression", ["compression.txt"])
    time, emf, output = read_wrdata(path)
    sweep = steps(path, time, emf, output, CENTRE_HZ, step_s, RS, RS, P1DB_CYCLES)
    gain_db, point = compression(path, sweep)
    return sweep, gain_db, point


def model_two_tone(osdi, parameters, folder, tone_dbm):
    """Record the model's output for two equal tones, with the transistor bench's tolerances and steps."""
    amplitude = math.sqrt(8 * RS * 1e-3 * 10 ** (tone_dbm / 10))
    tolerances = " ".join(f"{name}={value:g}" for name, value in two_tone.TOLERANCES.items())
    name = two_tone.record_name(tone_dbm)
    body = "\n".join(
        [
            f"bemf emf 0 v={{{amplitude:.9e}*(sin({2 * math.pi * two_tone.TONE_LOW_HZ:.12e}*time)"
            f"+sin({2 * math.pi * two_tone.TONE_HIGH_HZ:.12e}*time))}}",
            "rsource emf rfin 50",
            "rload rfout 0 50",
        ]
    )
    stop = two_tone.SETTLE_S + two_tone.RECORD_S
    analysis = "\n".join(
        [
            f"option {tolerances}",
            f"tran {two_tone.SAMPLE_S:.6e} {stop:.6e} {two_tone.SETTLE_S:.6e} {two_tone.STEP_S:.6e}",
            "set wr_singlescale",
            "set wr_vecnames",
            "set polydegree=3",
            "set raw=$curplot",
            "linearize v(emf) v(rfout)",
            "let v(emf)=interpolate({$raw}.v(emf))",
            "let v(rfout)=interpolate({$raw}.v(rfout))",
            f"wrdata {name} v(emf) v(rfout)",
        ]
    )
    deck = model_deck("elavo model two tones", osdi, parameters.card(MODEL_NAME), body, analysis)
    (path,) = simulate(deck, folder / f"model_two_tone_{two_tone.level_tag(tone_dbm)}", [name])
    return path


def at(frequency, values, target):
    index = np.flatnonzero(np.abs(frequency - target) <= 1e-6 * target)
    if index.size != 1:
        raise MeasurementError(f"no point at {target / 1e9:g} GHz")
    return values[index[0]]


def write_columns(path, header, columns):
    rows = np.column_stack(columns)
    np.savetxt(path, rows, fmt="%.9g", header=header)


def db_error(model_network, transistors, frequency_hz, element):
    """|model - transistors| of one S-parameter at one frequency, in dB."""
    model_value = at(model_network.frequency, getattr(model_network, element), frequency_hz)
    transistor_value = at(transistors.frequency, getattr(transistors, element), frequency_hz)
    return abs(db20(model_value) - db20(transistor_value))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.model_bench", description="Fit the behavioural model at one corner")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="listed cells (SIGNOFF_NETLIST)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner whose shipped card is compared (SIGNOFF_CORNER)")
    arguments = parser.parse_args(argv)
    for name in ("header", "netlist", "dir", "corner"):
        if not getattr(arguments, name):
            raise MeasurementError(f"no --{name} given and SIGNOFF_{name.upper()} is not set")
    header, netlist = Path(arguments.header).resolve(), Path(arguments.netlist).resolve()
    for path in (header, netlist, SOURCE, CARDS):
        if not path.is_file():
            raise MeasurementError(f"{path}: file not found")
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Simulate the transistors
    network, nf, noise, ip1db = transistor_runs(header, netlist, folder / "transistors")

    # Fit the model
    progress(TOOL, "fitting the model")
    parameters = model.fit(network.frequency, network.s, nf[:, 0], nf[:, 1], ip1db, noise=noise)
    with open(folder / "model_parameters.txt", "w", encoding="ascii") as handle:
        for name, value in parameters.as_dict().items():
            handle.write(f"{name} = {value:.9g}\n")
            progress(TOOL, f"{name} = {value:.6g}")

    # Simulate the fresh fit and the shipped card of the corner
    osdi = compile_model(folder)
    fitted = model_sp(osdi, parameters.card(MODEL_NAME), folder / "model_sp")
    shutil.copy(folder / "model_sp" / "model.s2p", folder / "model.s2p")
    if fitted.frequency.shape != network.frequency.shape or np.any(np.abs(fitted.frequency - network.frequency) > 1.0):
        raise MeasurementError("the model's sweep does not match the transistors' sweep")
    shipped = model_sp(osdi, shipped_card(arguments.corner), folder / "card_sp")

    # Take the noise figure from three source resistances
    model_nf = model_noise(osdi, parameters.card(MODEL_NAME), folder / "model_noise")
    if model_nf.shape != nf.shape or np.any(np.abs(model_nf[:, 0] - nf[:, 0]) > 1.0):
        raise MeasurementError("the model's noise points do not match the transistors' points")
    write_columns(folder / "model_nf.txt", "frequency_hz nf_model_db nf_transistor_db", [nf[:, 0], model_nf[:, 1], nf[:, 1]])
    source_errors = {}
    for rs in SOURCES_OHM:
        curve = model_noise(osdi, parameters.card(MODEL_NAME), folder / f"model_noise_{rs:g}", rs)
        transistor = at(noise.frequency_hz, noise.nf_db(rs), CENTRE_HZ)
        source_errors[rs] = abs(at(curve[:, 0], curve[:, 1], CENTRE_HZ) - transistor)
        progress(TOOL, f"{rs:g} ohm source: transistors {transistor:.3f} dB, model {at(curve[:, 0], curve[:, 1], CENTRE_HZ):.3f} dB")
    fmin_db, rn_ohm, gamma_opt = noise.at(CENTRE_HZ)
    correlation = complex(model.noise_correlation(parameters, CENTRE_HZ))

    # Compress the model
    sweep, _, model_ip1db = model_compression(osdi, parameters, folder)
    write_columns(
        folder / "model_compression.txt",
        "pavail_dbm pout_dbm gain_db",
        [[step.available_dbm for step in sweep], [step.output_dbm for step in sweep], [step.gain_db for step in sweep]],
    )

    # Take the model's intercept at the transistor bench's two levels
    records = {level: model_two_tone(osdi, parameters, folder, level) for level in two_tone.TONE_DBM}
    model_tones = two_tone.measure(records)
    progress(TOOL, f"model: intercept {model_tones.iip3_dbm:.3f} dBm, products rise {model_tones.im3_slope:.3f} dB per dB")
    keep = model_tones.frequency <= 4 * CENTRE_HZ
    write_columns(folder / "model_two_tone.txt", "frequency_hz pout_dbm", [model_tones.frequency[keep], model_tones.power_dbm[keep]])

    # Compare at the centre, the band edges and over the band
    band = (network.frequency >= BAND_HZ[0] * (1 - 1e-6)) & (network.frequency <= BAND_HZ[1] * (1 + 1e-6))
    model_gain = db20(fitted.s21[band])
    figures = {
        "s21_error_db": db_error(fitted, network, CENTRE_HZ, "s21"),
        "s21_error_50_db": db_error(fitted, network, EDGES_HZ[0], "s21"),
        "s21_error_70_db": db_error(fitted, network, EDGES_HZ[1], "s21"),
        "card_s21_error_db": db_error(shipped, network, CENTRE_HZ, "s21"),
        "s11_error_db": db_error(fitted, network, CENTRE_HZ, "s11"),
        "s22_error_db": db_error(fitted, network, CENTRE_HZ, "s22"),
        "nf_error_db": abs(at(nf[:, 0], model_nf[:, 1], CENTRE_HZ) - at(nf[:, 0], nf[:, 1], CENTRE_HZ)),
        "nf_error_25_db": source_errors[25.0],
        "nf_error_100_db": source_errors[100.0],
        "noise_correlation_real": correlation.real,
        "noise_correlation_imag": correlation.imag,
        "nfmin_db": fmin_db,
        "rn_ohm": rn_ohm,
        "gamma_opt_mag": abs(gamma_opt),
        "gamma_opt_deg": math.degrees(cmath.phase(gamma_opt)),
        "ip1db_error_db": abs(model_ip1db - ip1db),
        "gain_ripple_db": float(np.max(model_gain) - np.min(model_gain)),
        "iip3_dbm": model_tones.iip3_dbm,
    }
    print_figures(figures)


if __name__ == "__main__":
    run(TOOL, main)
