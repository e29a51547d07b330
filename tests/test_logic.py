"""Controller bench tests"""

import subprocess
import sys

import pytest

from conftest import ROOT
from elavo import MeasurementError
from elavo.logic import RESET, SELF_CHECK, Bench, count, read_result, simulate

STAND_IN = Bench("stand-in", "stand_in_tb.sv", "stand_in_tb", "failures", "checks", "miss at ")


def stand_in_bench(tmp_path, body):
    """Write a testbench that prints the given lines and stops."""
    lines = "\n".join(f'        $display("{line}");' for line in body)
    source = tmp_path / "stand_in_tb.sv"
    source.write_text(f"module stand_in_tb;\n    initial begin\n{lines}\n        $finish;\n    end\nendmodule\n")
    return source


def test_known_answer():
    text = "DWELL = 4, SETTLE = 4\nphase start at 0 ps\nchecks = 2240\nfailures = 0\n"
    assert read_result(text, SELF_CHECK, "bench") == (0, 2240, [])
    text = "samples = 65\nunknown_outputs = 0\n"
    assert read_result(text, RESET, "reset") == (0, 65, [])


@pytest.mark.parametrize(
    "text, message",
    [
        ("checks = 10\n", "no 'failures = N' line"),
        ("failures = 0\n", "no 'checks = N' line"),
        ("", "no 'failures = N' line"),
    ],
    ids=["no-count", "no-total", "empty"],
)
def test_missing_line_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_result(text, SELF_CHECK, "bench")


@pytest.mark.parametrize(
    "line",
    ["failures = ", "failures = two", "failures = -1", "failures = 1.5", "failures = 0 of 10", "failures=0"],
)
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError, match="garbled line"):
        read_result(f"checks = 10\n{line}\n", SELF_CHECK, "bench")


def test_repeated_line_fails():
    with pytest.raises(MeasurementError, match="2 lines give failures"):
        count("failures = 0\nfailures = 0\n", "failures", "bench")


def test_bench_that_checked_nothing_fails():
    with pytest.raises(MeasurementError, match="checked nothing"):
        read_result("checks = 0\nfailures = 0\n", SELF_CHECK, "bench")


def test_bench_reporting_a_miss(tmp_path):
    source = stand_in_bench(tmp_path, ["miss at 85000 ps in a phase: gain_ready is 1, model 0", "checks = 40", "failures = 1"])
    text = simulate(STAND_IN, (source,), tmp_path / "run")
    value, total, reports = read_result(text, STAND_IN, source)
    assert (value, total) == (1, 40)
    assert reports == ["miss at 85000 ps in a phase: gain_ready is 1, model 0"]


def test_miss_with_a_zero_count_fails(tmp_path):
    source = stand_in_bench(tmp_path, ["miss at 85000 ps in a phase: gain_low is 0, model 1", "checks = 40", "failures = 0"])
    text = simulate(STAND_IN, (source,), tmp_path / "run")
    with pytest.raises(MeasurementError, match="failures = 0 after 1 reports"):
        read_result(text, STAND_IN, source)


def test_missing_tool_fails(tmp_path, monkeypatch):
    source = stand_in_bench(tmp_path, ["checks = 1", "failures = 0"])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog is not on PATH"):
        simulate(STAND_IN, (source,), tmp_path / "run")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "stand_in_tb.sv"
    source.write_text("module stand_in_tb;\n    initial $display(\"checks = 1\")\nendmodule\n")
    with pytest.raises(MeasurementError, match="iverilog failed"):
        simulate(STAND_IN, (source,), tmp_path / "run")


def run_logic(*arguments):
    print(f"running elavo.logic {' '.join(arguments)}", file=sys.stderr)
    return subprocess.run([sys.executable, "-m", "elavo.logic", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_benches_pass_on_the_controller(tmp_path):
    completed = run_logic("--dir", str(tmp_path))
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_broken_source_fails(tmp_path):
    rtl = tmp_path / "lna_gain_ctrl.sv"
    rtl.write_text((ROOT / "rtl" / "lna_gain_ctrl.sv").read_text().replace("endmodule", ""))
    completed = run_logic("--dir", str(tmp_path / "run"), "--rtl", str(rtl))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "iverilog failed on self-check" in completed.stderr
