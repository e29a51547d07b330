"""Strap resistance and inductance"""

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from elavo import MeasurementError
from elavo.straps import METALS, VIAS, bar_inductance, read_table, strap_totals

TABLE = CASES / "straps_bars.tsv"
METAL1 = METALS["Metal1"].sheet_ohm
VIA1 = VIAS["Via1"].ohm


def totals(temperature=27.0):
    return strap_totals(read_table(TABLE), temperature)


def run_script(path, temperature=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = str(temperature)
    print(f"running elavo.straps on {path}", file=sys.stderr)
    return subprocess.run(
        [sys.executable, "-m", "elavo.straps", str(path)], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def edited(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "edited.tsv"
    path.write_text(text.replace(old, new))
    return path


def test_ten_squares_of_metal1():
    ohm, _ = totals()["b1"]
    assert ohm == pytest.approx(10 * METAL1, rel=1e-12)


def test_double_width_halves_resistance():
    result = totals()
    assert result["e1"][0] == pytest.approx(result["b1"][0] / 2, rel=1e-12)


def test_via_arrays_divide_by_count():
    result = totals()
    assert result["b3"][0] - result["b1"][0] == pytest.approx(VIA1, rel=1e-12)
    assert result["e3"][0] - result["b1"][0] == pytest.approx(VIA1 / 4, rel=1e-12)


def test_segments_add_in_series():
    ohm, henry = totals()["vcas2"]
    metal2 = METALS["Metal2"]
    assert ohm == pytest.approx(metal2.sheet_ohm * 6.5 / 2.0 + VIA1 / 8 + METAL1 * 2.0 / 1.2, rel=1e-12)
    parts = bar_inductance(6.5, 2.0, metal2.thickness_um) + bar_inductance(2.0, 1.2, METALS["Metal1"].thickness_um)
    assert henry == pytest.approx(parts, rel=1e-12)


def test_bar_inductance_by_hand():
    # 2e-7 H/m * 100 um * (ln(200 / 1.42) + 0.5) = 109.0 pH for a 1 um by 0.42 um bar
    _, henry = totals()["vcas1"]
    assert METALS["Metal1"].thickness_um == pytest.approx(0.42)
    assert henry * 1e12 == pytest.approx(109.0, rel=0.03)


@pytest.mark.parametrize("temperature", [85.0, -20.0], ids=["hot", "cold"])
def test_temperature_correction(temperature):
    tc1 = METALS["Metal1"].tc1_per_k
    ohm, _ = totals(temperature)["b1"]
    assert ohm == pytest.approx(10 * METAL1 * (1 + tc1 * (temperature - 27.0)), rel=1e-12)
    assert (ohm > 10 * METAL1) == (temperature > 27.0)


def test_command_line_figures_and_temperature():
    nominal = run_script(TABLE)
    hot = run_script(TABLE, 85)
    cold = run_script(TABLE, -20)
    for completed in (nominal, hot, cold):
        assert completed.returncode == 0, completed.stderr

    # Read the printed figures
    def parse(completed):
        return {name: float(value) for name, value in (line.split(" = ") for line in completed.stdout.splitlines())}

    figures = parse(nominal)
    names = ["b1", "e1", "b3", "e3", "vcas1", "vcas2", "vss1"]
    assert list(figures) == [f"strap_{name}_{unit}" for name in names for unit in ("ohm", "ph")]
    assert figures["strap_b1_ohm"] == pytest.approx(10 * METAL1, rel=1e-5)
    assert parse(hot)["strap_b1_ohm"] > figures["strap_b1_ohm"] > parse(cold)["strap_b1_ohm"]
    assert parse(hot)["strap_vcas1_ph"] == figures["strap_vcas1_ph"]


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("b1\tMetal1\t1.0\t10.0\t-", "b1\tMetal1\t1.0 10.0\t-", "4 tab-separated fields"),
        ("e1\tMetal1\t2.0\t10.0\t-", "e1\tMetal1\ttwo\t10.0\t-", "width 'two' is not a number"),
        ("b1\tMetal1", "b1\tMetal6", "unknown layer 'Metal6'"),
        ("Via1:4", "Via5:4", "unknown via layer 'Via5'"),
        ("Via1:4", "Via1:0", "not a positive integer"),
        ("Via1:4", "Via3:4", "do not connect to Metal1"),
        ("e1\tMetal1\t2.0", "e1\tMetal1\t0.0", "width must be positive"),
        ("\t100.0\t", "\t-100.0\t", "length must be positive"),
        ("strap\tlayer", "name\tlayer", "header"),
        ("vcas2\t", "vcas3\t", "no rows for strap vcas2"),
    ],
    ids=["garbled", "word", "layer", "via", "zero_vias", "loose_via", "zero_width", "negative_length", "header", "missing_strap"],
)
def test_bad_table_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(MeasurementError, match=message):
        strap_totals(read_table(path))
    completed = run_script(path)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr


def test_missing_file_fails(tmp_path):
    completed = run_script(tmp_path / "absent.tsv")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "absent.tsv" in completed.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "binary.tsv"
    path.write_bytes(b"strap\tlayer\xff\xfe\x00\n")
    completed = run_script(path)
    assert completed.returncode != 0
    assert "not a text table" in completed.stderr


def test_bad_temperature_fails():
    completed = run_script(TABLE, "hot")
    assert completed.returncode != 0
    assert "SIGNOFF_TEMP" in completed.stderr
