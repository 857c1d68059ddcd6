"""Model response and SNDR for the datasheet"""

import argparse
import json
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from filtertools import dft, model

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "model.md"
PLOT = ROOT / "doc" / "model_response.png"
NOISE = ROOT / "build" / "noise" / "noise.json"
NOISE_KEY = "total_rms_v"

# typical parameters: the model bench at tt
TYPICAL_OTA = {"gain": 2043.5, "settling": 1.0e-8, "offset": 0.0, "cubic": 0.09648}
TYPICAL_AA_R_OHM = 2000.6

# response: equal tones on a 25 kHz grid, one record
RESPONSE_STEP_HZ = 25e3
RESPONSE_TONE = 1e-3
RESPONSE_SETTLE = 1000
RESPONSE_SAMPLES = 2000
STOPBAND_HZ = (1e6, 5e6)

# SNDR: 0.4 V peak differential, as the THD bench drives it, in a coherent record
SNDR_BIN = 41
SNDR_SAMPLES = 4096
SNDR_SETTLE = 1000
SNDR_PEAK = 0.4
SNDR_SEED = 7
SNDR_BAND_HZ = 500e3


def progress(message):
    print(f"model_report: {message}", file=sys.stderr, flush=True)


def typical_parameters(cubic=True):
    parameters = model.designed_capacitors()
    ota = dict(TYPICAL_OTA)
    if not cubic:
        ota["cubic"] = 0.0
    parameters.update(model.ota_parameters(**ota))
    parameters["aa_r_ohm"] = TYPICAL_AA_R_OHM
    return parameters


def response_tones():
    count = int(round(5e6 / RESPONSE_STEP_HZ))
    return RESPONSE_STEP_HZ * np.arange(1, count)


def measure_response(compiled, folder):
    """Gain in dB at every tone of the grid, all tones in one record of the linear model."""
    frequencies = response_tones()
    phases = np.random.default_rng(1).uniform(0, 2 * math.pi, frequencies.size)

    def waveform(times):
        total = np.zeros_like(times)
        for frequency, phase in zip(frequencies, phases):
            total += RESPONSE_TONE * np.sin(2 * math.pi * frequency * times + phase)
        return total

    times, output = model.run_model(compiled, waveform, RESPONSE_SETTLE + RESPONSE_SAMPLES,
                                    typical_parameters(cubic=False), folder)
    reference = waveform(times[RESPONSE_SETTLE:])
    gains = [model.gain_db(output[RESPONSE_SETTLE:], reference, f) for f in frequencies]
    return frequencies, np.array(gains)


def worst_stopband(frequencies, gains, band=STOPBAND_HZ):
    """Highest gain and its frequency over the band, ends included."""
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if not inside.any():
        raise ValueError(f"no tone between {band[0]:g} and {band[1]:g} Hz")
    index = np.flatnonzero(inside)[np.argmax(gains[inside])]
    return frequencies[index], gains[index]


def sndr_db(samples, fs, f0, band=None):
    """SNDR in dB over DC to band (fs/2 if none), DC left out, of a coherent record."""
    samples = np.asarray(samples, dtype=float)
    index = dft.tone_bin(f0, samples.size, fs)
    spectrum = np.fft.rfft(samples) / samples.size
    power = 2 * np.abs(spectrum) ** 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    if band is not None:
        power = power[np.arange(power.size) * fs / samples.size <= band]
        if index >= power.size:
            raise dft.ToneError(f"the tone at {f0:g} Hz lies above the {band:g} Hz band")
    signal = power[index]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise dft.ToneError(f"no output at {f0:g} Hz")
    if rest <= 0:
        raise dft.ToneError("the record holds nothing but the tone, so its SNDR is not finite")
    return 10 * math.log10(signal / rest)


def read_noise(path=NOISE):
    """In-band rms output noise of the estimate in uV, and where it came from; missing or unreadable fails."""
    path = Path(path)
    try:
        value = float(json.loads(path.read_text())[NOISE_KEY]) * 1e6
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise ValueError(f"{path}: no number under {NOISE_KEY} ({problem}); make noise writes it") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{path}: {NOISE_KEY} = {value} is no rms noise")
    return value, f"the in-band estimate of make noise, {NOISE_KEY} of {path.name}"


def sample_noise_uv(in_band_uv, fs=model.CLOCK_HZ, band=SNDR_BAND_HZ):
    """rms of white noise on each output sample whose part over DC to band is the in-band estimate."""
    return in_band_uv * math.sqrt(fs / 2 / band)


