"""Section benches: gains, charge models and extracted ratios"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from filtertools import capacitors, section_response
from filtertools.record import RecordError

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "tests" / "cases" / "records"


def write_tones(path, gains_db, stop=31e-6, step=10e-9):
    """A wrdata record of the bench's four tones at the given gains, with a clock-rate ripple off the edge."""
    times = np.arange(round(stop / step) + 1) * step
    values = np.zeros(times.size)
    for frequency, phase, gain in zip(section_response.TONES_HZ, section_response.TONE_PHASES, gains_db):
        values += section_response.TONE_PEAK * 10 ** (gain / 20) * np.sin(2 * math.pi * frequency * times + phase)

    # a swing that is zero at every falling clk edge, as phase 2 would leave
    values += 0.05 * np.sin(2 * math.pi * 10e6 * (times - 50e-9))
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(times, values)))
    return path


def test_known_gains_are_measured(tmp_path):
    print("measuring four tones of known gain at the falling clk edges")
    gains = [-2.85, -1.81, 0.70, 6.43]
    record = write_tones(tmp_path / "record.txt", gains)
    assert section_response.measured_gains(record) == pytest.approx(gains, abs=2e-3)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "short.txt"])
def test_bad_record_fails(name):
    with pytest.raises(RecordError):
        section_response.measured_gains(RECORDS / name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        section_response.measured_gains(tmp_path / "record.txt")


def test_model_is_the_centred_high_q_section():
    print("comparing the charge model of biquad_hq alone with its target H(z)")
    values = capacitors.written_values("hq")
    frequencies = np.array([125e3, 250e3, 375e3, 500e3])
    model = capacitors.alone_response("hq", values, np.concatenate(([1.0], frequencies)))
    numerator, denominator = capacitors.ideal_sections(q_boost=1 + capacitors.HIGH_Q_BOOST)[1]
    z = np.exp(2j * np.pi * frequencies / capacitors.FS)
    ideal = np.polyval(numerator, z) / np.polyval(denominator, z)
    shape = 20 * np.log10(np.abs(model[1:] / model[0]))
    assert shape == pytest.approx(20 * np.log10(np.abs(ideal)), abs=0.01)
    assert section_response.model_gains("hq", values) == pytest.approx(20 * np.log10(np.abs(model[1:])), abs=1e-9)


def test_written_values_are_the_design():
    _, farads = capacitors.design()
    written = capacitors.written_values("hq")
    for name, value in written.items():
        assert value == pytest.approx(farads[name], rel=1e-3), name


def synthetic_netlist(path, same_half_ff=0.0, other_half_ff=0.0):
    """A flat biquad_hq netlist with one unit a capacitor and chosen strays from the second outputs to vg1_p."""
    lines = ["* test netlist", ".subckt biquad_hq inp inn outp outn vdd vss"]
    for name, (_, top, bottom, _) in capacitors.EXTRACTED_NETS["hq"].items():
        units = 5 if name == "hq_ca" else 1
        for half_top, half_bottom in ((top, bottom), (capacitors.mirrored(top), capacitors.mirrored(bottom))):
            for unit in range(units):
                lines.append(f"X{name}{half_top}{unit} {half_top} {half_bottom} sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85")
    lines.append(f"C1 vg1_p outp {same_half_ff * 1e-15:g}" if same_half_ff else "* no same-half stray")
    lines.append(f"C2 outn__1 vg1_p {other_half_ff * 1e-15:g}" if other_half_ff else "* no other-half stray")
    lines.append(".ends biquad_hq")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_k6_counts_strays_of_both_outputs(tmp_path):
    print("reading K6 from a netlist with strays from both second outputs to vg1_p")
    plain = capacitors.extracted_ratios(synthetic_netlist(tmp_path / "plain.spice"), "typ")
    got, _ = plain[("hq_k6", "p")]
    assert got == pytest.approx(0.2)

    # a same-half stray subtracts, another half's (in pieces) adds
    strayed = capacitors.extracted_ratios(
        synthetic_netlist(tmp_path / "strayed.spice", same_half_ff=1.0, other_half_ff=0.25), "typ")
    got, want = strayed[("hq_k6", "p")]
    assert got == pytest.approx((50.0 - 1.0 + 0.25) / 250.0)
    assert want == pytest.approx(50.0 / 250.184024)
    assert strayed[("hq_k6", "n")][0] == pytest.approx(0.2)


def test_k6_follows_the_cap_corner(tmp_path):
    netlist = synthetic_netlist(tmp_path / "strayed.spice", other_half_ff=2.0)
    low = capacitors.extracted_ratios(netlist, "low")[("hq_k6", "p")][0]
    high = capacitors.extracted_ratios(netlist, "high")[("hq_k6", "p")][0]
    unit_low, unit_high = capacitors.mim_ff(4.85, 4.85, "low"), capacitors.mim_ff(4.85, 4.85, "high")
    assert unit_low == pytest.approx(42.8, abs=0.1)
    assert unit_high == pytest.approx(57.9, abs=0.1)
    assert low == pytest.approx((unit_low + 2.0) / (5 * unit_low))
    assert high == pytest.approx((unit_high + 2.0) / (5 * unit_high))
    with pytest.raises(ValueError):
        capacitors.extracted_ratios(netlist, "medium")


def test_netlist_without_capacitors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt biquad_hq a b\n.ends biquad_hq\n")
    with pytest.raises(ValueError):
        capacitors.extracted_ratios(empty, "typ")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_raises(tmp_path):
    print("running ngspice on a deck whose header is missing")
    deck = section_response.write_deck("biquad_hq", tmp_path, tmp_path / "no_header.spice",
                                       tmp_path / "no_netlist.spice")
    with pytest.raises(section_response.BenchError):
        section_response.simulate(deck, tmp_path / "hq_response.log")


def test_bench_outside_signoff_exits(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CAP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        section_response.main(["biquad_hq"])
    assert stop.value.code not in (0, None)


def test_bad_netlist_exits_before_simulating(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    with pytest.raises(SystemExit) as stop:
        section_response.main(["biquad_hq"])
    assert stop.value.code not in (0, None)
    assert not (tmp_path / "hq_response.sp").exists()


def ripple_netlist(path, vdd_vg1_p_af=50.0, vss_fold1_n_af=20.0):
    """A flat netlist with 0.1 fF from every ripple net to both nets of every pair, and two imbalances."""
    lines = ["* test netlist", ".subckt biquad_hq inp inn outp outn vdd vss",
             "X0 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85"]
    for ripple in capacitors.RIPPLE_NETS:
        for pair in capacitors.SENSITIVE_PAIRS["hq"]:
            lines += [f"C{len(lines)} {ripple} {net} 1e-16" for net in pair]

    # part of the vdd imbalance reaches a piece of vg1_p
    lines.append(f"C{len(lines)} vdd vg1_p__2 {vdd_vg1_p_af * 0.6e-18:g}")
    lines.append(f"C{len(lines)} vg1_p vdd {vdd_vg1_p_af * 0.4e-18:g}")
    lines.append(f"C{len(lines)} fold1_n vss {vss_fold1_n_af * 1e-18:g}")
    lines.append(".ends biquad_hq")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ripple_imbalance_known_answer(tmp_path):
    print("reading the ripple couplings of a netlist with two known imbalances")
    netlist = ripple_netlist(tmp_path / "ripple.spice")
    rows = capacitors.ripple_imbalances(netlist)
    ripple, positive, negative, difference = rows[0]
    assert (ripple, positive, negative) == ("vdd", "vg1_p", "vg1_n")
    assert difference == pytest.approx(50.0, abs=1e-6)
    second = rows[1]
    assert second[:3] == ("vss", "fold1_p", "fold1_n")
    assert second[3] == pytest.approx(-20.0, abs=1e-6)
    assert all(abs(row[3]) < 1e-6 for row in rows[2:])
    assert section_response.ripple_imbalance(netlist) == pytest.approx(50.0, abs=1e-6)


def test_ripple_imbalance_swapped_pair_and_larger_negative(tmp_path):
    print("swapping vg1_p and vg1_n, then making the vss imbalance the larger one")
    text = ripple_netlist(tmp_path / "ripple.spice").read_text()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace("vg1_p", "vg1_x").replace("vg1_n", "vg1_p").replace("vg1_x", "vg1_n"))
    rows = capacitors.ripple_imbalances(swapped)
    assert rows[0][:3] == ("vdd", "vg1_p", "vg1_n")
    assert rows[0][3] == pytest.approx(-50.0, abs=1e-6)

    larger = ripple_netlist(tmp_path / "larger.spice", vss_fold1_n_af=80.0)
    rows = capacitors.ripple_imbalances(larger)
    assert rows[0][:3] == ("vss", "fold1_p", "fold1_n")
    assert rows[0][3] == pytest.approx(-80.0, abs=1e-6)
    assert section_response.ripple_imbalance(larger) == pytest.approx(80.0, abs=1e-6)


def test_ripple_imbalance_bad_netlist_fails(tmp_path):
    text = ripple_netlist(tmp_path / "ripple.spice").read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("fold1_n vss 2e-17", "fold1_n vss twenty"))
    with pytest.raises(ValueError):
        capacitors.ripple_imbalances(garbled)

    # a netlist without one of the summing nodes
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in text.splitlines() if "xcore_sum2_n" not in line) + "\n")
    with pytest.raises(ValueError, match="xcore_sum2_n"):
        capacitors.ripple_imbalances(missing)
    with pytest.raises(OSError):
        capacitors.ripple_imbalances(tmp_path / "absent.spice")


