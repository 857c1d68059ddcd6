"""Model response, stopband and alias rejection at every corner, from the model bench of a sign-off run"""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from filtertools import dft, model, model_bench, model_report

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "corners.md"
CORNERS = {"tt": "typ", "ss_hot": "high", "ss_cold": "high", "ff_cold": "low"}
BENCH_FIGURES = ["ota_gain_db", "settling_error_ppm", "aa_r_ohm"]
STOPBAND_TONE = re.compile(r"^post: (?:extra )?gain at (\d+(?:\.\d+)?) kHz: (\S+) dB\s*$", re.M)

# alias rejection: each input tone lands at 400 kHz
ALIAS_TONES_HZ = [9.6e6, 10.4e6, 19.6e6, 20.4e6]
ALIAS_PEAK = 0.1
ALIAS_SETTLE = 300
ALIAS_SAMPLES = 400
SOURCE_OHM = 100.0


class ReportError(RuntimeError):
    pass


def progress(message):
    print(f"corners_report: {message}", file=sys.stderr, flush=True)


def alias_of(frequency, fs=model.CLOCK_HZ):
    """Frequency in 0 to fs/2 that a tone at frequency lands on once sampled."""
    folded = math.fmod(frequency, fs)
    return min(folded, fs - folded)


def bench_figures(folder):
    """The model bench's printed figures at one corner."""
    log = Path(folder) / "command.log"
    try:
        return model.parse_figures(log.read_text(errors="replace"), BENCH_FIGURES)
    except (OSError, model.ModelError) as problem:
        raise ReportError(f"{log}: {problem}") from None


def stopband_tones(log):
    """Transistor-level gain in dB at each stopband tone of the stopband bench's post log, keyed by frequency in Hz."""
    log = Path(log)
    try:
        found = {float(kilohertz) * 1e3: float(gain) for kilohertz, gain in STOPBAND_TONE.findall(log.read_text())}
    except (OSError, ValueError) as problem:
        raise ReportError(f"{log}: {problem}") from None
    if len(found) != 4:
        raise ReportError(f"{log}: {len(found)} stopband tones read, not 4")
    return found


def antialias_corner_hz(parameters):
    """Differential pole of the anti-alias RC with the source resistance."""
    farads = (2 * parameters["aa_cdiff_ff"] + parameters["aa_ccm_ff"]) * 1e-15
    return 1 / (2 * math.pi * (parameters["aa_r_ohm"] + SOURCE_OHM) * farads)


def corner_parameters(folder, cap, designed):
    figures = bench_figures(folder)
    blocks = {"gain": 10 ** (figures["ota_gain_db"] / 20), "settling": figures["settling_error_ppm"] * 1e-6,
              "offset": 0.0, "cubic": 0.0, "aa_r_ohm": figures["aa_r_ohm"]}
    with tempfile.TemporaryDirectory() as scratch:
        drawn = model_bench.extracted_capacitors(Path(folder) / "cells.spice", cap, designed, scratch)
    return figures, model_bench.model_parameters(blocks, designed, drawn, cap)


def alias_gains(compiled, parameters, folder):
    """Output at the alias in dB against the input tone's amplitude, one tone a run."""
    gains = {}
    for frequency in ALIAS_TONES_HZ:
        def waveform(times, frequency=frequency):
            return ALIAS_PEAK * np.sin(2 * math.pi * frequency * times)

        _, output = model.run_model(compiled, waveform, ALIAS_SETTLE + ALIAS_SAMPLES, parameters, folder)
        phasor = dft.tone_phasors(output[ALIAS_SETTLE:], model.CLOCK_HZ, [alias_of(frequency)])[0]
        gains[frequency] = 20 * math.log10(abs(phasor) / ALIAS_PEAK)
    return gains


def response(compiled, parameters, folder):
    frequencies = model_report.response_tones()
    phases = np.random.default_rng(1).uniform(0, 2 * math.pi, frequencies.size)

    def waveform(times):
        total = np.zeros_like(times)
        for frequency, phase in zip(frequencies, phases):
            total += model_report.RESPONSE_TONE * np.sin(2 * math.pi * frequency * times + phase)
        return total

    times, output = model.run_model(compiled, waveform, model_report.RESPONSE_SETTLE + model_report.RESPONSE_SAMPLES,
                                    parameters, folder)
    reference = waveform(times[model_report.RESPONSE_SETTLE:])
    gains = [model.gain_db(output[model_report.RESPONSE_SETTLE:], reference, f) for f in frequencies]
    return frequencies, np.array(gains)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "an unknown commit"


