"""Crossings table tests"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def crossings(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "LOGS", tmp_path / "logs")
    monkeypatch.setattr(module, "TABLE", tmp_path / "crossings.md")
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "run.json").write_text(json.dumps({"commit": "abc1234", "changed": False, "date": "2026-12-24"}))
    return module


def write_log(module, bench, corner, text):
    (module.LOGS / f"{bench}.{corner}.log").write_text(text)


def test_figures_read_from_the_summary_line(crossings):
    write_log(crossings, "clock_gen", "hot", "clock_gen hot: start_up=3.0e-07..3.6e-07, edge_ns=0.58\nNot a sign-off.\n")
    found = crossings.figures("clock_gen", "hot")
    assert found == {"edge_ns": 0.58}


def test_failed_run_gives_no_figures(crossings):
    write_log(crossings, "ota", "hot", "ota hot: ngspice: Error: singular matrix; see run.log\n")
    assert crossings.figures("ota", "hot") in (None, {})
    assert crossings.figures("ota", "cold") is None


def test_table_marks_missed_and_failed_runs(crossings):
    corners = [{"name": "hot", "process": "ff", "vdd": 1.62, "temp": 125},
               {"name": "cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"}]
    write_log(crossings, "ota", "hot", "ota hot: gain_db=58.2\n")
    write_log(crossings, "ota", "cold", "ota cold: ngspice: Error: timestep too small\n")
    bad = crossings.write_table(corners, ["ota"])
    table = crossings.TABLE.read_text()
    assert bad == 2
    assert "58.2 (missed)" in table
    assert "run failed" in table
    assert "commit abc1234" in table
    assert "| cold | ss | 1.62 V | -40 C | low |" in table