@pytest.mark.parametrize("prefix, index", [("s1", 0), ("lq", 2)])
def test_models_of_the_other_sections_are_their_targets(prefix, index):
    print(f"comparing the charge model of {prefix} alone with its target H(z)")
    values = capacitors.written_values(prefix)
    frequencies = np.array([125e3, 250e3, 375e3, 500e3])
    model = capacitors.alone_response(prefix, values, np.concatenate(([1.0], frequencies)))
    numerator, denominator = capacitors.ideal_sections()[index]
    z = np.exp(2j * np.pi * frequencies / capacitors.FS)
    ideal = np.polyval(numerator, z) / np.polyval(denominator, z)
    shape = 20 * np.log10(np.abs(model[1:] / model[0]))
    assert shape == pytest.approx(20 * np.log10(np.abs(ideal)), abs=0.01)
    assert section_response.model_gains(prefix, values) == pytest.approx(20 * np.log10(np.abs(model[1:])), abs=1e-9)


def test_unknown_section_fails():
    with pytest.raises(ValueError):
        capacitors.alone_network("nokit", {})
    with pytest.raises(SystemExit) as stop:
        section_response.main(["biquad_xx"])
    assert stop.value.code not in (0, None)


def section_netlist(path, prefix, units, strays=()):
    """A flat section netlist with the given units of 50 fF a capacitor in each half, and stray couplings."""
    lines = ["* test netlist", ".subckt block inp inn outp outn vdd vss"]
    for name, (_, top, bottom, _) in capacitors.EXTRACTED_NETS[prefix].items():
        for half_top, half_bottom in ((top, bottom), (capacitors.mirrored(top), capacitors.mirrored(bottom))):
            for unit in range(units[name]):
                lines.append(f"X{name}{half_top}{unit} {half_top} {half_bottom} sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85")
    lines += [f"Cs{index} {one} {two} {farads:g}" for index, (one, two, farads) in enumerate(strays)]
    lines.append(".ends block")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_section1_ratios_known_answer(tmp_path):
    print("reading section1's ratios with a stray from the other half's input to vg_p")
    units = {"s1_ca": 10, "s1_c1": 1, "s1_c2": 2, "s1_c3": 2}
    netlist = section_netlist(tmp_path / "s1.spice", "s1", units, [("inn", "vg_p", 1e-15)])
    ratios = capacitors.extracted_ratios(netlist, "typ", "s1")
    assert set(name for name, _ in ratios) == {"s1_c1", "s1_c2", "s1_c3"}
    got, want = ratios[("s1_c1", "p")]
    unit = capacitors.mim_ff(4.85, 4.85)
    assert got == pytest.approx((unit - 1.0) / (10 * unit))
    assert want == pytest.approx(1 / 10.6107, rel=1e-3)
    assert ratios[("s1_c1", "n")][0] == pytest.approx(0.1)
    assert ratios[("s1_c2", "n")][0] == pytest.approx(0.2)


