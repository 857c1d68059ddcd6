"""Gain of the drawn biquad_hq alone"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from filtertools import capacitors, dft, modefit
from filtertools.record import CLOCK_HZ, RecordError, sample_record

ROOT = Path(__file__).resolve().parent.parent
TONES_HZ = [125e3, 250e3, 375e3, 500e3]
TONE_PHASES = [0.0, 1.3, 2.9, 4.4]
TONE_PEAK = 0.1
# The tones switch on at time zero and ring the block's own pole (radius about 0.968 a clock period); the
# record starts before that ring has gone, and the fit takes it out with the tones (filtertools.modefit)
FIRST_SAMPLE = 5.05e-6
MODES = 1
SAMPLES = 80
RECORD = "record.txt"
K6_LIMIT_PCT = 1.0

# lines of an ngspice log that void a run
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"could not find a valid modelname|singular matrix|unable to open input file|"
                   r"^too (few|many) parameters for subcircuit|no such command|^undefined parameter")

DECK = """hq_response: biquad_hq alone, four tones, loaded by biquad_lq's input network
.include {header}
.include {netlist}
.include {root}/spice/tg.spice
.include {root}/spice/nswitch.spice
.include {root}/spice/lq_core.spice
.include {root}/spice/clock_gen.spice
.include {root}/spice/bias.spice
.include {root}/spice/vcm_ref.spice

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

* trim DAC input diode on the bias block's trim copy
XMtrim itrim itrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top-level wire loads of the phase lines, references and the biquad_hq output
Cw_p1 p1 vss 80f
Cw_p1b p1b vss 80f
Cw_p1e p1e vss 80f
Cw_p2 p2 vss 80f
Cw_p2b p2b vss 80f
Cw_p2e p2e vss 80f
Cw_vcmo vcmo vss 20f
Cw_vcmi vcmi vss 20f
Cw_hqp hq_p vss 10f
Cw_hqn hq_n vss 10f

* four tones of {peak} V peak differential through 100 Ohm a leg, common mode at vdd/2
Bsp src_p vss V = {{vdd/2}} + {half}*({tones})
Bsn src_n vss V = {{vdd/2}} - {half}*({tones})
Rinp src_p inp 100
Rinn src_n inn 100

* device under test, extracted at the corner
Xdut inp inn hq_p hq_n p1 p1b p1e p2 p2b p2e vcmo vcmi vbn vbnc vbp vbpc vbt vbcm vdd vss biquad_hq

* load: lq_core whole, its K1 and K3 branches with their switches on the biquad_hq output
* The OTA nodes of biquad_lq are held where its OTAs hold them, virtual grounds at vcmi and outputs at vcmo,
* so the other branches carry no signal and load only the sources.
Xload hq_p hq_n lq_o1_p lq_o1_n lq_vg1_p lq_vg1_n lq_out_p lq_out_n lq_vg2_p lq_vg2_n p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss lq_core
Vlq_vg1p lq_vg1_p vcmi 0
Vlq_vg1n lq_vg1_n vcmi 0
Vlq_vg2p lq_vg2_p vcmi 0
Vlq_vg2n lq_vg2_n vcmi 0
Vlq_o1p lq_o1_p vcmo 0
Vlq_o1n lq_o1_n vcmo 0
Vlq_outp lq_out_p vcmo 0
Vlq_outn lq_out_n vcmo 0

.control
set num_threads=1
save v(hq_p) v(hq_n)
tran 1n {stop} {start} 10n
wrdata {record} v(hq_p)-v(hq_n)
rusage tranpoints traniter trantime
.endc
.end
"""


class BenchError(RuntimeError):
    """A simulation that failed or left no usable record."""


def progress(message):
    print(f"hq_response: {message}", file=sys.stderr, flush=True)


def tone_expression():
    return " + ".join(f"sin(2*pi*{frequency:g}*time + {phase:g})" if phase else f"sin(2*pi*{frequency:g}*time)"
                      for frequency, phase in zip(TONES_HZ, TONE_PHASES))


def write_deck(folder, header, netlist):
    stop = FIRST_SAMPLE + (SAMPLES - 1) / CLOCK_HZ + 50e-9
    start = FIRST_SAMPLE - 150e-9
    text = DECK.format(header=header, netlist=netlist, root=ROOT, peak=TONE_PEAK, half=TONE_PEAK / 2,
                       tones=tone_expression(), stop=f"{stop * 1e6:.4f}u", start=f"{start * 1e6:.4f}u",
                       record=RECORD)
    path = Path(folder) / "hq_response.sp"
    path.write_text(text)
    return path


def simulate(deck, log):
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
        progress(f"{effort['timepoints']} time points, {effort['iterations']} iterations, "
                 f"{float(effort['analysis time']):.1f} s of transient analysis")
    return folder / RECORD


def measured_gains(record):
    """Gain of each tone in dB, from the record sampled at the falling clk edges."""
    samples = sample_record(record, FIRST_SAMPLE, SAMPLES, CLOCK_HZ)
    phasors, offset, poles = modefit.fit(samples, CLOCK_HZ, TONES_HZ, MODES)
    for line in modefit.describe(offset, poles, CLOCK_HZ):
        progress(line)
    return dft.phasor_gains_db(phasors, TONES_HZ, TONE_PEAK)


def model_gains(values=None):
    """Charge model of biquad_hq alone in dB, from its designed capacitors, ideal amplifiers."""
    values = values or capacitors.written_values("hq")
    gains = capacitors.high_q_response(values, TONES_HZ)
    return [20 * math.log10(abs(gain)) for gain in gains]


def k6_errors(netlist, cap):
    """Percent error of K6 to CA per half, with every ratio logged."""
    ratios = capacitors.extracted_ratios(netlist, cap)
    errors = []
    for (name, half), (got, want) in ratios.items():
        integrating = capacitors.EXTRACTED_NETS[name][0]
        error = (got / want - 1) * 100
        progress(f"{name[3:].upper()} to {integrating[3:].upper()}, {half} half: {got:.5f} "
                 f"against {want:.5f} designed ({error:+.3f}%)")
        if name == "hq_k6":
            errors.append(error)
    return errors


def figure(value):
    return f"{round(value, 4) + 0.0:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        cap = os.environ["SIGNOFF_CAP"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except KeyError as missing:
        sys.exit(f"hq_response: {missing} is not set; run this bench through signoff")

    # read the capacitors first, so that a bad netlist fails before the run
    try:
        k6 = k6_errors(netlist, cap)
        reference = model_gains()
    except (OSError, ValueError) as problem:
        sys.exit(f"hq_response: cannot read the capacitors: {problem}")

    # simulate and measure
    progress(f"simulating the extracted biquad_hq at {corner or 'the corner'}, cap {cap}")
    try:
        record = simulate(write_deck(folder, header, netlist), folder / "hq_response.log")
        measured = measured_gains(record)
    except (BenchError, RecordError, dft.ToneError, modefit.FitError, OSError) as problem:
        sys.exit(f"hq_response: {problem}")

    for frequency, got, want in zip(TONES_HZ, measured, reference):
        progress(f"{frequency / 1e3:g} kHz: {got:+.4f} dB measured, {want:+.4f} dB charge model, "
                 f"{got - want:+.4f} dB apart")
        print(f"gain_error_db = {figure(got - want)}")
    for error in k6:
        print(f"k6_ratio_error_pct = {figure(error)}")


if __name__ == "__main__":
    main()
