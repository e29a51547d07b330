"""Ground range sweep"""

import argparse
import concurrent.futures
import itertools
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from elavo.sp import figures  # noqa: E402
from elavo.touchstone import read_s2p  # noqa: E402
from batch import CORNERS, GROUNDS, run_ngspice  # noqa: E402

CONFIG = "signoff/elavo.toml"
SUBSTRATE = ("0", "30")

# figure, label, worse when higher
ROWS = (
    ("s21_min_db", "S21 lowest in band (dB)", False),
    ("s21_60_db", "S21 at 60 GHz (dB)", False),
    ("s11_max_db", "S11 highest in band (dB)", True),
    ("s22_max_db", "S22 highest in band (dB)", True),
    ("k_min", "K lowest", False),
    ("delta_max", "delta highest", True),
)

NETLIST = "cells.spice"
DECK = "run.sp"


def progress(message):
    print(f"ground_range: {message}", flush=True)


def base_runs(folder, corners, workers):
    """Run the sp bench once a corner through signoff and return each corner's run folder."""
    command = ["signoff", "sim", CONFIG, "sp", "--corner", ",".join(corners), "--samples", "0",
               "-j", str(workers), "--out", str(folder)]
    progress(f"extracting and running the sp bench: {' '.join(command)}")
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / "base.log").write_text(completed.stdout + completed.stderr)
    runs = {}
    for corner in corners:
        run = folder / "spec" / "sp" / corner
        if not (run / DECK).is_file() or not (run / NETLIST).is_file():
            raise SystemExit(f"ground_range: signoff left no {DECK} and {NETLIST} in {run}; "
                             f"see {folder.parent / 'base.log'}")
        runs[corner] = run
    spiceinit = folder / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"ground_range: no ngspice start-up file at {spiceinit}")
    return runs, spiceinit


def core_span(lines):
    """Line indices of the lna_core subcircuit body."""
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+lna_core\b", line, re.I)), None)
    if start is None:
        raise SystemExit("ground_range: the netlist holds no lna_core subcircuit")
    end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    return start + 1, end


def find_device(lines, span, pattern):
    """Index of the one core device whose nets and model match 'net net model'."""
    *nets, model = pattern.split()
    hits = []
    for index in range(*span):
        fields = lines[index].split()
        if len(fields) < len(nets) + 2 or not fields[0][0] in "Xx":
            continue
        names = [field for field in fields[1:] if "=" not in field]
        if names[-1].lower() != model.lower():
            continue
        terminals = names[:-1]
        if sorted(terminals[:2]) == sorted(nets[:2]) and terminals[2:len(nets)] == nets[2:]:
            hits.append(index)
    if len(hits) != 1:
        raise SystemExit(f"ground_range: '{pattern}' matches {len(hits)} devices of the core, not one")
    return hits[0]


def patch_netlist(text, resize, drop, add):
    """Resize, drop and add core devices in a copy of the extracted netlist."""
    lines = text.splitlines()
    span = core_span(lines)

    # resize devices
    for pattern, sizes in resize:
        index = find_device(lines, span, pattern)
        line = lines[index]
        for size in sizes.split():
            name, value = size.split("=")
            line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line, flags=re.I)
            if count != 1:
                raise SystemExit(f"ground_range: '{pattern}' has no size {name}")
        lines[index] = line

    # drop devices
    for pattern in drop:
        index = find_device(lines, span, pattern)
        lines[index] = "* dropped: " + lines[index]

    # add devices before the end of the core
    end = span[1]
    lines[end:end] = list(add)
    return "\n".join(lines) + "\n"


def patch_deck(text, coils, params, vss2):
    """Give the amplifier its coil values and append the bench parameters."""
    lines = text.splitlines()
    instance = [i for i, line in enumerate(lines) if re.match(r"xdut\b.*\blna\b", line, re.I)]
    if len(instance) != 1:
        raise SystemExit("ground_range: the sp deck has no single 'xdut ... lna' line")
    if coils:
        lines[instance[0]] += " " + " ".join(f"{name}={value}" for name, value in coils)
    if vss2 is not None:
        feed = [i for i, line in enumerate(lines) if re.match(r"lvss2\s+vss2\s+gjoin\s+\{lpin\}", line, re.I)]
        if len(feed) != 1:
            raise SystemExit("ground_range: the sp deck has no single 'lvss2 vss2 gjoin {lpin}' line")
        lines[feed[0]] = f"lvss2 vss2 gjoin {vss2}"
    end = max(i for i, line in enumerate(lines) if re.match(r"\.end\s*$", line, re.I))
    lines[end:end] = [f".param {name}={value}" for name, value in params]
    return "\n".join(lines) + "\n"


