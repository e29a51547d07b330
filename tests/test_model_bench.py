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
    assert not any(path.endswith(("coil.sp", "lna_core.sp")) for path in includes)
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


def test_spectrum_reads_a_known_tone():
    print("reading a 0 dBm tone and a -40 dBm tone from a record", file=sys.stderr)
    count = int(round(model_bench.RECORD_S / model_bench.SAMPLE_S))
    time = np.arange(count) * model_bench.SAMPLE_S
    peak_0dbm = math.sqrt(2 * 50 * 1e-3)
    signal = peak_0dbm * np.sin(2 * math.pi * 60e9 * time) + 0.01 * peak_0dbm * np.cos(2 * math.pi * 60.15e9 * time)
    frequency, power = model_bench.spectrum(time, signal)
    assert model_bench.tone_power(frequency, power, 60e9) == pytest.approx(0.0, abs=1e-6)
    assert model_bench.tone_power(frequency, power, 60.15e9) == pytest.approx(-40.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="no spectrum bin"):
        model_bench.tone_power(frequency, power, 60.01e9)


def test_intercept_of_known_products():
    print("taking the intercept from lines 50 dB and 60 dB apart", file=sys.stderr)
    frequency = np.arange(0, 200e9, 50e6)
    power = np.full(frequency.shape, -200.0)
    for tone, level in (
        (model_bench.TONE_LOW_HZ, -10.0),
        (model_bench.TONE_HIGH_HZ, -10.0),
        (2 * model_bench.TONE_LOW_HZ - model_bench.TONE_HIGH_HZ, -60.0),
        (2 * model_bench.TONE_HIGH_HZ - model_bench.TONE_LOW_HZ, -70.0),
    ):
        power[int(round(tone / 50e6))] = level
    iip3, fundamental, third = model_bench.intercept(frequency, power, -30.0)
    assert fundamental == pytest.approx(-10.0)
    assert third == pytest.approx(-65.0)
    assert iip3 == pytest.approx(-30.0 + 27.5)
