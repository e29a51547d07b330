"""Substrate ties on the vsub net"""

import os
import shutil
import subprocess
import sys
import textwrap

import pytest

from conftest import ROOT

# Small layouts in um: each tie is Activ and pSD with one contact under a
# Metal1 pad; a Via1 joins a pad to the Metal2 line that carries the label.
WRITER = textwrap.dedent(
    """
    import sys
    import klayout.db as db

    path, case = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def tie(x, joined):
        box((1, 0), x, 0, x + 2, 2)
        box((14, 0), x - 0.2, -0.2, x + 2.2, 2.2)
        box((6, 0), x + 0.9, 0.9, x + 1.06, 1.06)
        box((8, 0), x + 0.5, 0.5, x + 1.5, 1.5)
        if joined:
            box((19, 0), x + 0.9, 0.9, x + 1.09, 1.09)

    tie(0, True)
    tie(10, case != "cut")
    box((10, 0), 0.5, 0.5, 11.5, 1.5)

    # a transistor's base contact is no tie
    box((1, 0), 20, 0, 22, 2)
    box((14, 0), 19.8, -0.2, 22.2, 2.2)
    box((26, 0), 19.5, -0.5, 22.5, 2.5)
    box((6, 0), 20.9, 0.9, 21.06, 1.06)
    box((8, 0), 20.5, 0.5, 21.5, 1.5)

    if case != "unlabelled":
        top.shapes(layout.layer(10, 25)).insert(db.DText("vsub", db.DTrans(db.DVector(6, 1))))
    layout.write(path)
    """
)


def klayout_python():
    executable = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    probe = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True)
    if probe.returncode != 0:
        pytest.fail(f"{executable} has no klayout module; set PYTHON_EXE to a Python that has it")
    return executable


def write_case(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    print(f"writing {path}", file=sys.stderr)
    completed = subprocess.run([klayout_python(), "-c", WRITER, str(path), case], capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    return path


def run_ties(path, options=()):
    print(f"running elavo.ties on {path}", file=sys.stderr)
    return subprocess.run(
        [klayout_python(), "-m", "elavo.ties", str(path), "--cell", "lna_core", *options],
        cwd=ROOT, capture_output=True, text=True,
    )


def figures(completed):
    return {name: float(value) for name, value in (line.split(" = ") for line in completed.stdout.splitlines())}


def test_joined_ties_read_zero(tmp_path):
    completed = run_ties(write_case(tmp_path, "joined"))
    assert completed.returncode == 0, completed.stderr
    assert figures(completed) == {"ties": 2, "ties_off_vsub": 0}


def test_a_tie_cut_off_reads_one(tmp_path):
    completed = run_ties(write_case(tmp_path, "cut"))
    assert completed.returncode == 0, completed.stderr
    assert figures(completed) == {"ties": 2, "ties_off_vsub": 1}
    assert "tie off vsub at (10.5, 0.5)" in completed.stderr


def test_missing_label_fails(tmp_path):
    completed = run_ties(write_case(tmp_path, "unlabelled"))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "no label vsub" in completed.stderr


@pytest.mark.parametrize("content", [None, b""], ids=["missing", "empty"])
def test_missing_or_empty_file_fails(tmp_path, content):
    path = tmp_path / "core.gds"
    if content is not None:
        path.write_bytes(content)
    completed = run_ties(path)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "missing or empty" in completed.stderr


def test_label_must_be_a_port_of_the_netlist(tmp_path):
    path = write_case(tmp_path, "joined")
    core = ROOT / "cells" / "lna_core.sp"
    completed = run_ties(path, ["--netlist", str(core)])
    assert completed.returncode == 0, completed.stderr
    netlist = tmp_path / "core.sp"
    netlist.write_text(core.read_text().replace(" vsub", " vsubx"))
    completed = run_ties(path, ["--netlist", str(netlist)])
    assert completed.returncode != 0
    assert "has no port vsub" in completed.stderr
