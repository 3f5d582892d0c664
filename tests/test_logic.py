"""scripts/logic.py: reading the testbenches' counts, and a run that must fail."""
from pathlib import Path

import pytest

import logic

CASE = Path(__file__).resolve().parent / "cases" / "logic_bench.txt"  # amp_ctrl_tb with tail level 2 decoded as 0111

RESET_OUTPUT = "amp_ctrl_reset_tb: 113 checks\nreset_unknowns = 0\n"


def test_counts_are_read_from_a_known_output():
    assert logic.figure(CASE.read_text(), "failures") == 206
    assert logic.figure(RESET_OUTPUT, "reset_unknowns") == 0
    assert logic.figure("reset_unknowns = 12\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("line", ["failures = 2O6", "failures = -1", "failures: 206", "failures = 206 3",
                                  "failures = ", "failures = 2.0"])
def test_a_garbled_count_fails(line):
    with pytest.raises(logic.LogicError):
        logic.figure(f"amp_ctrl_tb: 1450 checks\n{line}\n", "failures")


def test_a_missing_or_repeated_count_fails():
    text = CASE.read_text()
    with pytest.raises(logic.LogicError):
        logic.figure(text.replace("failures = 206\n", ""), "failures")
    with pytest.raises(logic.LogicError):
        logic.figure(text + "failures = 0\n", "failures")
    with pytest.raises(logic.LogicError):
        logic.figure(text, "reset_unknowns")


def test_a_bench_that_prints_no_count_fails(tmp_path, monkeypatch, capsys):
    quiet = tmp_path / "quiet.sv"
    quiet.write_text("module quiet;\n    initial $display(\"quiet: no count\");\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCHES", {"quiet": ([str(quiet)], "failures")})
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_a_bench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n    initial begin\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.compile_bench("broken", [str(broken)], tmp_path)


def test_a_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "TABLE", tmp_path / "table.csv")
    assert logic.main() != 0
    assert "cannot open" in (tmp_path / "amp_ctrl_tb.log").read_text()
