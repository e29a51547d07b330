"""Drawn strap values in the coil models"""

import re
import sys

import pytest

from conftest import ROOT
from elavo.straps import COIL_PARAMETERS, COILS, coil_straps, read_table, strap_totals

TABLE = ROOT / "build" / "layout" / "straps.tsv"
NETLIST = ROOT / "cells" / "lna.sp"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if match is None:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2)[:1].lower(), 1.0)


def lna_text():
    return re.sub(r"\n\+", " ", NETLIST.read_text())


def lna_parameters():
    for line in lna_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "lna":
            return dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
    raise AssertionError(f"{NETLIST} has no .subckt lna")


@pytest.fixture(scope="module")
def drawn():
    # make check draws the core before the tests run, so a missing table is a failure
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make layout first")
    print(f"reading {TABLE}", file=sys.stderr)
    return coil_straps(strap_totals(read_table(TABLE), 27.0, "typ"))


@pytest.mark.parametrize("coil", list(COILS))
def test_coil_parameters_match_the_drawn_paths(drawn, coil):
    parameters = lna_parameters()
    ohm, henry = drawn[coil]
    suffix = COIL_PARAMETERS[coil]
    for kind, value, floor in (("rstrap", ohm, 0.005), ("lstrap", henry, 0.05e-12)):
        name = f"{kind}_{suffix}"
        assert name in parameters, f"{NETLIST} has no parameter {name} for coil {coil}"
        typed = spice_number(parameters[name])
        print(f"{coil} {name}: typed {typed:.4g}, drawn {value:.4g}", file=sys.stderr)
        assert abs(typed - value) <= max(0.02 * abs(value), floor), (
            f"{name} = {parameters[name]} in {NETLIST}, but the drawn paths give {value:.4g}"
        )


@pytest.mark.parametrize("coil", list(COILS))
def test_coil_lines_use_their_parameters(coil):
    suffix = COIL_PARAMETERS[coil]
    lines = [line for line in lna_text().splitlines() if line.lower().startswith(f"x{coil} ")]
    if not lines and coil == "lesd":
        pytest.xfail("cells/lna.sp has no Lesd line yet; its parameters are checked above")
    assert len(lines) == 1, f"{NETLIST} must have one line for coil {coil}"
    words = lines[0].lower().split()
    assert f"lstrap={{lstrap_{suffix}}}" in words
    assert f"rstrap={{rstrap_{suffix}}}" in words