def measure_sndr(compiled, folder, noise_uv):
    frequency = SNDR_BIN * model.CLOCK_HZ / SNDR_SAMPLES

    def waveform(times):
        return SNDR_PEAK * np.sin(2 * math.pi * frequency * times)

    parameters = typical_parameters()
    parameters.update(noise_uv=noise_uv, noise_seed=SNDR_SEED)
    _, output = model.run_model(compiled, waveform, SNDR_SETTLE + SNDR_SAMPLES, parameters, folder)
    return frequency, sndr_db(output[SNDR_SETTLE:], model.CLOCK_HZ, frequency, SNDR_BAND_HZ)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # the generated document and plot are left out, since one target rewrites what the other wrote
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            f":!{DOC.relative_to(ROOT)}", f":!{PLOT.relative_to(ROOT)}"], cwd=ROOT,
                           capture_output=True, text=True)
    if done.returncode != 0:
        return "an unknown commit"
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


HEADER = """<!-- written by python3 -m filtertools.model_report (make model-response, make model-sndr); edit the generator -->
# Real-number model

The real-number model (model/) steps each section's charge equations once a clock phase, with the OTA gain, settling
error and offset of each amplifier and the capacitors of the netlists. Its input comes through the anti-alias RC,
integrated on a 1 ns step, with section1's C2 sharing charge with it at the start of phase 1, and the output is sampled
at the falling clk edge. The model bench (`signoff sim signoff/filter.toml model --corner CORNER`) compares it with
the transistor-level filter at 500 kHz at each corner.

You compile it with `iverilog -g2012` from model/charge_pkg.sv, the section files and
model/elliptic_lowpass_model.sv, whose ports are these:

| Port | Direction | Type | Meaning |
|---|---|---|---|
| clk | input | logic | 10 MHz clock, phase 1 while high |
| vin | input | real | differential input (V) |
| trim[4:0] | input | logic | trim code, trim[4] set for a negative code, trim[3:0] the magnitude |
| vout | output | real | differential output (V), sampled at the falling clk edge |

Every parameter is a plusarg with a typical default, and a value that does not read as a number stops the run:

| Plusarg | Meaning |
|---|---|
| +s1_c1 ... +lq_cb | capacitors in fF, named as in the capacitor blocks of the section netlists |
| +s1_gain, +hq1_gain, +hq2_gain, +lq1_gain, +lq2_gain | OTA DC gain (V/V) |
| +s1_settling ... +lq2_settling | fraction of each phase's step left unsettled |
| +s1_offset ... +lq2_offset | OTA input-referred offset (V), at the virtual ground |
| +s1_cubic ... +lq2_cubic | cubic term c of the OTA, whose input is vout (1 + c vout^2) / gain (1/V^2) |
| +aa_r_ohm, +source_r_ohm, +aa_cdiff_ff, +aa_ccm_ff, +aa_step_ns | anti-alias leg and source resistance, its capacitors and the integration step |
| +trim_step_mv | output shift of one trim step (mV) |
| +noise_uv, +noise_seed | rms of the white noise added to each output sample (uV) and its seed |

model/tb_record.sv drives the model from a file of input values and writes the output at every falling clk edge.

Typical parameters are those that the model bench measured at tt: OTA gain {gain:.1f} ({gain_db:.2f} dB), settling
error {settling:.2g}, offset {offset:g} V, cubic term {cubic:.4g} /V2 and an anti-alias leg of {aa:.1f} Ohm, with the
designed capacitors of every section.
"""

SECTION = re.compile(r"<!-- begin (\w+) -->.*?<!-- end \1 -->", re.S)


def write_section(name, text, path=DOC):
    """Replace one generated section of the document, keeping the others."""
    path = Path(path)
    sections = {}
    if path.exists():
        for match in SECTION.finditer(path.read_text()):
            sections[match[1]] = match[0]
    sections[name] = f"<!-- begin {name} -->\n{text.strip()}\n<!-- end {name} -->"
    header = HEADER.format(gain=TYPICAL_OTA["gain"], gain_db=20 * math.log10(TYPICAL_OTA["gain"]),
                           settling=TYPICAL_OTA["settling"], offset=TYPICAL_OTA["offset"],
                           cubic=TYPICAL_OTA["cubic"], aa=TYPICAL_AA_R_OHM)
    order = [key for key in ("response", "sndr") if key in sections]
    path.write_text(header + "\n" + "\n\n".join(sections[key] for key in order) + "\n")


