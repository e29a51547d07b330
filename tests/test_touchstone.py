"""Touchstone reader and stability tests"""

import numpy as np
import pytest
import skrf

from conftest import deck_text, run_ngspice, s_from_y, sweep_frequencies, write_s2p
from elavo import MeasurementError
from elavo.sp import figures
from elavo.stability import determinant, mu, rollett_k
from elavo.touchstone import read_s2p


@pytest.fixture(scope="module")
def rlc_file(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("rlc")
    return run_ngspice(deck_text("rlc_twoport.sp"), workdir, "twoport.s2p")


def vccs_file(workdir, gmr, swap=False):
    replacements = [("gmr=0.2m", f"gmr={gmr}")]
    if swap:
        replacements += [("portnum 1", "portnum 9"), ("portnum 2", "portnum 1"), ("portnum 9", "portnum 2")]
    return run_ngspice(deck_text("vccs_twoport.sp", replacements), workdir, "twoport.s2p")


def test_reader_matches_scikit_rf(rlc_file):
    network = read_s2p(rlc_file, points=120)
    reference = skrf.Network(str(rlc_file))
    np.testing.assert_allclose(network.frequency, reference.f, rtol=1e-12)
    np.testing.assert_allclose(network.s, reference.s, rtol=1e-9, atol=1e-12)


def test_stability_matches_scikit_rf(rlc_file):
    network = read_s2p(rlc_file)
    reference = skrf.Network(str(rlc_file))
    np.testing.assert_allclose(rollett_k(network.s), reference.stability, rtol=1e-9)
    np.testing.assert_allclose(np.abs(determinant(network.s)), np.abs(np.linalg.det(reference.s)), rtol=1e-9)


def test_vccs_network_matches_its_y_matrix(tmp_path):
    network = read_s2p(vccs_file(tmp_path, "0.2m"))
    expected = s_from_y(np.array([[1 / 150, 0.2e-3], [0.1, 1 / 150]]))
    np.testing.assert_allclose(network.s[59], expected, rtol=1e-5)


@pytest.mark.parametrize("gmr, stable", [("0.2m", True), ("2m", False)])
def test_known_stability(tmp_path, gmr, stable):
    network = read_s2p(vccs_file(tmp_path, gmr))
    result = figures(network)
    expected = rollett_k(s_from_y(np.array([[1 / 150, float(gmr.replace("m", "e-3"))], [0.1, 1 / 150]]))[None])[0]
    assert result["k_min"] == pytest.approx(expected, rel=1e-4)
    if stable:
        assert result["k_min"] > 1 and result["delta_max"] < 1
        assert np.all(mu(network.s) > 1)
    else:
        assert result["k_min"] < 1
        assert np.all(mu(network.s) < 1)


def test_swapped_ports_give_the_other_answer(tmp_path):
    (tmp_path / "forward").mkdir()
    (tmp_path / "reverse").mkdir()
    forward = figures(read_s2p(vccs_file(tmp_path / "forward", "0.2m")))
    reverse = figures(read_s2p(vccs_file(tmp_path / "reverse", "0.2m", swap=True)))
    expected = s_from_y(np.array([[1 / 150, 0.2e-3], [0.1, 1 / 150]]))
    assert forward["s21_60_db"] == pytest.approx(20 * np.log10(abs(expected[1, 0])), abs=1e-3)
    assert reverse["s21_60_db"] == pytest.approx(20 * np.log10(abs(expected[0, 1])), abs=1e-3)
    assert forward["s21_60_db"] - reverse["s21_60_db"] > 50


def test_column_order_of_a_written_file(tmp_path):
    s = np.zeros((120, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = 0.1, 3.0, 0.02, 0.2
    network = read_s2p(write_s2p(tmp_path / "order.s2p", sweep_frequencies(), s))
    assert network.s11[0] == pytest.approx(0.1)
    assert network.s21[0] == pytest.approx(3.0)
    assert network.s12[0] == pytest.approx(0.02)
    assert network.s22[0] == pytest.approx(0.2)


@pytest.mark.parametrize("form", ["MA", "DB"])
def test_magnitude_angle_formats(tmp_path, form, rlc_file):
    reference = read_s2p(rlc_file)
    lines = [f"# GHz S {form} R 50"]
    for index, frequency in enumerate(reference.frequency):
        row = [frequency / 1e9]
        for entry in (reference.s11, reference.s21, reference.s12, reference.s22):
            magnitude = abs(entry[index]) if form == "MA" else 20 * np.log10(abs(entry[index]))
            row += [magnitude, np.degrees(np.angle(entry[index]))]
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path = tmp_path / "format.s2p"
    path.write_text("\n".join(lines) + "\n")
    np.testing.assert_allclose(read_s2p(path).s, reference.s, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(read_s2p(path).frequency, reference.frequency, rtol=1e-12)


def test_truncated_mid_line_fails(tmp_path, rlc_file):
    text = rlc_file.read_text()
    path = tmp_path / "cut.s2p"
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(MeasurementError, match=r"cut.s2p:\d+: data line has \d numbers"):
        read_s2p(path)


def test_truncated_at_line_end_fails(tmp_path, rlc_file):
    lines = rlc_file.read_text().splitlines()
    path = tmp_path / "short.s2p"
    path.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(MeasurementError, match="110 frequency points, expected 120"):
        read_s2p(path, points=120)
    with pytest.raises(MeasurementError, match="do not cover the sweep"):
        figures(read_s2p(path))


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("e-01", "e-0x", 1), "not a number"),
        (lambda text: text.replace("# Hz S RI R 50", "# Hz S RI R 75"), "reference impedance is 75 ohm"),
        (lambda text: text.replace("# Hz S RI R 50", "# Hz Y RI R 50"), "parameter is Y"),
        (lambda text: text.replace("# Hz S RI R 50", "# Hz S XY R 50"), "unknown option"),
        (lambda text: text.replace("# Hz S RI R 50", "!"), "data before the option line"),
        (lambda text: text.replace("2.000000e+09", "9.000000e+09", 1), "does not rise strictly"),
        (lambda text: text.replace(" 5.000000e+09", " nan", 1), "not finite"),
        (lambda text: "\n".join(line for line in text.splitlines() if line.startswith(("!", "#"))), "no data lines"),
    ],
    ids=["bad-number", "reference", "parameter", "option", "no-option-line", "frequency-order", "nan", "no-data"],
)
def test_garbled_file_fails(tmp_path, rlc_file, change, message):
    path = tmp_path / "garbled.s2p"
    path.write_text(change(rlc_file.read_text()))
    with pytest.raises(MeasurementError, match=message):
        read_s2p(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_s2p(tmp_path / "absent.s2p")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.s2p"
    path.write_bytes(b"# Hz S RI R 50\n\x00\xff\xfe")
    with pytest.raises(MeasurementError, match="not a text file"):
        read_s2p(path)
