"""Trim register through the stock OpenROAD flow, timed at the slow and fast corners"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "trim_reg.sdc"
DESIGN = "trim_reg"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

STA_SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "corner {corner} setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner {corner} hold [sta::format_time [sta::worst_slack_cmd min] 4]"
"""
SLACK = re.compile(r"^corner (\w+) (setup|hold) (-?\d+(?:\.\d+)?)\s*$")
ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_slacks(text, corner):
    """Worst setup and hold slack in ns that the OpenSTA script printed for one corner."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line)
        if match and match.group(1) == corner:
            if match.group(2) in found:
                raise FlowError(f"{match.group(2)} slack printed twice for the {corner} corner")
            found[match.group(2)] = float(match.group(3))
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {kind} slack for the {corner} corner in the OpenSTA output")
    return found["setup"], found["hold"]


def read_route_violations(text):
    """Detailed-route violations and antenna nets, from the last report of each in the route log."""
    routed = ROUTE.findall(text)
    antennas = ANTENNA.findall(text)
    if not routed:
        raise FlowError("the route log gives no count of detailed-route violations")
    if not antennas:
        raise FlowError("the route log gives no antenna check")
    return int(routed[-1]) + int(antennas[-1])


def worst(values):
    if not values:
        raise FlowError("no slack to take the worst of")
    return min(values)


def run_flow(folder, flow_home):
    work = folder / "orfs"
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1", TRIM_REG_ROOT=str(ROOT))

    # run the stock flow with every output in the run folder
    progress(f"stock flow into {work}")
    with open(folder / "orfs.log", "w") as log:
        finished = subprocess.run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
                                  stdout=log, stderr=subprocess.STDOUT, env=environment)
    if finished.returncode != 0:
        raise FlowError(f"the flow stopped ({finished.returncode}), see {folder / 'orfs.log'}")
    return work / "results" / "sky130hd" / DESIGN / "base", work / "logs" / "sky130hd" / DESIGN / "base"


def time_corner(folder, results, corner, sta):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=results / "6_final.v", design=DESIGN,
                                        spef=results / "6_final.spef", sdc=SDC, early=DERATE_EARLY,
                                        late=DERATE_LATE, corner=corner))

    # load one corner alone in OpenSTA
    progress(f"timing the {corner} corner ({LIBERTY[corner]})")
    timed = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                           capture_output=True, text=True)
    (folder / f"sta_{corner}.log").write_text(timed.stdout + timed.stderr)
    if timed.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner ({timed.returncode})")
    if re.search(r"^(Error|\[ERROR)", timed.stdout + timed.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA reported an error at the {corner} corner, see sta_{corner}.log")
    return read_slacks(timed.stdout, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, by default $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("flow: give --out or run this bench through signoff")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        sta = shutil.which("sta")
        if sta is None:
            raise FlowError("sta is not on PATH")

        results, logs = run_flow(folder, Path(os.environ["FLOW_HOME"]))
        for name in ("6_final.v", "6_final.spef", "6_final.odb"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        violations = read_route_violations((logs / "5_2_route.log").read_text())
        slacks = [time_corner(folder, results, corner, sta) for corner in LIBERTY]
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{used.ru_utime + used.ru_stime:.1f} CPU seconds in the flow and OpenSTA")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst([setup for setup, _ in slacks]):.4f}")
    print(f"hold_slack_ns = {worst([hold for _, hold in slacks]):.4f}")


if __name__ == "__main__":
    main()
