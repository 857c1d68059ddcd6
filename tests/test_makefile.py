import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target, folder):
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    done = subprocess.run(["make", "-n", target, "PDK_ROOT=/opt/pdk"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def position(lines, text):
    for index, line in enumerate(lines):
        if text in line:
            return index
    raise AssertionError(f"no line with {text!r} in the dry run")


@pytest.mark.parametrize("target", ["response", "signoff", "bench", "blocks"])
def test_a_simulation_target_builds_the_layout_and_its_extraction_first(target, tmp_path):
    lines = dry_run(target, tmp_path)
    drawn = position(lines, "layout/biquad_hq.tcl")
    extracted = position(lines, "signoff extract signoff/biquad_hq.toml")
    merged = position(lines, "filtertools.merge_fingers")
    simulated = position(lines, "signoff sim" if target != "signoff" else "signoff run")
    assert drawn < extracted < merged < simulated


def test_the_response_runs_passband_then_stopband_at_typical(tmp_path):
    lines = dry_run("response", tmp_path)
    passband = position(lines, "passband --corner tt")
    stopband = position(lines, "stopband --corner tt")
    assert passband < stopband
