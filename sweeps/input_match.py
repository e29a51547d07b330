"""Input match sweep"""

import argparse
import itertools
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elavo import MeasurementError  # noqa: E402
from elavo.noise import BAND_HZ, CENTRE_HZ, analyse, band_maximum, read_noise_plot  # noqa: E402
from elavo.sp import figures  # noqa: E402
from elavo.touchstone import read_s2p  # noqa: E402
from batch import CORNERS, DEFAULT_GROUND, GROUNDS, run_ngspice  # noqa: E402

CONFIG = "signoff/elavo.toml"
OUT = ROOT / "build" / "sweeps" / "input_match"


def progress(message):
    print(f"input_match: {message}", file=sys.stderr, flush=True)


def values(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def signoff(bench, corners, lpin, lshared, out, workers):
    command = [
        "signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
        "-j", str(workers), "--at", f"lpin={lpin}", "--at", f"lshared={lshared}", "--out", str(out),
    ]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(completed.stdout + completed.stderr)
    return completed


def make_templates(corners, workers):
    """Let signoff write one run folder for every corner and ground case."""
    if OUT.exists():
        shutil.rmtree(OUT)
    (OUT / "templates").mkdir(parents=True)

    # group the ground cases so that each signoff call crosses corners only
    jobs = [("sp", lpin, lshared) for lpin, lshared in GROUNDS] + [("noise", *DEFAULT_GROUND)]
    templates = {}
    for bench, lpin, lshared in jobs:
        out = OUT / "templates" / f"{bench}_{lpin}_{lshared}"
        progress(f"signoff sim {bench} at lpin={lpin} lshared={lshared}")
        completed = signoff(bench, corners, lpin, lshared, out, workers)
        for corner in corners:
            folder = out / "spec" / bench / f"{corner}_lpin_{lpin}_lshared_{lshared}"
            if not (folder / "run.sp").is_file() or not (folder / "cells.spice").is_file():
                sys.stderr.write(completed.stdout + completed.stderr)
                raise SystemExit(f"input_match: signoff left no run.sp and cells.spice in {folder}")
            templates[bench, corner, lpin, lshared] = folder
    return templates


def spiceinit(folder):
    """The start-up file that signoff gave its own run, beside the template."""
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate
    raise SystemExit(f"input_match: no spice/.spiceinit above {folder}")


def patch(deck, candidate):
    """Set the coil defaults on the lna subcircuit line, or drop Lesd."""
    lines = deck.splitlines()
    header = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+lna\s", line, re.IGNORECASE)]
    if len(header) != 1:
        raise SystemExit("input_match: the run deck has no single .subckt lna line")
    line = lines[header[0]]
    for name, value in candidate.items():
        if name == "lesd" and value == "none":
            continue
        line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
        if count != 1:
            raise SystemExit(f"input_match: parameter {name} is not on the .subckt lna line")
    lines[header[0]] = line
    if candidate.get("lesd") == "none":
        kept = [item for item in lines if not re.match(r"xlesd\s", item, re.IGNORECASE)]
        if len(kept) != len(lines) - 1:
            raise SystemExit("input_match: no single xlesd instance to drop")
        lines = kept
    return "\n".join(lines) + "\n"


def simulate(job):
    """Run one patched deck in its own folder and reduce it to figures."""
    key, template, folder, candidate = job
    bench = key[0]
    folder.mkdir(parents=True)
    deck = (template / "run.sp").read_text()
    deck = deck.replace(".include cells.spice", f".include {template / 'cells.spice'}")
    (folder / "run.sp").write_text(patch(deck, candidate))
    shutil.copy(spiceinit(template), folder / ".spiceinit")

    errors = run_ngspice(folder)
    if errors:
        raise RuntimeError(f"ngspice failed in {folder}: {'; '.join(errors[:3])}")

    if bench == "sp":
        return figures(read_s2p(str(folder / "lna.s2p"), z0=50.0))
    path = str(folder / "noise.raw")
    plot = read_noise_plot(path)
    result = analyse(path, frequency=CENTRE_HZ, plot=plot)
    coil = sum(item.power for item in result.generators if item.group == "coil loss") / result.source_power
    lesd = sum(item.power for item in result.generators if ".xlesd." in item.device) / result.source_power
    worst, _ = band_maximum(path, 50.0, *BAND_HZ, plot=plot)
    return {"nf_db": result.nf_db, "nf_max_db": worst, "coil_loss": coil, "lesd_loss": lesd}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweeps/input_match.py", description="Sweep Lesd, Lb1 and Le1 over corners and ground cases")
    parser.add_argument("--lesd", default="200p,240p,280p", help="values with commas; 'none' drops the coil")
    parser.add_argument("--lb1", default="60p,80p,100p")
    parser.add_argument("--le1", default="40p,50p,60p")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--no-noise", action="store_true", help="skip the noise bench")
    arguments = parser.parse_args(argv)
    corners = values(arguments.corners)

    # write the templates from the current extraction
    templates = make_templates(corners, arguments.workers)

    # list every run
    grid = [dict(zip(("lesd", "lb1", "le1"), point)) for point in itertools.product(
        values(arguments.lesd), values(arguments.lb1), values(arguments.le1))]
    jobs = []
    for number, candidate in enumerate(grid):
        for key, template in templates.items():
            if key[0] == "noise" and arguments.no_noise:
                continue
            folder = OUT / "runs" / f"{number:03d}" / "_".join(key)
            jobs.append((key, template, folder, candidate))
    progress(f"{len(grid)} candidates, {len(jobs)} runs on {arguments.workers} workers")

    # simulate
    results = {}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        try:
            for done, (job, result) in enumerate(zip(jobs, pool.map(simulate, jobs)), start=1):
                results[id(job[3]), job[0]] = result
                if done % 50 == 0 or done == len(jobs):
                    progress(f"{done} of {len(jobs)} runs")
        except (RuntimeError, MeasurementError, OSError) as error:
            pool.shutdown(cancel_futures=True)
            progress(f"error: {error}")
            return 1

    # reduce each candidate to its worst case
    print(f"{'lesd':>6} {'lb1':>6} {'le1':>6} {'S11 worst':>10} {'at':<24} {'S21 low':>8} {'S21 low all':>12} "
          f"{'S22 nom':>8} {'K nom':>7} {'K all':>7} {'NF 60':>7} {'NF band':>8} {'Lesd F-1':>9}")
    for candidate in grid:
        sp = {key: value for (identity, key), value in results.items() if identity == id(candidate) and key[0] == "sp"}
        noise = {key: value for (identity, key), value in results.items() if identity == id(candidate) and key[0] == "noise"}
        worst_key = max(sp, key=lambda key: sp[key]["s11_max_db"])
        nominal = [value for key, value in sp.items() if key[2:] == DEFAULT_GROUND]
        where = f"{worst_key[1]} {worst_key[2]}/{worst_key[3]}"
        line = (f"{candidate['lesd']:>6} {candidate['lb1']:>6} {candidate['le1']:>6} "
                f"{sp[worst_key]['s11_max_db']:10.2f} {where:<24} "
                f"{min(value['s21_min_db'] for value in nominal):8.2f} "
                f"{min(value['s21_min_db'] for value in sp.values()):12.2f} "
                f"{max(value['s22_max_db'] for value in nominal):8.2f} "
                f"{min(value['k_min'] for value in nominal):7.2f} "
                f"{min(value['k_min'] for value in sp.values()):7.2f}")
        if noise:
            line += (f" {max(value['nf_db'] for value in noise.values()):7.2f}"
                     f" {max(value['nf_max_db'] for value in noise.values()):8.2f}"
                     f" {max(value['lesd_loss'] for value in noise.values()):9.4f}")
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
