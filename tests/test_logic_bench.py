"""Summary line and failure paths of the logic bench"""

from pathlib import Path

import pytest

from filtertools import logic_bench
from filtertools.logic_bench import LogicBenchError, read_summary

CASES = Path(__file__).parent / "cases" / "logic"


def read_case(name):
    return (CASES / name).read_text()


def test_counts_read_exactly():
    print("reading a summary of 3 failures and 2 unknown bits")
    assert read_summary(read_case("failed.txt")) == (3, 2)


def test_clean_run_reads_zero():
    assert read_summary(read_case("passed.txt")) == (0, 0)


def test_missing_summary_fails():
    with pytest.raises(LogicBenchError, match="found 0"):
        read_summary(read_case("cut_short.txt"))


def test_garbled_summary_fails():
    with pytest.raises(LogicBenchError, match="unreadable"):
        read_summary(read_case("garbled.txt"))


def test_two_summaries_fail():
    with pytest.raises(LogicBenchError, match="found 2"):
        read_summary(read_case("twice.txt"))


def test_missing_simulator_exits_non_zero(tmp_path, monkeypatch):
    print("running the bench with an empty PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--out", str(tmp_path / "run")])
    assert "iverilog is not on PATH" in str(stop.value.code)


def test_missing_model_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("LOGIC_MODEL", str(tmp_path / "absent"))
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--out", str(tmp_path / "run")])
    assert "is missing" in str(stop.value.code)


def test_model_without_its_top_exits_non_zero(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "section1.sv").write_text("module section1; endmodule\n")
    monkeypatch.setenv("LOGIC_MODEL", str(tmp_path / "model"))
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--out", str(tmp_path / "run")])
    assert "no elliptic_lowpass_model.sv" in str(stop.value.code)


def test_packages_come_first(tmp_path, monkeypatch):
    for name in ["biquad_hq.sv", "elliptic_lowpass_model.sv", "charge_pkg.sv", "antialias_rc.sv"]:
        (tmp_path / name).write_text("")
    monkeypatch.setenv("LOGIC_MODEL", str(tmp_path))
    names = [path.name for path in logic_bench.model_sources()]
    assert names == ["charge_pkg.sv", "antialias_rc.sv", "biquad_hq.sv", "elliptic_lowpass_model.sv"]


def test_compile_error_exits_non_zero(tmp_path, monkeypatch):
    print("compiling against a model with a syntax error")
    monkeypatch.setenv("LOGIC_MODEL", str(CASES / "broken_model"))
    with pytest.raises(SystemExit) as stop:
        logic_bench.main(["--out", str(tmp_path / "run")])
    assert "iverilog failed" in str(stop.value.code)
