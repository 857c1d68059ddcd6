"""Output common mode of the running filter at every corner, on the netlists of a sign-off run"""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from filtertools.model_bench import BenchError, simulate
from filtertools.record import RecordError, sample_record

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "common_mode.md"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIRST_SAMPLE = 4.05e-6
SAMPLES = 10
RECORD = "common_mode.txt"

DECK = """common mode: the filter from its quiescent state, input at mid-supply
.include {folder}/header.spice
.include {folder}/cells.spice
.include {root}/benches/sections.sp
.include {root}/benches/fixture.sp
.include {root}/benches/trim_zero.sp
.include {root}/benches/quiescent.sp

Vdd vdd vss {{vdd}}
Vsp src_p vss {{vdd/2}}
Vsn src_n vss {{vdd/2}}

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
save v(outp) v(outn) v(xdut.vcmo) v(vdd)
tran 1n 5.05u 3.9u 10n
wrdata {record} (v(outp)+v(outn))/2 v(xdut.vcmo) v(vdd)/2
.endc
.end
"""


class CommonModeError(RuntimeError):
    pass


def progress(message):
    print(f"common_mode: {message}", file=sys.stderr, flush=True)


def measure(corner_folder, work):
    """Mean output common mode, vcmo and vdd/2 in V at the falling clk edges of the last microsecond."""
    corner_folder = Path(corner_folder).resolve()
    for name in ("header.spice", "cells.spice"):
        if not (corner_folder / name).exists():
            raise CommonModeError(f"{corner_folder / name} is missing")
    deck = Path(work) / "common_mode.sp"
    deck.write_text(DECK.format(folder=corner_folder, root=ROOT, record=RECORD))
    try:
        simulate(deck, Path(work) / "common_mode.log")
    except BenchError as problem:
        raise CommonModeError(f"{corner_folder.name}: {problem}") from None
    try:
        return [float(np.mean(sample_record(Path(work) / RECORD, FIRST_SAMPLE, SAMPLES, pair=pair)))
                for pair in range(3)]
    except RecordError as problem:
        raise CommonModeError(str(problem)) from None


def write_report(rows, build, run, path):
    lines = [
        "<!-- written by python3 -m filtertools.common_mode (make common-mode); edit the generator -->",
        "# Output common mode",
        "",
        "The filter runs from its quiescent state with its input at mid-supply, and the output common mode",
        "(outp + outn) / 2 and vcmo are averaged at the falling clk edges from 4.05 to 4.95 us, on the netlists of",
        f"the model bench in {run} (configuration signoff/{Path(build).name}.toml), biquad_hq extracted.",
        "",
        "| Corner | vdd/2 | vcmo | vcmo - vdd/2 | Output common mode | Output - vcmo |",
        "|---|---|---|---|---|---|",
    ]
    for corner, (output, vcmo, half) in rows:
        lines.append(f"| {corner} | {half:.4f} V | {vcmo:.4f} V | {(vcmo - half) * 1e3:+.1f} mV | {output:.4f} V | "
                     f"{(output - vcmo) * 1e3:+.1f} mV |")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff" / "filter",
                        help="output folder of a signoff run of signoff/filter.toml")
    parser.add_argument("--run", required=True, help="words that name the run, for the document")
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        works = {corner: Path(scratch) / corner for corner in CORNERS}
        for work in works.values():
            work.mkdir()
        progress(f"running {len(CORNERS)} corners, two at a time")
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {corner: pool.submit(measure, arguments.build / "spec" / "model" / corner, works[corner])
                       for corner in CORNERS}
            try:
                rows = [(corner, futures[corner].result()) for corner in CORNERS]
            except (OSError, CommonModeError) as problem:
                sys.exit(f"common_mode: {problem}")
    for corner, (output, vcmo, half) in rows:
        progress(f"{corner}: output {output:.4f} V, vcmo {vcmo:.4f} V, vdd/2 {half:.4f} V")
    write_report(rows, arguments.build, arguments.run, DOC)
    progress(f"wrote {DOC}")


if __name__ == "__main__":
    main()
