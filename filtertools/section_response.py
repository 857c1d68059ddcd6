"""Gain of one drawn section alone"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from filtertools import capacitors, dft, modefit
from filtertools.record import CLOCK_HZ, RecordError, sample_record

ROOT = Path(__file__).resolve().parent.parent
TONES_HZ = [125e3, 250e3, 375e3, 500e3]
TONE_PHASES = [0.0, 1.3, 2.9, 4.4]
TONE_PEAK = 0.1
MODES = 1
SAMPLES = 80
RECORD = "record.txt"

# lines of an ngspice log that void a run
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"could not find a valid modelname|singular matrix|unable to open input file|"
                   r"^too (few|many) parameters for subcircuit|no such command|^undefined parameter")


@dataclass
class Section:
    bench: str
    prefix: str
    title: str
    # The tones switch on at time zero and ring the block's own pole; the record starts before that ring has
    # gone, and the fit takes it out with the tones (filtertools.modefit)
    first_sample: float
    includes: tuple
    ports: str
    load: str
    # inner nets of the device under test: OTA outputs, virtual grounds and CMFB control nodes
    outputs: tuple = ("o1_p", "o1_n")
    grounds: tuple = ("vg1_p", "vg1_n", "vg2_p", "vg2_n")
    controls: tuple = ("cmfb1", "cmfb2")


# biquad_hq's pole has a radius of about 0.968 a clock period, biquad_lq's 0.893 and section1's 0.844
SECTIONS = {
    "biquad_hq": Section(
        bench="hq_response", prefix="hq", title="biquad_hq alone, four tones, loaded by biquad_lq's input network",
        first_sample=5.05e-6, includes=("tg", "nswitch", "lq_core", "clock_gen", "bias", "vcm_ref"),
        ports="inp inn out_p out_n",
        load="""* trim DAC input diode on the bias block's trim copy
XMtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load: lq_core whole, its K1 and K3 branches with their switches on the biquad_hq output
* The OTA nodes of biquad_lq are held where its OTAs hold them, virtual grounds at vcmi and outputs at vcmo,
* so the other branches carry no signal and load only the sources.
Cw_outp out_p vss 10f
Cw_outn out_n vss 10f
Xload out_p out_n l_o1_p l_o1_n l_vg1_p l_vg1_n l_o2_p l_o2_n l_vg2_p l_vg2_n p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss lq_core
"""),
    "biquad_lq": Section(
        bench="lq_response", prefix="lq", title="biquad_lq alone, four tones, driving the ADC input, trim code zero",
        first_sample=3.05e-6, includes=("tg", "nswitch", "clock_gen", "bias", "vcm_ref", "trim_dac"),
        ports="inp inn out_p out_n trimp trimn",
        load="""* trim DAC at code zero on the first OTA's folding nodes, as in the filter
Xtrim vss vss vss vss vss itrim trimn trimp vdd vss trim_dac

* the ADC input that the filter output drives
XCadc_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCadc_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
"""),
    "section1": Section(
        bench="s1_response", prefix="s1", title="section1 alone, four tones, loaded by biquad_hq's input network",
        first_sample=3.05e-6, includes=("tg", "nswitch", "hq_core", "clock_gen", "bias", "vcm_ref"),
        ports="inp inn out_p out_n", outputs=(), grounds=("vg_p", "vg_n"), controls=("cmfb",),
        load="""* trim DAC input diode on the bias block's trim copy
XMtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load: hq_core whole, its K1 and K3 branches with their switches on the section1 output
* The OTA nodes of biquad_hq are held where its OTAs hold them, as in hq_response's load.
Cw_outp out_p vss 10f
Cw_outn out_n vss 10f
Xload out_p out_n l_o1_p l_o1_n l_vg1_p l_vg1_n l_o2_p l_o2_n l_vg2_p l_vg2_n p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss hq_core
"""),
}

HELD = """Vl_vg1p l_vg1_p vcmi 0
Vl_vg1n l_vg1_n vcmi 0
Vl_vg2p l_vg2_p vcmi 0
Vl_vg2n l_vg2_n vcmi 0
Vl_o1p l_o1_p vcmo 0
Vl_o1n l_o1_n vcmo 0
Vl_o2p l_o2_p vcmo 0
Vl_o2n l_o2_n vcmo 0
"""

DECK = """{bench}: {title}
.include {header}
.include {netlist}
{includes}

