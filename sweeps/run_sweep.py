"""Sweep deck runner"""

import argparse
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

from batch import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "sweeps"
LIMITS = ROOT / "signoff" / "elavo.limits.toml"
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


def corner_lines(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"run_sweep: unknown corner '{name}'; known corners: {', '.join(corners)}")
    corner = corners[name]
    lines = [f"* corner {name}"]
    for kind in ("hbt", "res", "cap"):
        lines.append(f".lib corner{kind.upper()}.lib {kind}_{corner.get(kind, 'typ')}")
    for kind in ("lv", "hv"):
        lines.append(f".lib cornerMOS{kind}.lib {MOS[corner['process']]}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return lines


def run_deck(text, source, corner="typical"):
    """Make every include absolute, and take the top cell's drawn paths at the corner."""
    title, _, body = text.partition("\n")

    def absolute(match):
        target = (source.parent / match.group(2)).resolve()
        if target == ROOT / "cells" / "straps" / "typical.sp":
            target = ROOT / "cells" / "straps" / f"{corner}.sp"
        return f"{match.group(1)}{target}"

    body = re.sub(r"^(\.include\s+)(\S+)", absolute, body, flags=re.MULTILINE | re.IGNORECASE)
    return title, body


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweeps/run_sweep.py", description="Run one sweep deck at one corner")
    parser.add_argument("deck", help="deck name in sweeps/, with or without .sp")
    parser.add_argument("corner", help="corner of the sign-off limits")
    arguments = parser.parse_args(argv)

    # find the deck and the kit
    source = SWEEPS / (arguments.deck if arguments.deck.endswith(".sp") else arguments.deck + ".sp")
    if not source.is_file():
        raise SystemExit(f"run_sweep: no deck {source}")
    spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"run_sweep: the kit's ngspice start-up file is missing ({spiceinit}); set PDK_ROOT")

    # write the run folder
    folder = ROOT / "build" / "sweeps" / source.stem / arguments.corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    title, body = run_deck(source.read_text(), source, arguments.corner)
    (folder / "run.sp").write_text("\n".join([title, *corner_lines(arguments.corner), body]))

    # run ngspice on one thread
    print(f"run_sweep: {source.name} at {arguments.corner} in {folder}", flush=True)
    errors = run_ngspice(folder)
    if errors:
        print(f"run_sweep: ngspice failed; see {folder / 'run.log'}", file=sys.stderr)
        for line in errors[:10]:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"run_sweep: log in {folder / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