def plot(frequencies, gains, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (whole, passband) = plt.subplots(1, 2, figsize=(7, 2.6), dpi=100)
    whole.plot(frequencies / 1e6, gains, color="tab:blue")
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("gain (dB)")
    whole.set_ylim(-90, 5)
    whole.grid(alpha=0.3)
    inside = frequencies <= 600e3
    passband.plot(frequencies[inside] / 1e3, gains[inside], marker=".", color="tab:blue")
    passband.set_xlabel("frequency (kHz)")
    passband.set_ylim(-0.6, 0.4)
    passband.grid(alpha=0.3)
    figure.suptitle("Model response at typical parameters", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run_response(folder):
    compiled = model.compile_model(folder)
    progress(f"{response_tones().size} tones in one record of {RESPONSE_SAMPLES} samples")
    frequencies, gains = measure_response(compiled, folder)
    worst_frequency, worst_gain = worst_stopband(frequencies, gains)
    passband = frequencies <= 500e3
    plot(frequencies, gains)
    rows = "\n".join(f"| {f / 1e3:.0f} | {g:+.3f} |" for f, g in zip(frequencies, gains)
                     if f in (125e3, 250e3, 375e3, 500e3, 1e6, 1.25e6, 1.75e6, 2.375e6, 3.9e6, 4.975e6))
    text = f"""## Response

The response was run at commit {commit()} with `make model-response`: {frequencies.size} tones of
{RESPONSE_TONE * 1e3:g} mV peak on a {RESPONSE_STEP_HZ / 1e3:g} kHz grid from {frequencies[0] / 1e3:g} kHz to
{frequencies[-1] / 1e6:g} MHz in one record, read by coherent DFT over {RESPONSE_SAMPLES} output samples after
{RESPONSE_SETTLE} periods of settling, with the cubic term left out. The passband gain lies between
{gains[passband].min():+.3f} and {gains[passband].max():+.3f} dB up to 500 kHz, and the worst stopband gain over 1 to
5 MHz is {worst_gain:.2f} dB, at {worst_frequency / 1e6:g} MHz.

![Model response](model_response.png)

| Frequency (kHz) | Gain (dB) |
|---|---|
{rows}
"""
    write_section("response", text)
    progress(f"worst stopband gain {worst_gain:.2f} dB at {worst_frequency / 1e6:g} MHz; wrote {DOC.name} and "
             f"{PLOT.name}")


def run_sndr(folder):
    try:
        in_band_uv, source = read_noise()
        noise_uv = sample_noise_uv(in_band_uv)
        compiled = model.compile_model(folder)
        progress(f"{SNDR_SAMPLES} samples, {in_band_uv:.1f} uV rms output noise in the band ({source})")
        frequency, value = measure_sndr(compiled, folder, noise_uv)
        _, quiet = measure_sndr(compiled, folder, 0.0)
        result = (f"The SNDR is {value:.2f} dB over DC to 500 kHz, for a {SNDR_PEAK:g} V peak differential input "
                  f"at {frequency / 1e3:.3f} kHz. Without the noise, the cubic terms alone give {quiet:.2f} dB.")
        failed = None
    except (OSError, ValueError, model.ModelError) as problem:
        result, failed = f"The run failed: {problem}", problem
        in_band_uv, noise_uv, source = float("nan"), float("nan"), "not read"
    text = f"""## Long-record SNDR

The SNDR was run at commit {commit()} with `make model-sndr`: one coherent tone ({SNDR_BIN} cycles in
{SNDR_SAMPLES} output samples, after {SNDR_SETTLE} periods of settling) through the model with every OTA's cubic term
and white output noise drawn from seed {SNDR_SEED}, {noise_uv:.1f} uV rms a sample, so that {in_band_uv:.1f} uV rms
falls in the band ({source}). The noise is an estimate from .noise and kT/C, because ngspice has no periodic noise
analysis. {result}
"""
    write_section("sndr", text)
    if failed:
        raise SystemExit(f"model_report: {failed}")
    progress(f"SNDR {value:.2f} dB, {quiet:.2f} dB without noise; wrote {DOC.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["response", "sndr"])
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            (run_response if arguments.what == "response" else run_sndr)(folder)
        except (OSError, ValueError, model.ModelError) as problem:
            sys.exit(f"model_report: {problem}")


if __name__ == "__main__":
    main()
