"""Noise figure and budget tests"""

import math
import subprocess
import sys

import pytest

from conftest import ROOT, deck_text, run_ngspice
from elavo import MeasurementError
from elavo.noise import GROUPS, OTHER, SWITCH, _classify, analyse, band_maximum, check_budget
from elavo.rawfile import read_raw

HOT = (".temp 16.85", ".temp 85")
SQUARED = ("set num_threads=1", "set num_threads=1\nset sqrnoise")


def attenuator(workdir, *replacements):
    return run_ngspice(deck_text("attenuator_3db.sp", replacements), workdir, "noise.raw")


@pytest.fixture(scope="module")
def stage_raw(tmp_path_factory):
    return run_ngspice(deck_text("noise_stage.sp"), tmp_path_factory.mktemp("stage"), "noise.raw", kit=True)


def test_attenuator_at_290_kelvin(tmp_path):
    result = analyse(attenuator(tmp_path))
    assert result.nf_db == pytest.approx(10 * math.log10(2.0), abs=0.05)
    assert result.gain == pytest.approx(1 / (2 * math.sqrt(2)), rel=1e-6)


def test_attenuator_at_85_celsius(tmp_path):
    result = analyse(attenuator(tmp_path, HOT))
    assert result.nf_db == pytest.approx(10 * math.log10(1 + 358.15 / 290.0), abs=0.05)


def test_squared_densities_give_the_same_figure(tmp_path):
    result = analyse(attenuator(tmp_path, HOT, SQUARED))
    assert result.nf_db == pytest.approx(10 * math.log10(1 + 358.15 / 290.0), abs=0.05)


def test_source_resistance_scales_the_reference(tmp_path):
    raw = attenuator(tmp_path)
    assert analyse(raw, rs=100.0).factor - 1 == pytest.approx((analyse(raw).factor - 1) / 2, rel=1e-9)


def test_stage_budget_has_every_group(stage_raw):
    result = analyse(stage_raw)
    totals = check_budget(result, stage_raw)
    for name in GROUPS:
        assert totals[name] > 0, name
    assert sum(totals.values()) == pytest.approx(result.factor - 1, rel=0.01)
    assert 0.5 < result.nf_db < 10


def test_stage_command_line(stage_raw, tmp_path):
    table = tmp_path / "budget.txt"
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.noise", str(stage_raw), "--rs", "50", "--table", str(table)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("nf_db = ")
    assert float(lines[0].split(" = ")[1]) == pytest.approx(analyse(stage_raw).nf_db, abs=1e-4)
    text = table.read_text()
    for name in GROUPS:
        assert name in text


@pytest.mark.parametrize(
    "replacement, group",
    [
        (
            [("xr1 vbias b1 0 rppd w=0.5e-6 l=10e-6 b=0", "rbias vbias b1 1.5k noisy=0"), ("rc vcc c1 200", "rc vcc c1 200 noisy=0")],
            "bias network",
        ),
        ([("xlb1 b1x b1 coil l=100p", "lb1 b1x b1 100p"), ("xle1 e1 0 coil l=30p", "le1 e1 0 30p")], "coil loss"),
    ],
    ids=["no-bias-noise", "no-coil-noise"],
)
def test_budget_fails_when_a_group_is_empty(tmp_path, replacement, group):
    raw = run_ngspice(deck_text("noise_stage.sp", replacement), tmp_path, "noise.raw", kit=True)
    result = analyse(raw)
    with pytest.raises(MeasurementError, match=f"group\\(s\\) empty: {group}"):
        check_budget(result, raw)


