"""Drawn paths that the coils close, in the top cell's strap cells"""

import re
import sys

import pytest

from conftest import ROOT
from elavo.paths import corners
from elavo.strap_cells import CELL, STARTS, cell_lines, ports
from elavo.straps import COILS, read_table

TABLE = ROOT / "build" / "layout" / "straps.tsv"
LIMITS = ROOT / "signoff" / "elavo.limits.toml"
NETLIST = ROOT / "cells" / "lna.sp"
FOLDER = ROOT / "cells" / "straps"


def lna_lines():
    text = re.sub(r"\n\+", " ", NETLIST.read_text())
    return [line.lower().split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


@pytest.fixture(scope="module")
def segments():
    # make check draws the core before the tests run, so a missing table is a failure
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make layout first")
    print(f"reading {TABLE}", file=sys.stderr)
    return read_table(TABLE)


@pytest.mark.parametrize("corner", [name for name, _, _ in corners(LIMITS)])
def test_strap_cell_matches_the_drawn_paths(segments, corner):
    name, res, temperature = next(entry for entry in corners(LIMITS) if entry[0] == corner)
    committed = FOLDER / f"{corner}.sp"
    assert committed.is_file(), f"{committed} is missing; run make strap_cells"
    expected = "\n".join(cell_lines(segments, name, res, temperature)) + "\n"
    print(f"comparing {committed} with the strap table at {res} metal and {temperature:g} C", file=sys.stderr)
    assert committed.read_text() == expected, f"{committed} differs from the drawn core; run make strap_cells"


def test_top_cell_places_the_strap_cell():
    lines = [words for words in lna_lines() if words[0] == "xstraps"]
    assert len(lines) == 1, f"{NETLIST} must place {CELL} once"
    assert lines[0][1:] == [*ports(), CELL]


@pytest.mark.parametrize("coil", list(COILS))
def test_each_coil_closes_at_its_path_end(coil):
    lines = [words for words in lna_lines() if words[0] == f"x{coil}"]
    assert len(lines) == 1, f"{NETLIST} must have one line for coil {coil}"
    words = lines[0]
    assert words[1] == f"{coil}_end", f"coil {coil} must start at the end of the path from {STARTS[coil]}"
    assert not any(word.startswith(("lstrap=", "rstrap=")) for word in words), (
        f"coil {coil} carries a path of its own as well as the strap cell's"
    )
