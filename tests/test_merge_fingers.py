from pathlib import Path

import pytest

from filtertools import merge_fingers

CASES = Path(__file__).parent / "cases"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def geometry(line):
    return dict(pair.split("=") for pair in line.split()[6:])


def test_parallel_fingers_become_one_device_with_their_areas():
    lines = (CASES / "extracted" / "fingers.spice").read_text().splitlines()
    merged, fingers, count, dropped = merge_fingers.merge(lines)
    found = devices(merged)
    assert (fingers, count, dropped) == (4, 2, 1)
    assert set(found) == {"X0", "X3", "X5"}
    values = geometry(found["X0"])
    assert values["nf"] == "3" and float(values["w"]) == 30
    # X1 is turned round: its source area belongs to net a
    assert float(values["ad"]) == 1 + 5 + 7
    assert float(values["as"]) == 2 + 3 + 11
    assert float(values["pd"]) == 4 + 12 + 16
    assert float(values["ps"]) == 6 + 8 + 20
    assert geometry(found["X3"])["nf"] == "1"
    assert "C0 a g 1.5f" in merged and "X5 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85" in merged


def test_suffixed_numbers_are_read():
    assert merge_fingers.number("1.2872k") == pytest.approx(1287.2)
    assert merge_fingers.number("40.58") == pytest.approx(40.58)
    assert merge_fingers.number("3meg") == pytest.approx(3e6)


@pytest.mark.parametrize("line", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=ten l=0.5",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 l=0.5",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5 nf=2",
])
def test_a_garbled_or_unexpected_transistor_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([".subckt x a b g vss", line, ".ends"])


def test_a_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "empty.spice").write_text(".subckt x a\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")])
