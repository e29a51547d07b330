"""Drawn paths cut into the core"""

import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT
from elavo import MeasurementError
from elavo.paths import CUTS, TERMINALS, cut_core, path_values, read_core
from elavo.straps import read_table, strap_totals

CASE = CASES / "paths_core.spice"
TABLE = CASES / "paths_straps.tsv"
LIMITS = ROOT / "signoff" / "elavo.limits.toml"
PORTS = (
    "rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc vss1 vss2 vsub shunt_g dump_b vcas2 vdoff"
).split()

# Node that each path leaves from and the net that it reaches
PATHS = {
    "vss1": ("vss1_core", "vss1"),
    "vss2": ("vss2_core", "vss2"),
    "vc1": ("vc1_core", "vc1"),
    "vc2": ("vc2_core", "vc2"),
    "vsub": ("vsub_core", "vsub"),
    "vcas1": ("vcas1_bases", "vcas1"),
    "vcas2": ("vcas2_bases", "vcas2"),
    "rq": ("rq_return", "vc2_core"),
    "shunt": ("shunt_source", "vss1_core"),
    "dump_b": ("dump_bases", "dump_b"),
    "dumpa": ("dumpa_emitter", "xstage2_n3a"),
    "dumpb": ("dumpb_emitter", "xstage2_n3b"),
    "dump_vc2": ("dump_collectors", "vc2_core"),
}


def cut(case=CASE, table=TABLE, corner="typ", temperature=27.0):
    print(f"cutting {table.name} into {case.name} at {corner} and {temperature:g} C", file=sys.stderr)
    header, elements = read_core(case)
    return cut_core(header, elements, path_values(read_table(table), corner, temperature))


def nodes(lines):
    """Return {element: nodes} of the cut core's lines."""
    found = {}
    for line in lines[1:]:
        name, *words = line.split()
        if name[0] in "CR":
            found[name] = words[:2]
        else:
            found[name] = words[:next(index for index, word in enumerate(words) if word in TERMINALS)]
    return found


def paths(added):
    """Return {name: (node, node, value)} of the added R and L lines."""
    return {name: (first, second, float(value)) for name, first, second, value in map(str.split, added)}


def edited(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} does not contain '{old}'"
    target = tmp_path / path.name
    target.write_text(text.replace(old, new))
    return target