* supply, clock and reference current as the filter's fixture
Vss vss 0 0
Vdd vdd vss {{vdd}}
Vclk clk_src vss pulse(0 {{vdd}} 0 1n 1n 49n 100n)
Rclk clk_src clk 50
Iref vss iref 10u
Rref iref vss 10meg

* phases, biases and references from the real blocks
Xclock clk p1 p1b p1e p2 p2b p2e vdd vss clock_gen
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Xvcm vcmo vcmi vdd vss vcm_ref

* top-level wire loads of the phase lines and references
Cw_p1 p1 vss 80f
Cw_p1b p1b vss 80f
Cw_p1e p1e vss 80f
Cw_p2 p2 vss 80f
Cw_p2b p2b vss 80f
Cw_p2e p2e vss 80f
Cw_vcmo vcmo vss 20f
Cw_vcmi vcmi vss 20f

* four tones of {peak} V peak differential through 100 Ohm a leg, common mode at vdd/2
Bsp src_p vss V = {{vdd/2}} + {half}*({tones})
Bsn src_n vss V = {{vdd/2}} - {half}*({tones})
Rinp src_p inp 100
Rinn src_n inn 100

* device under test, extracted at the corner
Xdut {ports} p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss {cell}

* hold the OTA outputs, virtual grounds and CMFB control nodes for the operating point, released at time zero
* Their DC is set through capacitors alone. With them free, the operating point of biquad_hq's deck at ss_cold
* failed in gmin stepping once in six runs of the same deck; held, it still takes gmin stepping there.
{initial}