def test_attenuator_command_line_fails_on_the_budget(tmp_path):
    raw = attenuator(tmp_path)
    completed = subprocess.run([sys.executable, "-m", "elavo.noise", str(raw)], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert (
        "empty: base resistance, emitter resistance, collector resistance, parasitic base, "
        "base shot, collector shot, coil loss" in completed.stderr
    )


@pytest.mark.parametrize(
    "names, group",
    [({"re"}, "emitter resistance"), ({"rc", "rci"}, "collector resistance"), ({"rbp"}, "parasitic base")],
    ids=["re", "rc", "rbp"],
)
def test_budget_fails_without_an_npn_resistance(stage_raw, names, group):
    result = analyse(stage_raw)
    kept = [item for item in result.generators if item.name not in names]
    assert len(kept) == len(result.generators) - len(names)
    result.generators = kept
    with pytest.raises(MeasurementError, match=f"group\\(s\\) empty: {group}$"):
        check_budget(result, stage_raw)


def test_stage_npn_resistances_are_not_base_resistance(stage_raw):
    result = analyse(stage_raw)
    base = [item.name for item in result.generators if item.group == "base resistance"]
    assert sorted(base) == ["rb", "rbi"]
    totals = check_budget(result, stage_raw)
    print(f"stage budget: {', '.join(f'{name} {value:.4f}' for name, value in totals.items())}")
    assert totals[OTHER] < 0.1 * (result.factor - 1)


@pytest.mark.parametrize(
    "device, generator, group",
    [
        ("q.xq1.qnpn13g2", "rbi", "base resistance"),
        ("q.xq1.qnpn13g2", "rb", "base resistance"),
        ("q.xlna.xcore.xq1.qnpn13g2", "re", "emitter resistance"),
        ("q.xq1.qnpn13g2", "rc", "collector resistance"),
        ("q.xq1.qnpn13g2", "rci", "collector resistance"),
        ("q.xq1.qnpn13g2", "rbp", "parasitic base"),
        ("q.xq1.qnpn13g2", "ib", "base shot"),
        ("q.xq1.qnpn13g2", "ibep", "base shot"),
        ("q.xq1.qnpn13g2", "ic", "collector shot"),
        ("q.xq1.qnpn13g2", "iccp", "other"),
        ("q.xq1.qnpn13g2", "rs", "other"),
        ("q.xq1.qnpn13g2", "1overfbe", "other"),
        ("n.xlna.xcore.xr1.nr1", "end 1 parasitic shot noise", "other"),
        ("r.xlna.xlb1.r1", "thermal", "coil loss"),
        ("r.xlna.xlb1.r2", "thermal", "coil loss"),
        ("n.xlna.xcore.xr1.nr1", "end 1 resistance thermal noise", "bias network"),
        ("r.xq1.rsub", "thermal", "other"),
        ("r.xdut.xcore.xstage1.xcin.r1", "thermal", "other"),
        ("n.xdut.xcore.xstage2.xrq.nr1", "body thermal noise", "bias network"),
        ("rc", "thermal", "bias network"),
        ("n.xdut.xcore.xstep.xswitch.nsg13_lv_nmos", "idid", SWITCH),
        ("n.xdut.xsteerdrv.xshift.nsg13_hv_pmos", "flicker#2", SWITCH),
        ("n.xdut.xcore.xstep.xrgate.nr1", "body thermal noise", "bias network"),
    ],
)
def test_generator_groups(device, generator, group):
    assert _classify(device, generator, {("xq1",), ("xlna", "xcore", "xq1")}) == group


@pytest.fixture(scope="module")
def switch_raw(tmp_path_factory):
    return run_ngspice(deck_text("noise_switch.sp"), tmp_path_factory.mktemp("switch"), "noise.raw", kit=True)


def test_switch_raw_repeats_a_name(switch_raw):
    with pytest.raises(MeasurementError, match="repeats a variable name"):
        read_raw(switch_raw)
    names = read_raw(switch_raw, repeats=True)[0].names
    flicker = [name for name in names if "nsg13_lv_nmos_flicker" in name]
    assert [name.rsplit("_", 1)[1] for name in flicker] == ["flicker", "flicker#2"]


def test_switch_has_a_group_of_its_own(switch_raw, stage_raw):
    result = analyse(switch_raw)
    totals = check_budget(result, switch_raw)
    switch = [item for item in result.generators if item.group == SWITCH]
    assert {item.device for item in switch} == {"n.xswitch.nsg13_lv_nmos"}
    assert {"flicker", "flicker#2", "idid"} <= {item.name for item in switch}
    assert totals[SWITCH] == pytest.approx(sum(item.power for item in switch) / result.source_power, rel=1e-9)
    assert totals[SWITCH] > 0.01 * (result.factor - 1)
    assert sum(totals.values()) == pytest.approx(result.factor - 1, rel=0.01)
    assert check_budget(analyse(stage_raw), stage_raw)[SWITCH] == 0
    print(f"switch stage: NF {result.nf_db:.2f} dB, switch F - 1 {totals[SWITCH]:.4f} of {result.factor - 1:.4f}")


@pytest.mark.parametrize("order", ["stage-then-switch", "switch-then-stage"])
def test_low_gain_state_command_line(stage_raw, switch_raw, order):
    main, low = (stage_raw, switch_raw) if order == "stage-then-switch" else (switch_raw, stage_raw)
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.noise", str(main), "--low", str(low)], cwd=ROOT, capture_output=True, text=True
    )
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert list(figures) == ["nf_db", "nf_low_db"]
    assert float(figures["nf_db"]) == pytest.approx(analyse(main).nf_db, abs=1e-4)
    assert float(figures["nf_low_db"]) == pytest.approx(analyse(low).nf_db, abs=1e-4)


