"""The stability bench's copy of the filter, with each OTA's output devices on a node of their own"""

from pathlib import Path

import pytest

from filtertools.netlist import read_files, read_subcircuits
from filtertools.stability_bench import OTAS, BenchError, probe_copy, margins

SPICE = Path(__file__).resolve().parent.parent / "spice"
NAMES = ["ota", "cmfb", "tg", "nswitch", "s1_core", "section1", "hq_core", "biquad_hq", "lq_core", "biquad_lq",
         "elliptic_lowpass"]


def schematic():
    return read_files([SPICE / f"{name}.spice" for name in NAMES])


def test_every_ota_gets_its_own_nodes():
    print("splitting the five OTAs of the schematic filter")
    text, nodes, ports = probe_copy(schematic(), schematic())
    copies = read_subcircuits(text)
    assert set(copies) == {"ota_probe", "section1_probe", "biquad_hq_probe", "biquad_lq_probe", "elliptic_probe"}
    device_nodes = [nodes[(label, role)] for label, _, _ in OTAS for role in ("dev_p", "dev_n")]
    network_nodes = [nodes[(label, role)] for label, _, _ in OTAS for role in ("out_p", "out_n")]
    assert len(set(device_nodes)) == 10
    assert len(set(network_nodes)) == 10
    assert not set(device_nodes) & set(network_nodes)
    assert nodes[("lq2", "out_p")] == "outp"
    assert nodes[("hq2", "out_p")] == "hq_p"
    assert set(device_nodes) <= set(ports)


def test_ota_copy_moves_only_its_cascodes():
    text, _, _ = probe_copy(schematic(), schematic())
    ota = read_subcircuits(text)["ota_probe"]
    moved = [line.split()[0] for line in ota.lines if "outp_probe" in line.split() or "outn_probe" in line.split()]
    assert sorted(moved) == ["XMCNN", "XMCNP", "XMCPN", "XMCPP"]


def test_missing_cascode_fails():
    cells = schematic()
    cells["ota"].lines = [line for line in cells["ota"].lines if "vbnc" not in line and "vbpc" not in line]
    with pytest.raises(BenchError):
        probe_copy(cells, schematic())


def test_margins_take_the_worse_state_and_flag_no_crossover():
    log = ("loop s1 1 dm 1.2e8 71.5 60\n"
           "loop s1 2 dm 1.5e8 65.25 60\n"
           "loop s1 1 cm 0 -1180 10\n")
    found = margins(log)
    assert found[("s1", "dm")] == [71.5, 65.25]
    assert found[("s1", "cm")] == [-1000.0]
