"""Reading subcircuits and splitting OTA outputs from their network"""

import pytest

from filtertools.netlist import NetlistError, instance_model, instance_nets, read_subcircuits, split_drains
from pathlib import Path

CASE = Path(__file__).parent / "cases" / "netlists" / "split.spice"


def test_continuation_and_ports():
    print("reading a subcircuit with a continued line")
    amp = read_subcircuits(CASE.read_text())["amp"]
    assert amp.ports == ["inp", "inn", "outp", "outn", "vbnc", "vbpc", "vdd", "vss"]
    assert amp.lines[-1] == "Xsub outp outn vdd vss load"
    assert instance_model(amp.lines[-1]) == "load"
    assert instance_nets(amp.lines[-1]) == ["outp", "outn", "vdd", "vss"]


def test_only_cascodes_move():
    print("splitting the cascodes of outp and outn, drain or source")
    amp = read_subcircuits(CASE.read_text())["amp"]
    moved = split_drains(amp, {"outp", "outn"}, {"vbnc", "vbpc"}, {"outp": "devp", "outn": "devn"})
    assert moved == {"outp": 3, "outn": 2}
    text = "\n".join(amp.lines)
    assert "XMC srcp vbpc devp vdd" in text
    assert "XMA devp vbnc foldp" in text
    # the switch, the capacitor and the instance stay on the network
    assert "XSW outp p1 k4p" in text
    assert "XC1 outp inn" in text
    assert "Xsub outp outn" in text


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError):
        read_subcircuits(".subckt broken a b\nR1 a b 1k\n")


def test_stray_ends_fails():
    with pytest.raises(NetlistError):
        read_subcircuits("R1 a b 1k\n.ends broken\n")