def simulate(job):
    """Run one deck in its own folder and return its figures, or the reason it failed."""
    folder = job["folder"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(job["spiceinit"], folder / ".spiceinit")
    (folder / NETLIST).write_text(job["netlist"])
    (folder / DECK).write_text(job["deck"])
    errors = run_ngspice(folder, DECK)
    if errors or not (folder / "lna.s2p").is_file():
        return None, "; ".join(errors[:3]) or "no Touchstone file"
    try:
        return figures(read_s2p(folder / "lna.s2p")), None
    except Exception as error:  # a figure that cannot be read is a failed case
        return None, str(error)


def parse_pairs(values, what):
    pairs = []
    for value in values:
        if "=" not in value:
            raise SystemExit(f"ground_range: {what} '{value}' is not NAME=VALUE")
        name, setting = value.split("=", 1)
        pairs.append((name.strip(), setting.strip()))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="sweeps/ground_range.py",
        description="Run the sp bench on the extracted core over every ground case at every corner",
    )
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="parameter of the lna subcircuit, such as lc2=110p")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="bench parameter, such as ibias2=0.6m")
    parser.add_argument("--resize", action="append", default=[], nargs=2, metavar=("DEVICE", "SIZES"),
                        help="resize a core device given by its nets and model, "
                             "such as 'c4 rfout cap_cmim' 'w=6u l=6u'")
    parser.add_argument("--drop", action="append", default=[], metavar="DEVICE",
                        help="remove a core device given by its nets and model")
    parser.add_argument("--add", action="append", default=[], metavar="LINE",
                        help="add a device line to the core, such as 'Xcsub2 vss2 vsub cap_cmim w=40u l=40u'")
    parser.add_argument("--vss2", help="vss2's own feed in place of lpin (then lpin sets vss1 and vsub only)")
    parser.add_argument("--netlist", type=Path, help="extracted core to use in place of the current layout's")
    parser.add_argument("--reuse", action="store_true", help="reuse the base runs of the previous sweep")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--grounds", help="ground cases as lpin/lshared with commas, such as 0.1p/2p,2p/3p")
    parser.add_argument("--rsub", default=",".join(SUBSTRATE), help="substrate resistances with commas")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "ground_range")
    parser.add_argument("--quiet", action="store_true", help="print only the worst figures")
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    grounds = GROUNDS
    if arguments.grounds:
        grounds = tuple(tuple(case.split("/")) for case in arguments.grounds.split(","))
    substrates = [value for value in arguments.rsub.split(",") if value]
    coils = parse_pairs(arguments.set, "setting")
    params = parse_pairs(arguments.param, "parameter")

    # run the bench once a corner through signoff, for its decks and the extracted core
    base = arguments.out / "base"
    if arguments.reuse:
        runs = {corner: base / "spec" / "sp" / corner for corner in corners}
        spiceinit = base / "spice" / ".spiceinit"
        missing = [str(path) for path in [*runs.values(), spiceinit] if not path.exists()]
        if missing:
            raise SystemExit(f"ground_range: nothing to reuse at {', '.join(missing)}")
    else:
        arguments.out.mkdir(parents=True, exist_ok=True)
        runs, spiceinit = base_runs(base, corners, arguments.workers)

    # patch the core and the decks
    source = arguments.netlist
    if source is not None and not source.is_file():
        raise SystemExit(f"ground_range: no netlist at {source}")
    jobs = []
    for corner in corners:
        netlist = (source or runs[corner] / NETLIST).read_text()
        netlist = patch_netlist(netlist, arguments.resize, arguments.drop, arguments.add)
        deck = (runs[corner] / DECK).read_text()
        for (lpin, lshared), rsub in itertools.product(grounds, substrates):
            case = f"{lpin}/{lshared} rsub {rsub}"
            folder = arguments.out / "cases" / f"{corner}_{lpin}_{lshared}_{rsub}"
            settings = [*params, ("lpin", lpin), ("lshared", lshared), ("rsub", rsub)]
            jobs.append({
                "corner": corner, "case": case, "rsub": rsub, "folder": folder, "spiceinit": spiceinit,
                "netlist": netlist, "deck": patch_deck(deck, coils, settings, arguments.vss2),
            })

    # run every case, a fixed number at once
    progress(f"{len(jobs)} runs on {arguments.workers} workers in {arguments.out / 'cases'}")
    started = time.monotonic()
    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.workers) as pool:
        futures = {pool.submit(simulate, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            values, failure = future.result()
            results.append((job, values, failure))
            if failure:
                progress(f"{job['corner']:9} {job['case']:20} FAILED: {failure}")
            elif not arguments.quiet:
                text = "  ".join(f"{name}={values[name]:.3f}" for name, _, _ in ROWS)
                progress(f"{job['corner']:9} {job['case']:20} {text}")
    progress(f"done in {time.monotonic() - started:.0f} s")

    # report the worst figure of each row, split by substrate resistance
    failed = [job for job, values, failure in results if failure]
    print()
    print(f"{'row':28} {'rsub':>5} {'worst':>9}  where")
    for (name, label, higher), rsub in itertools.product(ROWS, substrates):
        cases = [(values[name], job) for job, values, failure in results if not failure and job["rsub"] == rsub]
        if not cases:
            print(f"{label:28} {rsub:>5} {'no figure':>9}")
            continue
        value, job = (max if higher else min)(cases, key=lambda item: item[0])
        print(f"{label:28} {rsub:>5} {value:9.3f}  {job['corner']} {job['case'].split(' rsub')[0]}")
    if failed:
        print(f"\n{len(failed)} of {len(results)} runs failed, so the worst figures above are incomplete")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