def run_script(*arguments):
    print(f"running elavo.paths on {' '.join(str(argument) for argument in arguments)}", file=sys.stderr)
    return subprocess.run(
        [sys.executable, "-m", "elavo.paths", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
    )


def test_header_and_elements_keep_their_order():
    header = CASE.read_text().splitlines()[1]
    lines, _ = cut()
    assert lines[0] == header
    assert lines[0].split()[2:] == PORTS
    _, elements = read_core(CASE)
    assert list(nodes(lines)) == [element.name for element in elements]


def test_pin_cuts_move_every_terminal():
    found = nodes(cut()[0])
    every = [node for terminals in found.values() for node in terminals]
    for net in ("vss1", "vss2", "vc1", "vc2"):
        assert net not in every
    assert found["X0"] == ["vss1_core", "vc1_core"]
    assert found["X17"] == ["vss2_core", "vc2_core"]
    assert found["Cw1"] == ["vcas2", "vss2_core"]
    assert found["X3"] == ["vss1_core", "xstep_drain", "vsub_core"]


def test_substrate_cut_spares_the_stage1_cap():
    found = nodes(cut()[0])
    assert found["X5"] == ["vss1_core", "vsub"]
    kept = [name for name, terminals in found.items() if "vsub" in terminals]
    assert kept == ["X5"]
    assert found["X2"] == ["vss1_core", "vsub_core"]
    assert found["Cw0"] == ["vss1_core", "vsub_core"]
    assert found["Xstage2_xq4a"][3] == "vsub_core"


def test_inner_cuts_move_the_named_terminals():
    found = nodes(cut()[0])
    assert found["Xstage1_xq2a"] == ["c2", "vcas1_bases", "xstage1_n1a", "vsub_core"]
    assert found["Xstage1_xq2b"][1] == "vcas1_bases"
    assert found["Xstage2_xq4a"] == ["c4", "vcas2_bases", "xstage2_n3a", "vsub_core"]
    assert found["Xstage2_xq4b"][1] == "vcas2_bases"
    assert found["Xstage2_xsteer_xdumpa"] == ["dump_collectors", "dump_bases", "dumpa_emitter", "vsub_core"]
    assert found["Xstage2_xsteer_xdumpb"] == ["dump_collectors", "dump_bases", "dumpb_emitter", "vsub_core"]
    assert found["X28"] == ["c4", "rq_return", "vsub_core"]
    assert found["X14"] == ["xstep_drain", "xstep_gate", "shunt_source", "vsub_core"]

    # Check the nets that the cuts leave in place
    assert found["X20"] == ["vss2_core", "vcas2"]
    assert found["X23"] == ["vss1_core", "vcas1"]
    assert found["X24"] == ["vss2_core", "dump_b"]
    assert found["Cw3"] == ["xstage2_n3a", "vsub_core"]


def test_each_cut_adds_one_r_and_one_l_in_series():
    lines, added = cut()
    assert len(added) == 2 * len(CUTS)
    assert {entry.strap for entry in CUTS} == set(PATHS)
    found = paths(added)
    every = " ".join(lines + added).split()
    for strap, (start, end) in PATHS.items():
        middle = f"path_{strap}"
        assert found[f"Rpath_{strap}"][:2] == (start, middle)
        assert found[f"Lpath_{strap}"][:2] == (middle, end)
        assert every.count(middle) == 2
        assert found[f"Rpath_{strap}"][2] > 0 and found[f"Lpath_{strap}"][2] > 0


@pytest.mark.parametrize(
    "strap, combine",
    [
        ("vss2", lambda totals, index: totals["vss2"][index]),
        ("vsub", lambda totals, index: totals["vsub"][index]),
        ("vcas2", lambda totals, index: totals["vcas2"][index] - totals["vss2"][index]),
    ],
    ids=["pin", "substrate", "less_ground"],
)
def test_path_values_follow_the_strap_totals(strap, combine):
    totals = strap_totals(read_table(TABLE))
    found = paths(cut()[1])
    assert found[f"Rpath_{strap}"][2] == pytest.approx(combine(totals, 0), rel=1e-4)
    assert found[f"Lpath_{strap}"][2] == pytest.approx(combine(totals, 1), rel=1e-4)


def test_slow_hot_metal_raises_resistance_only():
    segments = read_table(TABLE)
    typical = path_values(segments, "typ", 27.0)
    slow = path_values(segments, "wcs", 85.0)
    assert set(slow) == set(PATHS)
    for strap, (ohm, henry) in slow.items():
        assert ohm > typical[strap][0], strap
        assert henry == typical[strap][1], strap


@pytest.mark.parametrize(
    "source, old, new, message",
    [
        (CASE, "Rfloat0", "Lw0 c4 vc2 1e-12\nRfloat0", "element Lw0 is not a device, capacitor or resistor"),
        (CASE, "X24 vss2 dump_b cap_cmim", "X24 vss2 dump_b cap_rfcmim", "device X24 has no known model"),
        (TABLE, "dump_vc2\tMetal4\t6.0\t20.0\t-\tdumpa + dumpb\n", "", "no rows for strap dump_vc2"),
        (CASE, "Xstage2_xq4", "Xstage2_xq5", "path vcas2: no terminal of net vcas2 to move"),
    ],
    ids=["unknown_element", "unknown_model", "missing_strap", "nothing_to_move"],
)
def test_bad_input_fails(tmp_path, source, old, new, message):
    path = edited(tmp_path, source, old, new)
    case, table = (path, TABLE) if source == CASE else (CASE, path)
    with pytest.raises(MeasurementError, match=message):
        cut(case, table)


def test_command_line_writes_every_corner(tmp_path):
    completed = run_script(CASE, TABLE, "--limits", LIMITS, "--output", tmp_path)
    assert completed.returncode == 0, completed.stderr
    with open(LIMITS, "rb") as handle:
        names = {corner["name"] for corner in tomllib.load(handle)["corner"]}
    assert {folder.name for folder in tmp_path.iterdir()} == names

    # Check each corner's netlist
    header = CASE.read_text().splitlines()[1]
    resistance = {}
    for name in names:
        lines = (tmp_path / name / "lna_core.spice").read_text().splitlines()
        assert lines[0].startswith("*")
        assert header in lines
        assert lines[-1] == ".ends lna_core"
        resistance[name] = paths(line for line in lines if line.startswith(("Rpath_", "Lpath_")))["Rpath_vss2"][2]
    assert resistance["slow"] > resistance["typical"] > resistance["fast"]


def test_command_line_fails_on_a_missing_file(tmp_path):
    output = tmp_path / "paths"
    completed = run_script(tmp_path / "absent.spice", TABLE, "--limits", LIMITS, "--output", output)
    assert completed.returncode != 0
    assert "absent.spice" in completed.stderr
    assert not output.exists()
