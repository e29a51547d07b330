"""elavo crossings run"""

import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
MAIN = "signoff/elavo.toml"
MIXED = "crossings/elavo_crossings.toml"
BENCHES = ("sp", "power")
CORNERS = ("typical", "slow", "slow_cold", "fast")

ROWS = (
    ("amplifies_typical", "S21 60 GHz"),
    ("s21_band", "S21 lowest"),
    ("s11_band", "S11 worst"),
    ("s22_band", "S22 worst"),
    ("k_min", "K lowest"),
    ("delta_max", "delta"),
    ("power", "power mW"),
    ("vce_static", "Vce V"),
    ("quiet_after_power_up", "idle mV"),
)

CASES = [
    ("a_slow_cold_2v1", MAIN, "slow_cold", ["vdd=2.1"]),
    ("b_fast_hot_1v9", MAIN, "fast", ["temp=85", "vdd=1.9"]),
    ("c_passives_bcs_hbt_wcs", MIXED, "passives_bcs_hbt_wcs", []),
    ("d_passives_wcs_hbt_bcs", MIXED, "passives_wcs_hbt_bcs", []),
]
CASES += [(f"e_supply_1nh_{corner}", MAIN, corner, ["lsupply=1n"]) for corner in CORNERS]
CASES += [(f"f_ground_10ph_{corner}", MAIN, corner, ["lpin=10p", "lshared=2p"]) for corner in CORNERS]


def simulate(name, config, corner, settings):
    folder = OUT / name
    command = ["signoff", "sim", config, *BENCHES, "--corner", corner, "--samples", "0", "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    print(f"crossings: {name}: {' '.join(command[2:])}", flush=True)
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder.parent / f"{name}.log").write_text(log)
    return folder / "spec", log


def read_case(spec, log):
    """Each row's figure, and the rows that signoff's own report calls missed."""
    values = {}
    path = spec / "values.csv"
    if path.is_file():
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values[record["row"]] = float(record["value"])
    missed = set(re.findall(r"^row (\w+), missed", log, flags=re.MULTILINE))
    return values, missed


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = [
        "| case | " + " | ".join(label for _, label in ROWS) + " |",
        "|---|" + "---|" * len(ROWS),
    ]
    absent = []

    # run every case, one simulation at a time
    for name, config, corner, settings in CASES:
        spec, log = simulate(name, config, corner, settings)
        values, missed = read_case(spec, log)
        cells = []
        for row, _ in ROWS:
            if row not in values:
                absent.append(f"{name}.{row}")
                cells.append("no figure")
                continue
            cells.append(f"{values[row]:.4g}" + (" (missed)" if row in missed else ""))
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
        print(f"crossings: {name}: {len(values)} figures, missed: {', '.join(sorted(missed)) or 'none'}", flush=True)

    # write the table
    (OUT / "table.md").write_text("\n".join(lines) + "\n")
    print(f"crossings: table written to {OUT / 'table.md'}")
    if absent:
        print(f"crossings: no figure for {', '.join(absent)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