{load}{held}
.control
set num_threads=1
save v(out_p) v(out_n)
tran 1n {stop} {start} 10n
wrdata {record} v(out_p)-v(out_n)
rusage tranpoints traniter trantime
.endc
.end
"""


class BenchError(RuntimeError):
    """A simulation that failed or left no usable record."""


def progress(bench, message):
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


def tone_expression():
    return " + ".join(f"sin(2*pi*{frequency:g}*time + {phase:g})" if phase else f"sin(2*pi*{frequency:g}*time)"
                      for frequency, phase in zip(TONES_HZ, TONE_PHASES))


def write_deck(cell, folder, header, netlist):
    section = SECTIONS[cell]
    stop = section.first_sample + (SAMPLES - 1) / CLOCK_HZ + 50e-9
    start = section.first_sample - 150e-9
    includes = "\n".join(f".include {ROOT}/spice/{name}.spice" for name in section.includes)
    starting = ["v(out_p)={vdd/2} v(out_n)={vdd/2}"]
    starting += [f"v(xdut.{net})={{vdd/2}}" for net in section.outputs]
    starting += [f"v(xdut.{net})={{vdd/4}}" for net in section.grounds]
    starting += [f"v(xdut.{net})={{0.42*vdd}}" for net in section.controls]
    initial = ".ic " + " ".join(starting)
    text = DECK.format(bench=section.bench, title=section.title, header=header, netlist=netlist,
                       includes=includes, peak=TONE_PEAK, half=TONE_PEAK / 2, tones=tone_expression(),
                       ports=section.ports, cell=cell, load=section.load, initial=initial,
                       held=HELD if "Xload" in section.load else "", stop=f"{stop * 1e6:.4f}u",
                       start=f"{start * 1e6:.4f}u", record=RECORD)
    path = Path(folder) / f"{section.bench}.sp"
    path.write_text(text)
    return path


def simulate(deck, log, bench="section_response"):
    """Run ngspice in batch on the deck, in its folder; raise BenchError on any failure."""
    folder = deck.parent
    (folder / RECORD).unlink(missing_ok=True)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    text = Path(log).read_text(errors="replace")
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or fatal:
        detail = "; ".join(fatal[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed: {detail} (see {log})")
    effort = dict(re.findall(r"(?m)^Transient (timepoints|iterations|analysis time) = (\S+)", text))
    if len(effort) == 3:
        progress(bench, f"{effort['timepoints']} time points, {effort['iterations']} iterations, "
                        f"{float(effort['analysis time']):.1f} s of transient analysis")
    return folder / RECORD


def measured_gains(record, first_sample=SECTIONS["biquad_hq"].first_sample, bench="section_response"):
    """Gain of each tone in dB, from the record sampled at the falling clk edges."""
    samples = sample_record(record, first_sample, SAMPLES, CLOCK_HZ)
    phasors, offset, poles = modefit.fit(samples, CLOCK_HZ, TONES_HZ, MODES)
    for line in modefit.describe(offset, poles, CLOCK_HZ):
        progress(bench, line)
    return dft.phasor_gains_db(phasors, TONES_HZ, TONE_PEAK)


def model_gains(prefix, values=None):
    """Charge model of one section alone in dB, from its designed capacitors, ideal amplifiers."""
    values = values or capacitors.written_values(prefix)
    gains = capacitors.alone_response(prefix, values, TONES_HZ)
    return [20 * math.log10(abs(gain)) for gain in gains]


def ratio_errors(netlist, cap, prefix, bench="section_response"):
    """Percent error of every extracted ratio against its design, by (name, half), each one logged."""
    errors = {}
    for (name, half), (got, want) in capacitors.extracted_ratios(netlist, cap, prefix).items():
        integrating = capacitors.EXTRACTED_NETS[prefix][name][0]
        errors[(name, half)] = (got / want - 1) * 100
        progress(bench, f"{name[3:].upper()} to {integrating[3:].upper()}, {half} half: {got:.5f} "
                        f"against {want:.5f} designed ({errors[(name, half)]:+.3f}%)")
    return errors


def ripple_imbalance(netlist, prefix="hq", bench="section_response"):
    """Worst |C(ripple, P) - C(ripple, N)| in aF, with the three largest logged."""
    rows = capacitors.ripple_imbalances(netlist, prefix)
    for ripple, positive, negative, difference in rows[:3]:
        progress(bench, f"{ripple} to {positive} less to {negative}: {difference:+.1f} aF")
    return abs(rows[0][3])


def figure(value):
    return f"{round(value, 4) + 0.0:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(SECTIONS), help="the drawn section")
    arguments = parser.parse_args(argv)
    section = SECTIONS[arguments.cell]
    bench = section.bench
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        cap = os.environ["SIGNOFF_CAP"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run this bench through signoff")

    # read the capacitors first, so that a bad netlist fails before the run
    try:
        ratios = ratio_errors(netlist, cap, section.prefix, bench)
        imbalance = ripple_imbalance(netlist, section.prefix, bench)
        floating = capacitors.floating_nets(netlist)
        reference = model_gains(section.prefix)
    except (OSError, ValueError) as problem:
        sys.exit(f"{bench}: cannot read the capacitors: {problem}")

    # simulate and measure
    progress(bench, f"simulating the extracted {arguments.cell} at {corner or 'the corner'}, cap {cap}")
    try:
        deck = write_deck(arguments.cell, folder, header, netlist)
        record = simulate(deck, folder / f"{bench}.log", bench)
        measured = measured_gains(record, section.first_sample, bench)
    except (BenchError, RecordError, dft.ToneError, modefit.FitError, OSError) as problem:
        sys.exit(f"{bench}: {problem}")

    for frequency, got, want in zip(TONES_HZ, measured, reference):
        progress(bench, f"{frequency / 1e3:g} kHz: {got:+.4f} dB measured, {want:+.4f} dB charge model, "
                        f"{got - want:+.4f} dB apart")
        print(f"gain_error_db = {figure(got - want)}")
    for (name, half), error in ratios.items():
        if name == "hq_k6":
            print(f"k6_ratio_error_pct = {figure(error)}")
    print(f"ripple_imbalance_af = {imbalance:.1f}")
    for net in floating:
        progress(bench, f"{net} reaches no device, only couplings")
    print(f"floating_nets = {len(floating)}")


if __name__ == "__main__":
    main()
