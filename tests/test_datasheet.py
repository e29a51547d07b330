"""Datasheet generator tests"""

import json
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, sweep_frequencies, write_s2p
from elavo import MeasurementError
from elavo.datasheet import main

CASE = CASES / "datasheet"
CORNERS = ("typical", "slow", "slow_cold", "fast")
BOLTZMANN = 1.380649e-23

# S21 at 60 GHz and noise figure of each synthetic corner, unequal on purpose
GAIN_DB = {"typical": 19.0, "slow": 15.5, "slow_cold": 18.0, "fast": 21.0}
NF_DB = {"typical": 3.1, "slow": 4.6, "slow_cold": 3.3, "fast": 2.2}

# expected cells: typical, slow, slow_cold, fast, source, run, status
EXPECTED = {
    "s21_band": ("18.25", "9.500 (unmet)", "17.75", "20.50", "extracted layout", "signoff run, bench sp, every corner", "unmet at slow"),
    "s11_band": ("-16.50", "-24.25", "-18.75", "-11.25", "extracted layout", "signoff run, bench sp, every corner", "met"),
    "nf_60ghz": ("3.125", "4.625", "3.375", "2.125", "extracted layout", "signoff run, bench noise, every corner", "met"),
    "s21_mismatch": (
        "18.00 to 18.75 over 3 samples", "n/a", "n/a", "n/a", "extracted layout",
        "signoff run, bench sp, corner typical, mismatch samples 1 to 3", "met",
    ),
    "ip1db": ("-16.25", "n/a", "n/a", "n/a", "extracted layout", "signoff run, bench p1db, corner typical", "met"),
    "power": ("20.50", "n/a", "n/a", "n/a", "extracted layout", "signoff run, bench power, corner typical", "met"),
    "model_agreement": ("0.2500", "0.6250", "0.3750", "1.250 (unmet)", "model", "signoff run, bench model, every corner", "unmet at fast"),
    "nf_stretch": ("3.062", "n/a", "n/a", "n/a", "extracted layout", "signoff run, bench noise, corner typical", "met (stretch goal)"),
    "strap_e1": ("0.4375", "0.6875", "0.5000", "0.3125", "drawn layout widths", "signoff run, bench strap, every corner", "met"),
    "ground_10ph_k_min": (
        "2.125", "3.500", "2.375", "1.375", "extracted layout",
        "signoff run, bench sp, every corner, lpin=10p lshared=2p", "met",
    ),
}


def note(message):
    print(f"test_datasheet: {message}", file=sys.stderr, flush=True)


