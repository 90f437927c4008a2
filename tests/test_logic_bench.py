import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as text:
        return text.read()


def replace(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def run(tmp_path, bench):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py"), bench],
                          capture_output=True, text=True, env=env, cwd=ROOT)


# known outputs

def test_clean_logic_run():
    assert logic.read_output("logic", case("logic_run.log")) == {
        "cases": 62, "calibration_cycles": 423, "failures": 0}


def test_truncated_mean_run_counts_its_failures():
    figures = logic.read_output("logic", case("logic_fault_run.log"))
    assert figures["failures"] == 11
    assert figures["cases"] == 62


def test_clean_reset_run():
    assert logic.read_output("reset", case("logic_reset_run.log")) == {
        "checked_bits": 22957, "unknown_outputs": 0}


def test_reset_unknowns_add_up():
    text = case("logic_reset_run.log")
    text = replace(text, "pass to_first_strobe          cmp x checked 517 unknown 0",
                   "FAIL to_first_strobe          cmp x checked 517 unknown 42")
    text = replace(text, "unknown_outputs = 0", "unknown_outputs = 42")
    assert logic.read_output("reset", text)["unknown_outputs"] == 42


# garbled outputs

@pytest.mark.parametrize("old, new", [
    ("failures = 0", "failures = 0x"),
    ("failures = 0", "failures = -1"),
    ("failures = 0", "failures = "),
    ("failures = 0", "failures = 0.0"),
    ("failures = 0", "failure = 0"),
    ("cases = 62", "cases = 61"),
    ("cases = 62", "cases = 62\nfailures = 0"),
    ("pass span_10.02 ", "FAIL span_10.02 "),
    ("pass span_10.02 ", "span_10.02 "),
    ("pass span_10.02 ", "ERROR: gloss_cal_tb.sv:1: pass span_10.02 "),
    ("pass span_10.02 ", "VVP warning: pass span_10.02 "),
])
def test_garbled_logic_output_fails(old, new):
    with pytest.raises(logic.BenchError):
        logic.read_output("logic", replace(case("logic_run.log"), old, new))


def test_failures_hidden_by_a_count_fail():
    text = replace(case("logic_fault_run.log"), "failures = 11", "failures = 0")
    with pytest.raises(logic.BenchError):
        logic.read_output("logic", text)


def test_case_line_after_figures_fails():
    text = case("logic_run.log") + case("logic_run.log").splitlines()[1] + "\n"
    with pytest.raises(logic.BenchError):
        logic.read_output("logic", text)


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 0", "unknown_outputs = 3"),
    ("checked_bits = 22957", "checked_bits = 0"),
    ("cmp x checked 517 unknown 0", "cmp x checked 517 unknown 2"),
    ("cmp x checked 517 unknown 0", "cmp x checked 517 unknown"),
    ("cmp x checked 517 unknown 0", "cmp x checked x unknown 0"),
])
def test_garbled_reset_output_fails(old, new):
    with pytest.raises(logic.BenchError):
        logic.read_output("reset", replace(case("logic_reset_run.log"), old, new))


# missing outputs

@pytest.mark.parametrize("bench, log, name", [
    ("logic", "logic_run.log", "failures"),
    ("logic", "logic_run.log", "cases"),
    ("reset", "logic_reset_run.log", "unknown_outputs"),
    ("reset", "logic_reset_run.log", "checked_bits"),
])
def test_missing_figure_fails(bench, log, name):
    lines = [line for line in case(log).splitlines() if not line.startswith(f"{name} = ")]
    with pytest.raises(logic.BenchError):
        logic.read_output(bench, "\n".join(lines))


@pytest.mark.parametrize("bench, log", [("logic", "logic_run.log"), ("reset", "logic_reset_run.log")])
def test_cut_or_empty_output_fails(bench, log):
    text = case(log)
    with pytest.raises(logic.BenchError):
        logic.read_output(bench, text[: len(text) // 2])
    with pytest.raises(logic.BenchError):
        logic.read_output(bench, "")


def test_case_lines_without_figures_fail():
    lines = [line for line in case("logic_run.log").splitlines() if " = " not in line]
    with pytest.raises(logic.BenchError):
        logic.read_output("logic", "\n".join(lines))


# the command itself

def test_reset_bench_runs(tmp_path):
    result = run(tmp_path, "reset")
    assert result.returncode == 0, result.stderr
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_compile_failure_prints_no_figure(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial $display(\"unknown_outputs = 0\")\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(logic.BENCHES["reset"], "sources", [str(broken)])
    with pytest.raises(logic.BenchError):
        logic.main(["logic.py", "reset"])


def test_simulation_that_stops_on_its_watchdog_fails(tmp_path, monkeypatch, capsys):
    bench = tmp_path / "stuck.sv"
    bench.write_text(
        "module stuck;\n"
        "  logic clk = 1'b0;\n"
        "  always #50 clk = ~clk;\n"
        "  initial begin\n"
        "    $display(\"pass stuck cmp 0 checked 11 unknown 0\");\n"
        "    repeat (20) @(posedge clk);\n"
        "    $fatal(1, \"timeout: the bench did not finish within 20 clock cycles\");\n"
        "  end\n"
        "endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(logic.BENCHES["reset"], "sources", [str(bench)])
    with pytest.raises(logic.BenchError):
        logic.main(["logic.py", "reset"])
    assert " = " not in capsys.readouterr().out


def test_unknown_bench_fails(tmp_path):
    assert run(tmp_path, "nobench").returncode != 0


@pytest.mark.parametrize("rows", [None, "span_10.02 10.02 0.0\n", "span_10.02 10.02\n", "# only a comment\n"])
def test_missing_or_garbled_cases_fail(tmp_path, monkeypatch, capsys, rows):
    cases = tmp_path / "cases.txt"
    if rows is not None:
        cases.write_text(rows)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(logic.BENCHES["logic"], "plusargs", [f"+cases={cases}"])
    with pytest.raises(logic.BenchError):
        logic.main(["logic.py", "logic"])
    assert " = " not in capsys.readouterr().out
