#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
ROUTED = ROOT / "build/flow"
PLATFORM = "ihp-sg13g2"
BLOCKS = ("sequencer_hold", "sequencer_core")

# slow with the kit's maximum RC, fast with its minimum
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "ihp-sg13g2.max.magic.rules"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "ihp-sg13g2.min.magic.rules"),
}


class FlowError(Exception):
    pass


def drc_violations(report):
    """Markers in a detailed router's DRC report; an empty report has none."""
    count, open_marker = 0, False
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if open_marker:
                raise FlowError(f"DRC report line {number}: a marker without its bbox line")
            count, open_marker = count + 1, True
        elif open_marker and re.match(r"\t(srcs:|comment:)", line):
            continue
        elif open_marker and re.match(r"\tbbox = \(.*\) - \(.*\) on Layer \S+$", line):
            open_marker = False
        else:
            raise FlowError(f"DRC report line {number} is not understood: {line.strip()}")
    if open_marker:
        raise FlowError("DRC report ends inside a marker")
    return count


def last_route_violations(log):
    """The router's own count after its last pass."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    return int(counts[-1])


def single_number(log, pattern, what):
    found = re.findall(pattern, log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines for {what} in the timing log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{what} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {found[0]}, so nothing was timed")
    return value


def corner_figures(log):
    """Slacks in ns and open counts from one corner's timing session."""
    figures = {
        "setup": single_number(log, r"^worst slack max (\S+)$", "the setup slack"),
        "hold": single_number(log, r"^worst slack min (\S+)$", "the hold slack"),
        "unrouted": single_number(log, r"^unrouted nets (\S+)$", "unrouted nets"),
        "antenna": single_number(log, r"\[INFO ANT-0002\] Found (\S+) net violations\.", "antenna violations"),
    }
    figures["unrouted"], figures["antenna"] = int(figures["unrouted"]), int(figures["antenna"])
    return figures


def worst_of(corners):
    """Worst setup and hold slack, and the most antenna and unrouted counts, over the corners."""
    if not corners:
        raise FlowError("no corner was timed")
    return {
        "setup": min(figures["setup"] for figures in corners.values()),
        "hold": min(figures["hold"] for figures in corners.values()),
        "unrouted": max(figures["unrouted"] for figures in corners.values()),
        "antenna": max(figures["antenna"] for figures in corners.values()),
    }


def read(path):
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text(errors="replace")


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}\n{tail}")


def worst_of_blocks(blocks):
    """Worst slacks over the blocks, and their violations added up."""
    if not blocks:
        raise FlowError("no block was timed")
    return {
        "setup": min(figures["setup"] for figures in blocks.values()),
        "hold": min(figures["hold"] for figures in blocks.values()),
        "violations": sum(figures["violations"] for figures in blocks.values()),
    }


def flow_environment():
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    # the flow's own make must not join the jobs or flags of a make that called this script
    return {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def block_folders(block):
    work = ROUTED / block
    return (work, work / "results" / PLATFORM / block / "base", work / "reports" / PLATFORM / block / "base",
            work / "logs" / PLATFORM / block / "base")


def route(block):
    """The stock flow on one block from its RTL to its final netlist, which is copied out last."""
    if block not in BLOCKS:
        raise FlowError(f"no block {block}")
    environment = flow_environment()
    work, results, _, _ = block_folders(block)
    final = ROUTED / f"{block}.v"
    final.unlink(missing_ok=True)

    # a stale work folder would let the flow's make skip steps
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / (block + '.mk')}", f"WORK_HOME={work}",
         "finish"], work / "make.log", environment)
    shutil.copyfile(results / "6_final.v", final)


def time_block(block, pdk, output):
    """Route violations of one routed block, and its figures at both corners."""
    _, results, reports, logs = block_folders(block)
    drc = drc_violations(read(reports / "5_route_drc.rpt"))
    routed = last_route_violations(read(logs / "5_2_route.log"))
    if drc != routed:
        raise FlowError(f"{block}: the DRC report lists {drc} violations and the router counted {routed}")

    corners = {}
    for corner, (liberty, rules) in CORNERS.items():
        env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(FLOW / f"{block}.sdc"),
                   CORNER_LIB=str(pdk / "libs.ref/sg13g2_stdcell/lib" / liberty),
                   CORNER_RULES=str(pdk / "libs.tech/librelane/openrcx" / rules))
        log = output / f"timing_{block}_{corner}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "timing.tcl")], log, env)
        corners[corner] = corner_figures(read(log))
        print(f"{block} {corner}: setup slack {corners[corner]['setup']:.3f} ns, "
              f"hold slack {corners[corner]['hold']:.3f} ns")

    worst = worst_of(corners)
    return {"setup": worst["setup"], "hold": worst["hold"],
            "violations": drc + worst["antenna"] + worst["unrouted"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route the sequencer's blocks and time them at the slow and "
                                                 "fast corners.")
    parser.add_argument("--route", metavar="BLOCK", help="route this block only, without timing")
    arguments = parser.parse_args(argv)
    if arguments.route:
        route(arguments.route)
        return

    environment = flow_environment()
    pdk = Path(environment["PDK_ROOT"]) / PLATFORM
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    output = (Path(signoff_dir) if signoff_dir else ROOT / "build") / "flow_timing"
    output.mkdir(parents=True, exist_ok=True)

    # blocks that make finds up to date are timed as they are, so a run after make all routes nothing again
    run(["make", "-C", str(ROOT), "routed"], output / "make.log", environment)

    blocks = {block: time_block(block, pdk, output) for block in BLOCKS}
    for block, figures in blocks.items():
        print(f"{block}: setup slack {figures['setup']:.4f} ns, hold slack {figures['hold']:.4f} ns, "
              f"{figures['violations']} violations")
    worst = worst_of_blocks(blocks)
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"violations = {worst['violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
