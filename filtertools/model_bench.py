"""Real-number model against the transistor-level filter at 500 kHz"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from filtertools import capacitors, model
from filtertools.section_response import FATAL
from filtertools.record import RecordError, sample_record

ROOT = Path(__file__).resolve().parent.parent

# The model and the transistors get the same tone, brought in from the quiescent filter by a smooth
# envelope, and the gain of each is the ratio of its output's 500 kHz bin to the input's over the same
# window of output samples. The onset's transient is in both, so the comparison needs no steady state.
TONE_HZ = 500e3
TONE_PEAK = 0.1
ENVELOPE = 2e-6
FIRST_SAMPLE = 2.05e-6
SAMPLES = 60
STOP = 8.0e-6
# the model alone in steady state, for reference
STEADY_SETTLE = 1000
STEADY_SAMPLES = 200
# The settling error is exp(-2 pi f t), f the closed-loop bandwidth of the output OTA in its phase-1
# network from an AC run and t the time into the phase at which the settling row reads it. This
# single-pole estimate leaves out slewing and the switches' resistance, so it reads low.
SETTLE_TIME = 40e-9
SWING = 0.6
RECORD = "record.txt"
SWEEP = "ota_sweep.txt"

BLOCKS = """model blocks: OTA transfer, OTA closed-loop bandwidth in the output integrator, anti-alias resistor
.include {header}
.include {netlist}

.options reltol=1e-7 vntol=1e-10 abstol=1e-15 gmin=1e-15

* supplies and references
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Iref vss iref 10u
Rref iref vss 10meg
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias
Xvcm vcmo vcmi vdd vss vcm_ref
Rtrim itrim vss 10k

* open loop: a DC loop sets the output difference, so the input follows the transfer
Vtarget target 0 0
Bdiff vid 0 v = v(target) - (v(outp) - v(outn))
Bsrc_p src_p 0 v = v(vcmi) + v(vid)/2
Bsrc_n src_n 0 v = v(vcmi) - v(vid)/2
Rsrc_p src_p inp 100
Rsrc_n src_n inn 100
Bcm cmfb 0 v = v(vbcm) + 10*((v(outp) + v(outn))/2 - v(vcmo))
Xopen inp inn outp outn cmfb fold_p fold_n vbn vbnc vbp vbpc vbt vdd vss ota
Cw_outp outp vss 15f
Cw_outn outn vss 15f
XCadc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCadc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* closed loop: biquad_lq's output OTA in phase 1, CB and K6 back from the output, K3 and K5 in,
* K4 sampling the output and the ADC input on it
* The virtual grounds are biased through 1 GOhm from a DC loop on the output difference, which
* is far below the band of interest.
Cfb_p lp vp {cb_k6}f
Cfb_n ln vn {cb_k6}f
Cin_p ac_p vp {k3_k5}f
Cin_n ac_n vn {k3_k5}f
Vac_p ac_p 0 dc 0 ac 0.5
Vac_n ac_n 0 dc 0 ac 0.5 180
Bbias_p bias_p 0 v = v(vcmi) + (v(lp) - v(ln))/2
Bbias_n bias_n 0 v = v(vcmi) - (v(lp) - v(ln))/2
Rbias_p bias_p vp 1g
Rbias_n bias_n vn 1g
Bcml cml 0 v = v(vbcm) + 10*((v(lp) + v(ln))/2 - v(vcmo))
Xloop vn vp lp ln cml lfold_p lfold_n vbn vbnc vbp vbpc vbt vdd vss ota
Ck4_p lp vss {k4}f
Ck4_n ln vss {k4}f
Cwl_p lp vss 15f
Cwl_n ln vss 15f
XCl_p lp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCl_n ln vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* one leg of the anti-alias resistor, 1 V across
XRaa ra 0 vss sky130_fd_pr__res_high_po w=1.41 l=7.48
Vra ra 0 1

