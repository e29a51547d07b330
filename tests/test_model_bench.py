"""Model bench plumbing"""

import math
import sys

import numpy as np
import pytest

from elavo import MeasurementError
from elavo import model_bench


def test_block_deck_loads_corner_and_listed_cells(tmp_path):
    print("turning the sp bench into a block deck", file=sys.stderr)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    deck = model_bench.block_deck("sp.sp", header, netlist).splitlines()
    assert deck[0] == "elavo S-parameters"
    assert deck[1:3] == [f".include {header}", f".include {netlist}"]
    includes = [line.split()[1] for line in deck if line.lower().startswith(".include")]
    assert not any(path.endswith(("coil.sp", "lna_core.sp", "straps/typical.sp")) for path in includes)
    assert str(model_bench.ROOT / "cells" / "lna.sp") in includes
    assert any(line.startswith(".sp lin 239 1g 120g") for line in deck)


def test_simulation_without_its_output_fails(tmp_path):
    print("running a deck that writes nothing", file=sys.stderr)
    deck = "no output\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasurementError, match="wrote no result.txt"):
        model_bench.simulate(deck, tmp_path / "quiet", ["result.txt"])


def test_garbled_deck_fails(tmp_path):
    print("running a deck with an unknown model", file=sys.stderr)
    deck = "garbled\nq1 c b 0 nosuchmodel\nv1 b 0 dc 0.8\nv2 c 0 dc 1\n.control\nop\nwrdata result.txt v(c)\n.endc\n.end\n"
    with pytest.raises(MeasurementError):
        model_bench.simulate(deck, tmp_path / "garbled", ["result.txt"])


def test_replacement_must_match_one_line(tmp_path):
    print("replacing a bench line that is absent", file=sys.stderr)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    deck = model_bench.block_deck("sp.sp", header, netlist, ((".sp lin 239 1g 120g", ".sp lin 15 57g 64g 1"),))
    assert ".sp lin 15 57g 64g 1" in deck.splitlines()
    with pytest.raises(MeasurementError, match="occurs 0 times"):
        model_bench.block_deck("sp.sp", header, netlist, ((".sp lin 240 1g 120g", ".sp lin 15 57g 64g 1"),))


@pytest.mark.parametrize("text, expected", [(".temp 85\n", 85.0), ("* corner\n.temp -20\n.param vdd=1.9\n", -20.0)])
def test_temperature_from_header(tmp_path, text, expected):
    print(f"reading .temp {expected:g} from a header", file=sys.stderr)
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert model_bench.circuit_temperature(header) == expected


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 85\n", ".temp hot\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    print("reading a header without one numeric .temp", file=sys.stderr)
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(MeasurementError):
        model_bench.circuit_temperature(header)


def test_card_of_an_unknown_corner_fails():
    print("asking the shipped cards for the corner nocorner", file=sys.stderr)
    with pytest.raises(MeasurementError, match="no card for corner nocorner"):
        model_bench.shipped_card("nocorner")


def test_db_error_of_known_networks(tmp_path):
    print("comparing two networks 2 dB apart in S21 at 50 GHz and 0.5 dB apart at 60 GHz", file=sys.stderr)
    from conftest import write_s2p
    from elavo.touchstone import read_s2p

    frequency = np.array([50e9, 60e9, 70e9])
    base = np.zeros((3, 2, 2), dtype=complex)
    base[:, 1, 0] = 10.0
    shifted = base.copy()
    shifted[:, 1, 0] = 10.0 * 10 ** (np.array([-2.0, 0.5, 0.0]) / 20)
    write_s2p(tmp_path / "a.s2p", frequency, base)
    write_s2p(tmp_path / "b.s2p", frequency, shifted)
    first, second = read_s2p(tmp_path / "a.s2p"), read_s2p(tmp_path / "b.s2p")
    assert model_bench.db_error(first, second, 50e9, "s21") == pytest.approx(2.0, abs=1e-4)
    assert model_bench.db_error(second, first, 60e9, "s21") == pytest.approx(0.5, abs=1e-4)
    with pytest.raises(MeasurementError, match="no point at 55 GHz"):
        model_bench.db_error(first, second, 55e9, "s21")