def test_low_q_ratios_known_answer(tmp_path):
    print("reading biquad_lq's ratios with K6's other-half bottom plate coupled to sum2_n")
    units = {"lq_ca": 6, "lq_k1": 1, "lq_k4": 1, "lq_cb": 5, "lq_k5": 2, "lq_k6": 1, "lq_k3": 1}
    netlist = section_netlist(tmp_path / "lq.spice", "lq", units, [("xcore_k6_p", "xcore_sum2_n", 2e-15)])
    ratios = capacitors.extracted_ratios(netlist, "typ", "lq")
    unit = capacitors.mim_ff(4.85, 4.85)
    assert ratios[("lq_k6", "n")][0] == pytest.approx((unit - 2.0) / (5 * unit))
    assert ratios[("lq_k6", "p")][0] == pytest.approx(0.2)
    assert ratios[("lq_k5", "p")][0] == pytest.approx(0.4)
    assert ratios[("lq_k1", "p")][0] == pytest.approx(1 / 6)


def test_low_q_ripple_pairs_hold_the_trim_ports(tmp_path):
    print("reading biquad_lq's ripple imbalance with vdd on trimn")
    lines = ["* test netlist", "X0 vg1_p o1_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85"]
    for ripple in capacitors.RIPPLE_NETS:
        for pair in capacitors.SENSITIVE_PAIRS["lq"]:
            lines += [f"C{len(lines)} {ripple} {net} 1e-16" for net in pair]
    lines.append(f"C{len(lines)} trimn vdd 3e-17")
    netlist = tmp_path / "lq_ripple.spice"
    netlist.write_text("\n".join(lines) + "\n")
    rows = capacitors.ripple_imbalances(netlist, "lq")
    assert rows[0][:3] == ("vdd", "trimp", "trimn")
    assert rows[0][3] == pytest.approx(-30.0, abs=1e-6)
    assert section_response.ripple_imbalance(netlist, "lq") == pytest.approx(30.0, abs=1e-6)

    # biquad_hq's pairs are not all in it
    with pytest.raises(ValueError):
        capacitors.ripple_imbalances(netlist, "hq")