def write_report(rows, build, run, path):
    lines = [
        "<!-- written by python3 -m filtertools.corners_report (make corners-report); edit the generator -->",
        "# The filter at every corner",
        "",
        "The model figures below come from the real-number model run with the parameters that the model bench",
        f"measured at each corner in {run} (configuration signoff/{Path(build).name}.toml), with the drawn sections' extracted ratios and the",
        "designed capacitors of the other sections, the OTA's cubic term left out. The transistor figures are the",
        "stopband bench's tones of the same run. The model's response is read on a 25 kHz grid by coherent DFT, so",
        "its worst stopband gain over 1 to 5 MHz lies on the stopband's own peaks, which the bench's tones miss.",
        f"Generated at commit {commit()}.",
        "",
        "## Model parameters",
        "",
        "| Corner | OTA gain | Settling error | Anti-alias leg | Anti-alias corner |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['figures']['ota_gain_db']:.2f} dB | "
                     f"{row['figures']['settling_error_ppm']:.2f} ppm | {row['figures']['aa_r_ohm']:.0f} Ohm | "
                     f"{row['aa_corner_hz'] / 1e6:.2f} MHz |")
    lines += ["", "## Stopband", "",
              "| Corner | Worst model gain over 1 to 5 MHz | " +
              " | ".join(f"{f / 1e6:g} MHz, model / transistors" for f in sorted(rows[0]["tones"])) + " |",
              "|---|---|" + "---|" * len(rows[0]["tones"])]
    for row in rows:
        cells = [f"{row['model_at'][f]:.2f} / {row['tones'][f]:.2f} dB" for f in sorted(row["tones"])]
        lines.append(f"| {row['corner']} | {row['worst_gain']:.2f} dB at {row['worst_hz'] / 1e6:.3f} MHz | " +
                     " | ".join(cells) + " |")
    lines += ["", "## Alias rejection", "",
              "A tone near the clock or its second harmonic folds into the band once sampled. The model drives",
              f"one tone of {ALIAS_PEAK:g} V peak at a time through the source, the anti-alias RC and section1's",
              "sampling, and reads the output at the alias.", "",
              "| Corner | " + " | ".join(f"{f / 1e6:g} MHz (to {alias_of(f) / 1e3:.0f} kHz)" for f in ALIAS_TONES_HZ) +
              " |", "|---|" + "---|" * len(ALIAS_TONES_HZ)]
    for row in rows:
        lines.append(f"| {row['corner']} | " + " | ".join(f"{row['alias'][f]:.1f} dB" for f in ALIAS_TONES_HZ) + " |")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff" / "filter",
                        help="output folder of a signoff run of signoff/filter.toml")
    parser.add_argument("--run", required=True, help="words that name the run, for the document")
    arguments = parser.parse_args(argv)
    rows = []
    try:
        designed = model.designed_capacitors()
        with tempfile.TemporaryDirectory() as folder:
            compiled = model.compile_model(folder)
            for corner, cap in CORNERS.items():
                progress(f"model at {corner}")
                figures, parameters = corner_parameters(arguments.build / "spec" / "model" / corner, cap, designed)
                tones = stopband_tones(arguments.build / "spec" / "stopband" / corner / "post.log")
                frequencies, gains = response(compiled, parameters, folder)
                worst_hz, worst_gain = model_report.worst_stopband(frequencies, gains)
                model_at = {f: float(np.interp(f, frequencies, gains)) for f in tones}
                rows.append({"corner": corner, "figures": figures, "aa_corner_hz": antialias_corner_hz(parameters),
                             "tones": tones, "model_at": model_at, "worst_hz": worst_hz, "worst_gain": worst_gain,
                             "alias": alias_gains(compiled, parameters, folder)})
                progress(f"{corner}: worst stopband {worst_gain:.2f} dB at {worst_hz / 1e6:.3f} MHz")
    except (OSError, ValueError, ReportError, model.ModelError) as problem:
        sys.exit(f"corners_report: {problem}")
    write_report(rows, arguments.build, arguments.run, DOC)
    progress(f"wrote {DOC}")


if __name__ == "__main__":
    main()