def write_noise_raw(path, frequency, nf_db, gain=4.0):
    """An ASCII noise raw file with one noiseless-source device that gives nf_db at every point."""
    output = np.sqrt((10.0 ** (np.asarray(nf_db) / 10.0) - 1.0) * 4.0 * BOLTZMANN * 290.0 * 50.0 * gain ** 2)
    names = [("frequency", "frequency"), ("inoise_spectrum", "voltage-density"), ("onoise_spectrum", "voltage-density"), ("onoise_r.xload", "voltage-density")]
    lines = [
        "Title: synthetic noise run",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(frequency)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for index, value in enumerate(frequency):
        lines.append(f" {index}\t{value:.15e}")
        lines += [f"\t{item:.15e}" for item in (output[index] / gain, output[index], output[index])]
    path.write_text("\n".join(lines) + "\n")


def amplifier_s(frequency, gain_db, skew=0.0):
    """A stable two-port with a gain peak near 60 GHz."""
    detune = (frequency - 60e9) / 25e9
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (gain_db / 20.0) / (1.0 + 1j * detune) * (1.0 + skew)
    s[:, 0, 0] = 0.1 + 0.3j * detune / (1.0 + abs(detune))
    s[:, 1, 1] = 0.15 - 0.2j * detune / (1.0 + abs(detune))
    s[:, 0, 1] = 0.002 * np.exp(1j * detune)
    return s


def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def build_run(tmp_path, model=True):
    """Copy the typed case and write the per-corner files that it does not hold."""
    run_folder = tmp_path / "run"
    shutil.copytree(CASE / "run", run_folder)
    spec = run_folder / "spec"
    frequency = sweep_frequencies()
    band = np.linspace(57e9, 64e9, 15)
    for corner in CORNERS:
        sp = spec / "sp" / corner
        sp.mkdir(parents=True)
        write_s2p(sp / "lna.s2p", frequency, amplifier_s(frequency, GAIN_DB[corner]))
        write_lines(sp / "post.log", [f"s21_60_db = {GAIN_DB[corner]}", "s21_min_db = 1", "k_min = 2"])
        noise = spec / "noise" / corner
        noise.mkdir(parents=True)
        write_noise_raw(noise / "noise.raw", band, NF_DB[corner] + 0.02 * (band - 57e9) / 1e9)
        write_lines(noise / "post.log", [f"nf_db = {NF_DB[corner]}", f"nf_max_db = {NF_DB[corner] + 0.14}"])
        strap = spec / "strap" / corner
        write_lines(strap / "command.log", ["strap_e1_ohm = 0.5", "strap_e1_ph = 4.75"])

        if model:
            folder = spec / "model" / corner
            write_s2p(_mkdir(folder) / "model.s2p", frequency, amplifier_s(frequency, GAIN_DB[corner], skew=0.03))
            write_lines(folder / "run.log", ["s21_error_db = 0.25", "gain_ripple_db = 1.5", "iip3_dbm = -7.25", "Note: simulation done"])
            write_lines(folder / "model_nf.txt", ["# frequency_hz nf_model_db nf_transistor_db"] + [
                f"{value:.6e} {NF_DB[corner] + 0.1:.4f} {NF_DB[corner]:.4f}" for value in band
            ])
            write_lines(folder / "model_parameters.txt", ["# model parameters", f"gain_db = {GAIN_DB[corner]}", "iip3_dbm = -7.25", "f_peak_hz = 6.2e10"])
            levels = np.arange(-30.0, -9.0, 1.0)
            write_lines(folder / "model_compression.txt", ["# pavail_dbm pout_dbm gain_db"] + [
                f"{level:.2f} {level + 19.0 - 0.01 * (level + 30) ** 2:.4f} {19.0 - 0.01 * (level + 30) ** 2:.4f}" for level in levels
            ])
            tones = np.arange(59.7e9, 60.35e9, 50e6)
            write_lines(folder / "model_two_tone.txt", ["# frequency_hz pout_dbm"] + [
                f"{value:.6e} {(-5.0 if abs(value - 60.0e9) < 1 or abs(value - 60.1e9) < 1 else -60.0):.2f}" for value in tones
            ])

    power = spec / "power" / "typical"
    write_lines(power / "run.log", [
        "isup                =  -1.025000e-02 from=  4.900000e-08 to=  5.000000e-08",
        "power_mw = 20.5",
        "stage1_ma = 3.0",
        "stage2_ma = 6.0",
        "vce_max_v = 1.04",
    ])

    layout = tmp_path / "layout.png"
    _tiny_png(layout)
    return run_folder


def _mkdir(path):
    path.mkdir(parents=True, exist_ok=True)
    return path


def _tiny_png(path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure = pyplot.figure(figsize=(1, 1))
    figure.savefig(path, dpi=20)
    pyplot.close(figure)


def arguments(tmp_path, run_folder, *extra):
    return [
        str(run_folder),
        "--output", str(tmp_path / "out" / "datasheet.md"),
        "--plots", str(tmp_path / "out" / "plots"),
        "--root", str(CASE),
        "--core-report", str(CASE / "core" / "report.json"),
        "--layout-plot", str(tmp_path / "layout.png"),
        *extra,
    ]


def table(text, first):
    """Rows of the Markdown table whose header starts with first, keyed by their first cell."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"| {first} |"))
    header = [item.strip() for item in re.split(r"(?<!\\)\|", lines[start])[1:-1]]
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [item.strip() for item in re.split(r"(?<!\\)\|", line)[1:-1]]
        assert len(cells) == len(header), line
        rows[cells[0]] = dict(zip(header, cells))
    return rows


@pytest.fixture
def generated(tmp_path):
    run_folder = build_run(tmp_path)
    note(f"writing the datasheet of {run_folder}")
    main(arguments(tmp_path, run_folder))
    text = (tmp_path / "out" / "datasheet.md").read_text()
    return tmp_path, text


def test_every_row_has_its_value_per_corner_and_source(generated):
    _, text = generated
    rows = table(text, "row")
    assert set(rows) == set(EXPECTED)
    for name, expected in EXPECTED.items():
        note(f"checking row {name}")
        row = rows[name]
        found = tuple(row[key] for key in (*CORNERS, "source", "run", "status"))
        assert found == expected, name


def test_printed_figures_without_a_row(generated):
    _, text = generated
    rows = table(text, "figure")
    note(f"{len(rows)} printed figures without a row")
    assert rows["power.stage1_ma (mA)"]["typical"] == "3.000"
    assert rows["power.stage2_ma (mA)"]["typical"] == "6.000"
    assert rows["power.stage2_ma (mA)"]["slow"] == "n/a"
    assert rows["sp.s21_60_db (dB)"]["slow"] == "15.50"
    assert rows["sp.s21_60_db (dB)"]["fast"] == "21.00"
    assert rows["noise.nf_max_db (dB)"]["slow_cold"] == "3.440"
    assert rows["strap.strap_e1_ph (pH)"]["source"] == "drawn layout widths"
    assert rows["model.gain_ripple_db (dB)"]["source"] == "model"
    assert rows["model.iip3_dbm (dBm)"]["fast"] == "-7.250"
    for judged in ("sp.s21_min_db (dB)", "noise.nf_db (dB)", "model.s21_error_db (dB)", "power.power_mw (mW)"):
        assert judged not in rows


def test_heading_core_budget_and_plots(generated):
    tmp_path, text = generated
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by elavo/datasheet.py (make datasheet)")
    assert "`make datasheet` (elavo/datasheet.py)" in text
    assert "SIGNOFF FAIL" in text
    completed = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=CASE, capture_output=True, text=True)
    commit = completed.stdout.strip() if completed.returncode == 0 else "unknown"
    note(f"commit {commit}")
    assert (f"commit {commit}" if commit != "unknown" else "unknown commit") in text
    assert "300.0 um by 120.0 um (36,000 um2)" in text

    # Check the current budget
    budget = table(text, "branch")
    assert budget["stage 1"]["design at typical"] == "3.00 mA"
    assert budget["stage 2"]["design at typical"] == "6.00 mA"
    assert budget["stage 2"]["specification's budget"] == "4 mA"
    assert budget["bias references (ibias1 and ibias2)"]["design at typical"] == "1.075 mA"
    assert budget["total from the supply"]["design at typical"] == "10.25 mA"
    assert "-22 dBm" in text and "within its limit of 30 mW" in text
    assert "has no logic" in text

    # Check every linked image
    out = tmp_path / "out"
    images = re.findall(r"!\[[^\]]*\]\(([^)]+)\)", text)
    assert len(images) == 6
    for image in images:
        path = (out / image).resolve()
        note(f"image {path.name}: {path.stat().st_size} bytes")
        assert path.is_file()
        assert path.stat().st_size < 150_000
    assert (out / "plots" / "datasheet_two_tone.png").is_file()
    assert "| gain_db | 19.0 | 15.5 | 18.0 | 21.0 |" in text


def test_missing_values_csv(tmp_path):
    run_folder = build_run(tmp_path)
    (run_folder / "spec" / "values.csv").unlink()
    with pytest.raises(MeasurementError, match="values.csv not found"):
        main(arguments(tmp_path, run_folder))
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_missing_touchstone(tmp_path):
    run_folder = build_run(tmp_path)
    (run_folder / "spec" / "sp" / "slow" / "lna.s2p").unlink()
    with pytest.raises(MeasurementError, match=r"sp/slow/lna.s2p: Touchstone file not found"):
        main(arguments(tmp_path, run_folder))


@pytest.mark.parametrize(
    "line, message",
    [
        ("s11_band,slow,-24.2x,dB,schematic", r"values.csv:8: value '-24.2x' of row s11_band is not a number"),
        ("s11_band,slow,-24.25,dB", r"values.csv:8: 4 fields, expected 5"),
        ("s11_band,slow hot,-24.25,dB,schematic", r"values.csv:8: where 'slow hot' is neither"),
        ("s11_band,slower,-24.25,dB,schematic", r"values.csv:8: where 'slower' does not start with a corner"),
        ("s11_band,slow,-24.25,dBm,schematic", r"values.csv:8: row s11_band is in 'dBm'"),
        ("s11_bands,slow,-24.25,dB,schematic", r"values.csv:8: row 's11_bands' is not a \[\[spec\]\] row"),
    ],
)
def test_garbled_values_line(tmp_path, line, message):
    run_folder = build_run(tmp_path)
    path = run_folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    assert lines[7] == "s11_band,slow,-24.25,dB,schematic"
    lines[7] = line
    path.write_text("\n".join(lines) + "\n")
    note(f"garbled line: {line}")
    with pytest.raises(MeasurementError, match=message):
        main(arguments(tmp_path, run_folder))


def test_row_without_value(tmp_path):
    run_folder = build_run(tmp_path)
    path = run_folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("s11_band,")))
    with pytest.raises(MeasurementError, match="row s11_band of the configuration has no value"):
        main(arguments(tmp_path, run_folder))


def test_row_without_one_corner(tmp_path):
    run_folder = build_run(tmp_path)
    path = run_folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("strap_e1,slow_cold,0.5,ohm,configured\n", ""))
    with pytest.raises(MeasurementError, match="row strap_e1 has no value at slow_cold"):
        main(arguments(tmp_path, run_folder))


def test_missing_mismatch_sample(tmp_path):
    run_folder = build_run(tmp_path)
    path = run_folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("s21_mismatch,typical sample 3,18.5,dB,schematic\n", ""))
    with pytest.raises(MeasurementError, match="row s21_mismatch has no value at typical sample 3"):
        main(arguments(tmp_path, run_folder))


def _without_model(tmp_path, pending):
    run_folder = build_run(tmp_path, model=False)
    path = run_folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("model_agreement,")))
    report = json.loads((run_folder / "report.json").read_text())
    if pending:
        report["checks"]["spec"]["items"][1] = {
            "name": "model_agreement", "status": "fail", "text": "there is no [[bench]] named model yet",
            "pending": "the model bench is not written yet",
        }
    (run_folder / "report.json").write_text(json.dumps(report))
    return run_folder


def test_open_model_row_is_stated(tmp_path):
    run_folder = _without_model(tmp_path, pending=True)
    main(arguments(tmp_path, run_folder))
    text = (tmp_path / "out" / "datasheet.md").read_text()
    row = table(text, "row")["model_agreement"]
    note(f"model_agreement: {row['status']}")
    assert [row[corner] for corner in CORNERS] == ["not measured"] * 4
    assert row["status"] == "not measured, open item: the model bench is not written yet"
    assert "the two-tone spectrum is not drawn, because the model bench has not run" in text
    assert not (tmp_path / "out" / "plots" / "datasheet_two_tone.png").exists()


def test_missing_model_without_open_item(tmp_path):
    run_folder = _without_model(tmp_path, pending=False)
    with pytest.raises(MeasurementError, match="row model_agreement of the configuration has no value"):
        main(arguments(tmp_path, run_folder))


@pytest.mark.parametrize("name", ["model.s2p", "model_compression.txt", "model_two_tone.txt", "model_nf.txt", "model_parameters.txt"])
def test_missing_model_file(tmp_path, name):
    run_folder = build_run(tmp_path)
    (run_folder / "spec" / "model" / "typical" / name).unlink()
    note(f"without model/typical/{name}")
    with pytest.raises(MeasurementError, match=re.escape(name)):
        main(arguments(tmp_path, run_folder))


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("model_compression.txt", "# pavail_dbm pout_dbm gain_db", "# pout_dbm pavail_dbm gain_db", "does not name the columns"),
        ("model_two_tone.txt", "-60.00", "-60.0x", "a field is not a number"),
        ("model_nf.txt", "# frequency_hz", "frequency_hz", "header line starting with '#'"),
        ("model_parameters.txt", "iip3_dbm = -7.25", "iip3_dbm -7.25", "expected 'name = value'"),
    ],
)
def test_garbled_model_file(tmp_path, name, old, new, message):
    run_folder = build_run(tmp_path)
    path = run_folder / "spec" / "model" / "typical" / name
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(MeasurementError, match=message):
        main(arguments(tmp_path, run_folder))


def test_garbled_compression_table(tmp_path):
    run_folder = build_run(tmp_path)
    path = run_folder / "spec" / "p1db" / "typical" / "p1db_table.txt"
    path.write_text(path.read_text().replace("  17.800", "  17.8OO"))
    with pytest.raises(MeasurementError, match=r"p1db_table.txt:9: a field is not a number"):
        main(arguments(tmp_path, run_folder))


def test_core_size_from_argument(tmp_path):
    run_folder = build_run(tmp_path)
    main(arguments(tmp_path, run_folder, "--core-report", str(tmp_path / "none.json"), "--core-size", "250.5x100.0"))
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert "250.5 um by 100.0 um (25,050 um2)" in text


def test_core_size_disagreeing_with_the_run(tmp_path):
    run_folder = build_run(tmp_path)
    with pytest.raises(MeasurementError, match="--core-size 250.5x100.0 differs"):
        main(arguments(tmp_path, run_folder, "--core-size", "250.5x100.0"))


def test_no_core_area(tmp_path):
    run_folder = build_run(tmp_path)
    with pytest.raises(MeasurementError, match="no area or no width and height of the drawn core"):
        main(arguments(tmp_path, run_folder, "--core-report", str(tmp_path / "none.json")))


def test_command_line(tmp_path):
    run_folder = build_run(tmp_path)
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.datasheet", *arguments(tmp_path, run_folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    note(completed.stderr.strip().splitlines()[-1])
    assert completed.returncode == 0, completed.stderr
    assert (tmp_path / "out" / "datasheet.md").is_file()

    # Fail with a message and no datasheet
    (run_folder / "spec" / "noise" / "fast" / "noise.raw").unlink()
    (tmp_path / "out" / "datasheet.md").unlink()
    completed = subprocess.run(
        [sys.executable, "-m", "elavo.datasheet", *arguments(tmp_path, run_folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    note(completed.stderr.strip().splitlines()[-1])
    assert completed.returncode == 1
    assert "error:" in completed.stderr and "noise/fast/noise.raw" in completed.stderr
    assert not (tmp_path / "out" / "datasheet.md").exists()
