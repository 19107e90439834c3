#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM, DESIGN = "ihp-sg13g2", "sequencer"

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


def main():
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    pdk = Path(os.environ["PDK_ROOT"]) / PLATFORM
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) if signoff_dir else ROOT / "build") / "flow"

    # a stale work folder would let make skip steps
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "finish"],
        work / "make.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    drc = drc_violations(read(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"))
    routed = last_route_violations(read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"))
    if drc != routed:
        raise FlowError(f"the DRC report lists {drc} violations and the router counted {routed}")

    corners = {}
    for corner, (liberty, rules) in CORNERS.items():
        env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(FLOW / "constraint.sdc"),
                   CORNER_LIB=str(pdk / "libs.ref/sg13g2_stdcell/lib" / liberty),
                   CORNER_RULES=str(pdk / "libs.tech/librelane/openrcx" / rules))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "timing.tcl")], log, env)
        corners[corner] = corner_figures(read(log))
        print(f"{corner}: setup slack {corners[corner]['setup']:.3f} ns, hold slack {corners[corner]['hold']:.3f} ns")

    worst = worst_of(corners)
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"violations = {drc + worst['antenna'] + worst['unrouted']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
