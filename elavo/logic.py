"""Gain-step controller benches in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from elavo import MeasurementError
from elavo.cli import print_figures, progress, run

TOOL = "elavo.logic"
ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lna_gain_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"

# The RTL's own parameters come first. The other pairs keep the benches
# honest for the values that the measured settling will set later.
PARAMETER_SETS = (None, (1, 1), (2, 6), (7, 3))


@dataclass(frozen=True)
class Bench:
    name: str
    source: str
    top: str
    count: str
    total: str
    report: str


SELF_CHECK = Bench("self-check", "lna_gain_ctrl_tb.sv", "lna_gain_ctrl_tb", "failures", "checks", "miss at ")
RESET = Bench("reset", "lna_gain_ctrl_reset_tb.sv", "lna_gain_ctrl_reset_tb", "unknown_outputs", "samples", "unknown at ")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH; the controller's benches cannot run")
    return path


def count(text, name, source):
    """The number on the one line 'name = N' of a bench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise MeasurementError(f"{source}: no '{name} = N' line, the bench did not finish")
    if len(lines) > 1:
        raise MeasurementError(f"{source}: {len(lines)} lines give {name}, expected one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if match is None:
        raise MeasurementError(f"{source}: garbled line '{lines[0]}', expected '{name} = N'")
    return int(match.group(1))


def read_result(text, bench, source):
    """Count of the bench's result, checked against what it printed on the way."""
    value = count(text, bench.count, source)
    total = count(text, bench.total, source)
    if total == 0:
        raise MeasurementError(f"{source}: {bench.total} = 0, the bench checked nothing")
    reports = [line for line in text.splitlines() if line.startswith(bench.report)]
    if reports and value == 0:
        raise MeasurementError(f"{source}: {bench.count} = 0 after {len(reports)} reports of '{bench.report.strip()}'")
    return value, total, reports


def simulate(bench, sources, folder, defines=()):
    """Compile a bench with Icarus and run it, giving what it printed."""
    compiler = tool("iverilog")
    runner = tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    suffix = "".join(f"_{key.lower()}{value}" for key, value in defines)
    image = folder / f"{bench.top}{suffix}.vvp"
    log = folder / f"{bench.top}{suffix}.log"

    # compile
    command = [compiler, "-g2012", "-Wall", "-s", bench.top, "-o", str(image)]
    command += [f"-D{key}={value}" for key, value in defines]
    command += [str(source) for source in sources]
    completed = subprocess.run(command, capture_output=True, text=True)
    if completed.returncode != 0:
        log.write_text(completed.stdout + completed.stderr)
        raise MeasurementError(f"iverilog failed on {bench.name} (exit {completed.returncode}), see {log}")
    for line in completed.stderr.splitlines():
        progress(TOOL, f"iverilog: {line}")

    # run
    completed = subprocess.run([runner, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log.write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise MeasurementError(f"vvp failed on {bench.name} (exit {completed.returncode}), see {log}")
    return completed.stdout


def describe(parameters):
    if parameters is None:
        return "the RTL's own DWELL and SETTLE"
    return f"DWELL = {parameters[0]}, SETTLE = {parameters[1]}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.logic", description="Gain-step controller benches in Icarus")
    parser.add_argument("--rtl", default=str(RTL), help="controller source")
    parser.add_argument("--benches", default=str(BENCHES), help="folder of the testbenches")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"), help="work folder (SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    rtl = Path(arguments.rtl)
    if not rtl.is_file():
        raise MeasurementError(f"{rtl}: controller source not found")
    folder = Path(arguments.dir)

    totals = {SELF_CHECK.count: 0, RESET.count: 0}
    for parameters in PARAMETER_SETS:
        defines = () if parameters is None else (("DWELL", parameters[0]), ("SETTLE", parameters[1]))
        for bench in (SELF_CHECK, RESET):
            source = Path(arguments.benches) / bench.source
            if not source.is_file():
                raise MeasurementError(f"{source}: testbench not found")
            progress(TOOL, f"{bench.name} bench with {describe(parameters)}")
            text = simulate(bench, (source, rtl), folder, defines)
            value, total, reports = read_result(text, bench, source)
            for line in reports:
                progress(TOOL, line)
            progress(TOOL, f"{bench.name} bench: {bench.count} {value} of {total} {bench.total}")
            totals[bench.count] += value

    print_figures(totals)


if __name__ == "__main__":
    run(TOOL, main)
