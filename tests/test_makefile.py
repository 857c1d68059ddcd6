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


def test_the_extraction_draws_and_merges_biquad_lq_after_the_ota_cell(tmp_path):
    lines = dry_run("extract", tmp_path)
    cell = position(lines, "layout/ota.tcl")
    drawn = position(lines, "layout/biquad_lq.tcl")
    checked = position(lines, "test -s build/layout/biquad_lq.gds")
    extracted = position(lines, "signoff extract signoff/biquad_lq.toml biquad_lq")
    merged = position(lines, "merge_fingers build/extracted/biquad_lq.spice")
    assert cell < drawn < checked < extracted < merged


def test_the_layout_pictures_include_biquad_lq(tmp_path):
    lines = dry_run("layout-plot", tmp_path)
    assert position(lines, "layout/biquad_lq.tcl") < position(lines, "--output doc/biquad_lq_layout.png")
