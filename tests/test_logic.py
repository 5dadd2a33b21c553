import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pytest

import logic
from logic import ADVANCE_CASES, CHECK_CASES, RESET_CASES, SEARCH_CASES, LogicError, parse

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_clean_search_counts():
    result = parse(text("logic_search_clean.txt"), SEARCH_CASES)
    assert result["failures"] == 0
    assert result["checks"] == 84910
    assert result["measures"] == {"search_cycles": 68}


def test_failures_are_counted():
    result = parse(text("logic_search_failures.txt"), SEARCH_CASES)
    assert result["failures"] == 4


def test_reset_unknown_bits_are_summed():
    result = parse(text("logic_reset_unknown.txt"), RESET_CASES, reset=True)
    assert result["unknown"] == 5
    assert result["failures"] == 1


@pytest.mark.parametrize("name", [
    "logic_search_no_summary.txt",
    "logic_search_garbled.txt",
    "logic_search_uncounted.txt",
    "logic_search_missing_case.txt",
    "logic_search_stray.txt",
])
def test_broken_search_output_fails(name):
    with pytest.raises(LogicError):
        parse(text(name), SEARCH_CASES)


def test_reset_summary_must_agree():
    with pytest.raises(LogicError):
        parse(text("logic_reset_miscount.txt"), RESET_CASES, reset=True)


def test_summary_forms_are_not_interchangeable():
    with pytest.raises(LogicError):
        parse(text("logic_reset_unknown.txt"), RESET_CASES)
    with pytest.raises(LogicError):
        parse(text("logic_search_clean.txt"), SEARCH_CASES, reset=True)


def test_empty_output_fails():
    with pytest.raises(LogicError):
        parse("", SEARCH_CASES)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(LogicError):
        logic.simulate("tb_search", tmp_path)


def test_compile_failure_fails(monkeypatch, tmp_path):
    broken = tmp_path / "sources"
    broken.mkdir()
    (broken / "tb_search.sv").write_text("module tb_search;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "BENCHES", broken)
    with pytest.raises(LogicError):
        logic.simulate("tb_search", tmp_path)


def test_time_out_is_not_a_pass(monkeypatch, tmp_path):
    hanging = tmp_path / "sources"
    hanging.mkdir()
    (hanging / "tb_search.sv").write_text("module tb_search;\n  reg clk = 0;\n  always #1 clk = ~clk;\nendmodule\n")
    monkeypatch.setattr(logic, "BENCHES", hanging)
    monkeypatch.setattr(logic, "RUN_SECONDS", 2)
    with pytest.raises(subprocess.TimeoutExpired):
        logic.simulate("tb_search", tmp_path)


def test_clean_check_counts():
    result = parse(text("logic_check_clean.txt"), CHECK_CASES)
    assert result["failures"] == 0
    assert result["checks"] == 2745
    assert result["measures"] == {"check_cycles": 24, "wait_cycles": 64}


def test_check_failures_are_counted():
    result = parse(text("logic_check_failures.txt"), CHECK_CASES)
    assert result["failures"] == 2


def test_check_output_needs_every_case():
    with pytest.raises(LogicError):
        parse(text("logic_check_missing_case.txt"), CHECK_CASES)


def test_case_lists_are_not_interchangeable():
    with pytest.raises(LogicError):
        parse(text("logic_check_clean.txt"), SEARCH_CASES)
    with pytest.raises(LogicError):
        parse(text("logic_search_clean.txt"), CHECK_CASES)


@pytest.mark.parametrize("line, says", [("measure check_cycles 24\n", "check length"),
                                         ("measure wait_cycles 64\n", "wait bound")])
def test_missing_check_measure_fails(monkeypatch, capsys, line, says):
    outputs = {"tb_search": text("logic_search_clean.txt"),
               "tb_check": text("logic_check_clean.txt").replace(line, ""),
               "tb_reset": text("logic_reset_clean.txt"),
               "tb_advance": text("logic_advance_clean.txt")}
    monkeypatch.setattr(logic, "simulate", lambda top, folder: outputs[top])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert says in str(stop.value)


def test_bench_sums_every_testbench(monkeypatch, capsys):
    outputs = {"tb_search": text("logic_search_failures.txt"),
               "tb_check": text("logic_check_failures.txt"),
               "tb_reset": text("logic_reset_clean.txt"),
               "tb_advance": text("logic_advance_failures.txt")}
    monkeypatch.setattr(logic, "simulate", lambda top, folder: outputs[top])
    logic.main()
    printed = capsys.readouterr().out
    assert "failures = 8\n" in printed
    assert f"checks = {84910 + 2745 + 272 + 1171}\n" in printed
    assert "check_cycles = 24\n" in printed
    assert "wait_cycles = 64\n" in printed


def test_clean_advance_counts():
    result = parse(text("logic_advance_clean.txt"), ADVANCE_CASES)
    assert result["failures"] == 0
    assert result["checks"] == 1171
    assert result["measures"] == {}


def test_advance_failures_are_counted():
    result = parse(text("logic_advance_failures.txt"), ADVANCE_CASES)
    assert result["failures"] == 2


@pytest.mark.parametrize("case", ADVANCE_CASES)
def test_advance_output_needs_every_case(case):
    lines = [line for line in text("logic_advance_clean.txt").splitlines() if not line.startswith(f"case {case} ")]
    with pytest.raises(LogicError):
        parse("\n".join(lines), ADVANCE_CASES)


def test_advance_cases_are_their_own():
    with pytest.raises(LogicError):
        parse(text("logic_advance_clean.txt"), CHECK_CASES)
    with pytest.raises(LogicError):
        parse(text("logic_check_clean.txt"), ADVANCE_CASES)


def test_missing_advance_testbench_fails(monkeypatch):
    outputs = {"tb_search": text("logic_search_clean.txt"),
               "tb_check": text("logic_check_clean.txt"),
               "tb_reset": text("logic_reset_clean.txt"),
               "tb_advance": ""}
    monkeypatch.setattr(logic, "simulate", lambda top, folder: outputs[top])
    with pytest.raises(SystemExit):
        logic.main()