@pytest.mark.parametrize("cell, instance, part", [
    ("biquad_lq", "Xdut inp inn out_p out_n trimp trimn p1", "trim_dac"),
    ("section1", "Xdut inp inn out_p out_n p1", "hq_core"),
    ("biquad_hq", "Xdut inp inn out_p out_n p1", "lq_core"),
])
def test_decks_place_each_section(tmp_path, cell, instance, part):
    deck = section_response.write_deck(cell, tmp_path, "header.spice", "netlist.spice").read_text()
    section = section_response.SECTIONS[cell]
    assert deck.startswith(f"{section.bench}: ")
    assert instance in deck
    assert f"vdd vss {cell}\n" in deck
    assert f"/spice/{part}.spice" in deck
    assert ("Vl_vg1p l_vg1_p vcmi 0" in deck) == (part != "trim_dac")
    start = section.first_sample - 150e-9
    stop = section.first_sample + 7.95e-6
    assert f"tran 1n {stop * 1e6:.4f}u {start * 1e6:.4f}u 10n" in deck


def test_floating_nets_known_answer(tmp_path):
    print("reading a netlist with one shield tied to nothing and one tied through a real resistor")
    netlist = tmp_path / "floating.spice"
    netlist.write_text("\n".join([
        "* test netlist",
        ".subckt block vg1_p vdd vss",
        "X0 vg1_p vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "R1 tied vss 1e3",
        "C1 net_n88_61_515_54_m3 vg1_p 2.4e-15",
        "C2 tied vg1_p 1e-15",
        "C3 vg1_p vss 3e-15",
        "Rfloat0 net_n88_61_515_54_m3 0 1e15",
        ".ends block",
    ]) + "\n")
    assert capacitors.floating_nets(netlist) == ["net_n88_61_515_54_m3"]


def test_floating_nets_none_and_no_device(tmp_path):
    plain = section_netlist(tmp_path / "plain.spice", "s1", {"s1_ca": 10, "s1_c1": 1, "s1_c2": 2, "s1_c3": 2},
                            [("inn", "vg_p", 1e-15)])
    assert capacitors.floating_nets(plain) == []
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\nC1 a b 1e-15\n")
    with pytest.raises(ValueError):
        capacitors.floating_nets(empty)