.control
set num_threads=1
dc vtarget -0.63 0.63 0.01
let vod = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata {sweep} vin vod
op
let aa_r_ohm = -1/i(vra)
echo "aa_r_ohm = $&aa_r_ohm"
ac dec 40 1e4 1e9
let closed = db(v(lp) - v(ln))
let low = closed[0]
let edge = low - 3
meas ac f_closed when closed = $&edge fall = 1
echo "f_closed_hz = $&f_closed"
echo "closed_low_db = $&low"
.endc
.end
"""

FILTER = """model: the filter from its quiescent state, a 500 kHz tone brought in smoothly
.include {header}
.include {netlist}
.include {root}/benches/sections.sp
.include {root}/benches/fixture.sp
.include {root}/benches/trim_zero.sp
.include {root}/benches/quiescent.sp

Vdd vdd vss {{vdd}}

* {peak} V peak differential at {frequency:g} Hz, brought in over {envelope_us:g} us by the integral of a Blackman window
.func envelope(t) {{(t < {envelope:g}) ? (0.42*t/{envelope:g} - 0.5*sin(2*pi*t/{envelope:g})/(2*pi) + 0.08*sin(4*pi*t/{envelope:g})/(4*pi))/0.42 : 1}}
Bsp src_p vss V = {{vdd/2}} + {half}*envelope(time)*sin(2*pi*{frequency:g}*time)
Bsn src_n vss V = {{vdd/2}} - {half}*envelope(time)*sin(2*pi*{frequency:g}*time)

.control
set num_threads=1
op
let icvcmo = v(xdut.vcmo)
let icvcmi = v(xdut.vcmi)
let icvbcm = v(xdut.vbcm)
alterparam ic_vcmo = $&icvcmo
alterparam ic_vcmi = $&icvcmi
alterparam ic_vbcm = $&icvbcm
reset
save v(outp) v(outn)
tran 1n {stop} {start} 10n
wrdata {record} v(outp)-v(outn)
rusage tranpoints traniter trantime
.endc
.end
"""


class BenchError(RuntimeError):
    """A simulation that failed or left nothing to measure."""


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def envelope(times):
    """The decks' envelope: the integral of a Blackman window over ENVELOPE, then 1."""
    x = np.clip(np.asarray(times, dtype=float) / ENVELOPE, 0.0, 1.0)
    ramp = 0.42 * x - 0.5 * np.sin(2 * np.pi * x) / (2 * np.pi) + 0.08 * np.sin(4 * np.pi * x) / (4 * np.pi)
    return ramp / 0.42


def tone(times):
    """The differential input that both the transistors and the model get."""
    times = np.asarray(times, dtype=float)
    return TONE_PEAK * envelope(times) * np.sin(2 * np.pi * TONE_HZ * times)