def test_missing_low_gain_state_fails(stage_raw, tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.noise", str(stage_raw), "--low", str(tmp_path / "absent.raw")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "absent.raw: raw file not found" in completed.stderr


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="absent.raw: raw file not found"):
        analyse(tmp_path / "absent.raw")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text[: len(text) - 60], "truncated or garbled"),
        (lambda text: text.replace("e-10", "e-1O", 1), "not a number"),
        (lambda text: text.replace("No. Points: 1", "No. Points: x"), "point count 'x' is not an integer"),
        (lambda text: text.replace("Values:", "Value:"), "expected 'Values:'"),
        (lambda text: text.replace("voltage-density", "current-density"), "expected voltage densities"),
        (lambda text: text.replace("Noise Spectral Density Curves", "AC Analysis"), "found 0"),
        (lambda text: text + "stray text\n", "expected 'Title:'"),
        (lambda text: "", "empty raw file"),
    ],
    ids=["truncated", "bad-number", "bad-count", "bad-header", "units", "wrong-plot", "trailing", "empty"],
)
def test_garbled_raw_fails(tmp_path, change, message):
    raw = attenuator(tmp_path)
    raw.write_text(change(raw.read_text()))
    with pytest.raises(MeasurementError, match=message):
        analyse(raw)


def test_binary_raw_fails(tmp_path):
    raw = run_ngspice(deck_text("attenuator_3db.sp", [("set filetype=ascii", "set filetype=binary")]), tmp_path, "noise.raw")
    with pytest.raises(MeasurementError, match="binary raw file"):
        analyse(raw)


def test_raw_without_device_vectors_fails(tmp_path):
    raw = attenuator(tmp_path, ("lin 1 60g 60g 1", "lin 1 60g 60g"))
    with pytest.raises(MeasurementError, match="no per-device noise vectors"):
        analyse(raw)


def test_devices_must_add_to_the_total(tmp_path):
    raw = attenuator(tmp_path)
    lines = raw.read_text().rstrip().splitlines()
    lines[-1] = "\t4.0e-10"
    raw.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="devices add to"):
        analyse(raw)


def series_expectation(frequency, element):
    """Noise figure (dB) of a series 20 ohm with L or C across it, at 290 K between 50 ohm ends."""
    omega = 2 * math.pi * frequency
    reactance = 1j * omega * 53e-12 if element == "l" else 1 / (1j * omega * 133e-15)
    z = 20 * reactance / (20 + reactance) / 50
    s21, s22 = 2 / (2 + z), z / (2 + z)
    return -10 * math.log10(abs(s21) ** 2 / (1 - abs(s22) ** 2))


@pytest.mark.parametrize("element, worst", [("l", 64e9), ("c", 57e9)], ids=["rising", "falling"])
def test_band_maximum_in_both_orders(tmp_path, element, worst):
    replacements = [] if element == "l" else [("l1 rfin rfout 53p", "c1 rfin rfout 133f")]
    raw = run_ngspice(deck_text("series_element.sp", replacements), tmp_path, "noise.raw")
    value, where = band_maximum(raw, 50.0, 57e9, 64e9)
    assert where == pytest.approx(worst)
    assert value == pytest.approx(series_expectation(worst, element), abs=0.01)
    assert analyse(raw, frequency=60e9).nf_db == pytest.approx(series_expectation(60e9, element), abs=0.01)
    with pytest.raises(MeasurementError, match="give the one to use"):
        analyse(raw)


def test_band_maximum_needs_the_whole_band(tmp_path):
    raw = run_ngspice(deck_text("series_element.sp", [("lin 15 57g 64g 1", "lin 14 57.25g 63.75g 1")]), tmp_path, "noise.raw")
    with pytest.raises(MeasurementError, match="do not span 57 to 64 GHz"):
        band_maximum(raw, 50.0, 57e9, 64e9)
    with pytest.raises(MeasurementError, match="no point at 6e\\+10 Hz"):
        analyse(raw, frequency=60e9)


def test_stage_sweep_command_line(tmp_path):
    raw = run_ngspice(deck_text("noise_stage.sp", [("lin 1 60g 60g 1", "lin 15 57g 64g 1")]), tmp_path, "noise.raw", kit=True)
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.noise", str(raw), "--table", str(tmp_path / "budget.txt")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert list(figures) == ["nf_db", "nf_max_db"]
    assert float(figures["nf_max_db"]) >= float(figures["nf_db"])
    assert float(figures["nf_db"]) == pytest.approx(analyse(raw, frequency=60e9).nf_db, abs=1e-4)
