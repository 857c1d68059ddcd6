"""Carving one OTA out of the flat extracted biquad_hq"""

import os
import shutil

import pytest

from filtertools import ota_offset

FLAT = """* biquad_hq, extracted by Magic
.subckt biquad_hq inp inn outp outn vbn vbnc vbp vbpc vbt vdd vss
X0 o1_n vbnc fold1_n vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.6
X1 xota1_tail vg1_p fold1_p vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.6
X2 fold1_n vg1_n xota1_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.6
X3 outp vbnc fold2_p vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.6
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.6
X5 xcore_k5_n p2 vcmo vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X6 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw0 cmfb1 fold1_n 7.01546e-15
.ends biquad_hq
"""


def test_carves_only_the_first_ota(tmp_path):
    print("carving OTA 1 from a small flat netlist")
    flat = tmp_path / "biquad_hq.spice"
    flat.write_text(FLAT)
    text, count = ota_offset.carve(flat, 1)
    assert count == 3
    lines = text.splitlines()
    assert lines[1].startswith(".subckt ota inp inn outp outn cmfb trimp trimn")
    assert "X0 outn vbnc trimn vss sky130_fd_pr__nfet_01v8" in lines[2]
    assert "X1 xota1_tail inn trimp vdd" in lines[3]
    assert "X2 trimn inp xota1_tail vdd" in lines[4]
    assert lines[-1] == ".ends ota"


def test_second_ota_and_missing_ota(tmp_path):
    flat = tmp_path / "biquad_hq.spice"
    flat.write_text(FLAT)
    text, count = ota_offset.carve(flat, 2)
    assert count == 1
    assert "X3 outp vbnc trimp vss" in text
    flat.write_text(FLAT.replace("fold", "node").replace("xota", "other"))
    with pytest.raises(ota_offset.OffsetError):
        ota_offset.carve(flat, 1)


@pytest.mark.skipif(shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ,
                    reason="ngspice or the kit is not installed")
def test_failed_run_raises(tmp_path, monkeypatch):
    print("running the offset deck on a netlist with no ota subcircuit")
    monkeypatch.setattr(ota_offset, "RUNS", tmp_path)
    with pytest.raises(ota_offset.OffsetError):
        ota_offset.run("broken", "* no ota here\n", 1)
