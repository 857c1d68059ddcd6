"""OTA offset spread, schematic against the drawn OTA"""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "ota_offset.sp"
EXTRACTED = ROOT / "build" / "extracted" / "biquad_hq.spice"
RUNS = ROOT / "build" / "ota_offset"
SEEDS = range(1, 9)
# the start-up settings that signoff gives every ngspice run on this kit
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")

# ota ports and the nets of each drawn OTA that they meet
PORTS = ["inp", "inn", "outp", "outn", "cmfb", "trimp", "trimn", "vbn", "vbnc", "vbp", "vbpc", "vbt", "vdd", "vss"]
DRAWN = {
    1: ["vg1_n", "vg1_p", "o1_p", "o1_n", "cmfb1", "fold1_p", "fold1_n"],
    2: ["vg2_n", "vg2_p", "outp", "outn", "cmfb2", "fold2_p", "fold2_n"],
}


class OffsetError(RuntimeError):
    """A run that failed or printed no offset."""


def progress(message):
    print(f"ota_offset: {message}", file=sys.stderr, flush=True)


def carve(extracted, which=1):
    """The devices of one drawn OTA, from the flat extracted biquad_hq, as subcircuit ota.

    A device belongs to the OTA when it reaches one of the OTA's own inner nets (xotaN_*) or a folding
    node. Dummies, whose every terminal sits on vdd, are left out, and so are wiring capacitors, which a
    DC run does not see.
    """
    nets = DRAWN[which]
    rename = dict(zip(nets, PORTS))
    own = (f"xota{which}_", f"fold{which}_")
    devices = []
    for line in Path(extracted).read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not MOSFET.fullmatch(words[5]):
            continue
        terminals = words[1:5]
        if not any(net.startswith(own) for net in terminals):
            continue
        terminals = [rename.get(net, net) for net in terminals]
        devices.append(" ".join([words[0]] + terminals + words[5:]))
    if not devices:
        raise OffsetError(f"{extracted}: no device of OTA {which}")
    header = f"* OTA {which} carved from {extracted} by python3 -m filtertools.ota_offset"
    return "\n".join([header, f".subckt ota {' '.join(PORTS)}", *devices, ".ends ota"]) + "\n", len(devices)


def header(seed, corner="tt", temperature=27, supply=1.8):
    """Models, seed and references; seed None gives the corner without mismatch."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    blocks = [f".include {ROOT / 'spice' / name}" for name in ("bias.spice", "vcm_ref.spice")]
    section = corner if seed is None else f"{corner}_mm"
    return "\n".join([f"* {section}, seed {seed}", f".lib {library} {section}",
                      f".option seed={seed or 1}", f".temp {temperature}", f".param vdd={supply}", *blocks]) + "\n"


def run(name, ota_text, seed):
    folder = RUNS / f"{name}_{seed or 'nominal'}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "header.spice").write_text(header(seed))
    (folder / "ota_dut.spice").write_text(ota_text)
    (folder / "ota_offset.sp").write_text(DECK.read_text())
    done = subprocess.run(["ngspice", "-b", "ota_offset.sp"], cwd=folder, capture_output=True, text=True, check=False)
    (folder / "ota_offset.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^offset_mv\s*=\s*(\S+)", done.stdout, re.M)
    fatal = re.search(r"(?im)^\s*error\b|timestep too small|singular matrix|could not find", done.stdout + done.stderr)
    if done.returncode != 0 or fatal or not found:
        raise OffsetError(f"{name} seed {seed} failed; see {folder / 'ota_offset.log'}")
    return float(found[1])


def spread(values):
    return statistics.mean(values), statistics.stdev(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(EXTRACTED), help="flat extracted biquad_hq")
    parser.add_argument("--ota", type=int, choices=sorted(DRAWN), default=1, help="drawn OTA to carve")
    parser.add_argument("--samples", type=int, default=len(SEEDS), help="mismatch samples, seeds 1 up")
    parser.add_argument("--nominal", action="store_true", help="one run of each without mismatch")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="runs at a time")
    arguments = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        sys.exit("ota_offset: PDK_ROOT is not set")

    # the two OTAs under test
    try:
        drawn, count = carve(arguments.extracted, arguments.ota)
    except (OSError, OffsetError) as problem:
        sys.exit(f"ota_offset: {problem}")
    progress(f"carved OTA {arguments.ota}: {count} devices")
    netlists = {"schematic": (ROOT / "spice" / "ota.spice").read_text(), "extracted": drawn}

    # every sample of both
    seeds = [None] if arguments.nominal else range(1, arguments.samples + 1)
    jobs = [(name, text, seed) for name, text in netlists.items() for seed in seeds]
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            offsets = list(pool.map(lambda job: run(*job), jobs))
    except OffsetError as problem:
        sys.exit(f"ota_offset: {problem}")

    results = {}
    for (name, _, seed), offset in zip(jobs, offsets):
        results.setdefault(name, []).append(offset)
        progress(f"{name} seed {seed}: {offset:+.4f} mV")
    if arguments.nominal:
        for name, values in results.items():
            print(f"{name}: {values[0]:+.4f} mV without mismatch")
        return
    for name, values in results.items():
        mean, sigma = spread(values)
        print(f"{name}: mean {mean:+.4f} mV, standard deviation {sigma:.4f} mV over {len(values)} samples")


if __name__ == "__main__":
    main()