def simulate(deck, log):
    """Run ngspice in batch on the deck in its folder; returns the log text and the CPU seconds."""
    folder = deck.parent
    started = os.times()
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    finished = os.times()
    cpu = finished.children_user - started.children_user + finished.children_system - started.children_system
    text = Path(log).read_text(errors="replace")
    fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or fatal:
        detail = "; ".join(fatal[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {detail} (see {log})")
    return text, cpu


def ota_transfer(path, swing=SWING):
    """DC gain, input offset and cubic term of the OTA from its swept transfer.

    The input difference is fitted as a polynomial of the output difference over the swing,
    vid = a0 + a1 vod + a2 vod^2 + a3 vod^3 + ..., so the gain is 1/a1, the input offset a0 and
    the cubic term a3/a1, in 1/V^2.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise BenchError(f"cannot read the OTA sweep {path}: {problem}") from None
    if table.shape[1] < 4 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected finite columns of vin and vod")
    vin, vod = table[:, 1], table[:, 3]
    inside = np.abs(vod) <= swing
    if inside.sum() < 20 or vod[inside].max() < 0.9 * swing or vod[inside].min() > -0.9 * swing:
        raise BenchError(f"{path}: the sweep does not cover {swing} V of output difference each way")
    coefficients = np.polynomial.polynomial.polyfit(vod[inside], vin[inside], 5)
    if coefficients[1] <= 0:
        raise BenchError(f"{path}: the OTA transfer has no positive slope at the centre")
    return 1 / coefficients[1], coefficients[0], coefficients[3] / coefficients[1]


def subcircuit(netlist, name, target):
    """Copy one subcircuit of a netlist to target, for readers that take a single block."""
    lines = Path(netlist).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise ValueError(f"{netlist}: {len(starts)} subcircuits called {name}")
    for index in range(starts[0], len(lines)):
        if re.match(r"(?i)^\.ends\b", lines[index]):
            Path(target).write_text("\n".join(lines[starts[0]:index + 1]) + "\n")
            return Path(target)
    raise ValueError(f"{netlist}: subcircuit {name} has no .ends")


# the drawn sections, by their cells in the configuration
DRAWN = (("section1", "s1"), ("biquad_hq", "hq"), ("biquad_lq", "lq"))


def extracted_capacitors(netlist, cap, designed, folder):
    """Capacitors in fF of each drawn section that the netlist holds: its extracted ratios, mean of both halves, on
    its designed integrating ones."""
    values = {}
    text = Path(netlist).read_text()
    for cell, prefix in DRAWN:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            progress(f"{cell} is simulated from its schematic, so the model keeps its designed capacitors")
            continue
        block = subcircuit(netlist, cell, Path(folder) / f"{cell}_extracted.spice")
        ratios = capacitors.extracted_ratios(block, cap, prefix)
        for name, (integrating, *_) in capacitors.EXTRACTED_NETS[prefix].items():
            values[integrating] = designed[integrating]
            if name == integrating:
                continue
            halves = [ratios[(name, half)][0] for half in ("p", "n")]
            values[name] = float(np.mean(halves)) * designed[integrating]
            progress(f"{name} extracted {values[name] / designed[integrating]:.5f} of {integrating}, "
                     f"designed {designed[name] / designed[integrating]:.5f}")
    return values


def block_parameters(folder, header, netlist, designed):
    """OTA gain, offset, cubic term and settling error, and the anti-alias resistor, at the corner."""
    deck = Path(folder) / "model_blocks.sp"
    deck.write_text(BLOCKS.format(header=header, netlist=netlist, sweep=SWEEP,
                                  cb_k6=f"{designed['lq_cb'] + designed['lq_k6']:.3f}",
                                  k3_k5=f"{designed['lq_k3'] + designed['lq_k5']:.3f}",
                                  k4=f"{designed['lq_k4']:.3f}"))
    text, cpu = simulate(deck, Path(folder) / "model_blocks.log")
    progress(f"block runs took {cpu:.1f} s of CPU")
    try:
        figures = model.parse_figures(text, ["aa_r_ohm", "f_closed_hz", "closed_low_db"])
    except model.ModelError as problem:
        raise BenchError(f"block runs: {problem}") from None
    gain, input_offset, cubic = ota_transfer(Path(folder) / SWEEP)
    settling = math.exp(-2 * math.pi * figures["f_closed_hz"] * SETTLE_TIME)
    return {
        "gain": gain,
        # the OTA's + input is its virtual ground's N side, so the model's offset has the other sign
        "offset": -input_offset,
        "cubic": cubic,
        "settling": settling,
        "f_closed_hz": figures["f_closed_hz"],
        "aa_r_ohm": figures["aa_r_ohm"],
    }, cpu


def transistor_record(folder, header, netlist):
    start = FIRST_SAMPLE - 150e-9
    deck = Path(folder) / "model_filter.sp"
    deck.write_text(FILTER.format(header=header, netlist=netlist, root=ROOT, peak=TONE_PEAK, half=TONE_PEAK / 2,
                                  frequency=TONE_HZ, envelope=ENVELOPE, envelope_us=ENVELOPE * 1e6,
                                  stop=f"{STOP * 1e6:.4f}u", start=f"{start * 1e6:.4f}u", record=RECORD))
    (Path(folder) / RECORD).unlink(missing_ok=True)
    text, cpu = simulate(deck, Path(folder) / "model_filter.log")
    progress(f"filter run took {cpu:.1f} s of CPU")
    samples = sample_record(Path(folder) / RECORD, FIRST_SAMPLE, SAMPLES)
    return samples, cpu


def model_parameters(blocks, designed, drawn, cap_corner):
    corner = capacitors.CAP_CORNERS[cap_corner]
    parameters = dict(designed)
    parameters.update(drawn)
    parameters.update(model.ota_parameters(blocks["gain"], blocks["settling"], blocks["offset"], blocks["cubic"]))
    parameters["aa_r_ohm"] = blocks["aa_r_ohm"]
    parameters["aa_cdiff_ff"] = 4 * capacitors.mim_ff(33.76, 33.76, corner)
    parameters["aa_ccm_ff"] = capacitors.mim_ff(22.21, 22.21, corner) + 5.0
    return parameters


def window_gain(samples, first=FIRST_SAMPLE):
    instants = first + np.arange(len(samples)) / model.CLOCK_HZ
    return model.gain_db(samples, tone(instants), TONE_HZ)


def figure(value):
    return f"{round(value, 4) + 0.0:.4f}"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        cap = os.environ["SIGNOFF_CAP"]
        corner = os.environ.get("SIGNOFF_CORNER", "the corner")
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run this bench through signoff")

    # read the capacitors first, so that a bad netlist fails before the runs
    try:
        designed = model.designed_capacitors()
        drawn = extracted_capacitors(netlist, cap, designed, folder)
        compiled = model.compile_model(folder)
    except (OSError, ValueError, KeyError, model.ModelError) as problem:
        sys.exit(f"model: {problem}")

    # block runs, then the filter
    try:
        progress(f"block runs at {corner}")
        blocks, blocks_cpu = block_parameters(folder, header, netlist, designed)
        progress(f"OTA gain {blocks['gain']:.1f}, offset {blocks['offset'] * 1e3:+.4f} mV, "
                 f"cubic {blocks['cubic']:+.4g} /V2, closed loop {blocks['f_closed_hz'] / 1e6:.1f} MHz, "
                 f"settling error {blocks['settling'] * 1e6:.1f} ppm, anti-alias leg {blocks['aa_r_ohm']:.1f} Ohm")
        progress(f"filter run at {corner}, {STOP * 1e6:g} us")
        measured, filter_cpu = transistor_record(folder, header, netlist)
        transistor_gain = window_gain(measured)
    except (BenchError, RecordError, model.ModelError, ValueError) as problem:
        sys.exit(f"model: {problem}")

    # the model with the same input over the same window
    periods = int(round((FIRST_SAMPLE - 50e-9) * model.CLOCK_HZ)) + SAMPLES
    try:
        parameters = model_parameters(blocks, designed, drawn, cap)
        _, output = model.run_model(compiled, tone, periods, parameters, folder)
        model_gain = window_gain(output[-SAMPLES:])

        def steady(times):
            return TONE_PEAK * np.sin(2 * np.pi * TONE_HZ * times)

        times, output = model.run_model(compiled, steady, STEADY_SETTLE + STEADY_SAMPLES, parameters, folder)
        steady_gain = model.gain_db(output[STEADY_SETTLE:], steady(times[STEADY_SETTLE:]), TONE_HZ)
    except (model.ModelError, ValueError) as problem:
        sys.exit(f"model: {problem}")
    progress(f"gain over samples {FIRST_SAMPLE * 1e6:g} us + {SAMPLES} periods: model {model_gain:+.4f} dB, "
             f"transistors {transistor_gain:+.4f} dB; {blocks_cpu + filter_cpu:.0f} s of ngspice CPU")

    print(f"gain_error_db = {figure(model_gain - transistor_gain)}")
    print(f"model_gain_db = {figure(model_gain)}")
    print(f"transistor_gain_db = {figure(transistor_gain)}")
    print(f"model_steady_gain_db = {figure(steady_gain)}")
    print(f"ota_gain_db = {figure(20 * math.log10(blocks['gain']))}")
    print(f"settling_error_ppm = {figure(blocks['settling'] * 1e6)}")
    print(f"ota_offset_mv = {figure(blocks['offset'] * 1e3)}")
    print(f"ota_cubic = {figure(blocks['cubic'])}")
    print(f"closed_loop_mhz = {figure(blocks['f_closed_hz'] / 1e6)}")
    print(f"aa_r_ohm = {figure(blocks['aa_r_ohm'])}")
    for _, prefix in DRAWN:
        for name, (integrating, *_) in capacitors.EXTRACTED_NETS[prefix].items():
            if name != integrating and name in drawn:
                print(f"{name}_ratio = {drawn[name] / designed[integrating]:.5f}")
    print(f"cpu_s = {figure(blocks_cpu + filter_cpu)}")


if __name__ == "__main__":
    main()
