import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/sequencer.sv", "rtl/sequencer_hold.sv", "rtl/sequencer_core.sv"]
CELLS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
BENCHES = "benches/logic"

CASE = re.compile(r"case (\w+) (pass|fail: (.+))")
COUNT = re.compile(r"(\w+) = (\d+)")
CHANGE = re.compile(r"change (\d+) (stim|rev|busy) ([01xz])")
TIME = re.compile(r"(period_ns|release_ns) (\d+)")


def counts(text, names):
    """The `name = N` lines of a bench's output, every other line being a case or an error."""
    found, others = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = COUNT.fullmatch(line)
        if match and match[1] in names:
            if match[1] in found:
                raise MeasureError(f"{match[1]} is printed twice")
            found[match[1]] = int(match[2])
        else:
            others.append(line)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the bench printed no {' and no '.join(missing)} line")
    return found, others


def parse_bench(text):
    """Failure count and failing case lines of the sequencer bench."""
    found, others = counts(text, ["failures", "cases"])
    results = {}
    for line in others:
        match = CASE.fullmatch(line)
        if not match:
            raise MeasureError(f"unparsed line from the bench: {line}")
        if match[1] in results:
            raise MeasureError(f"case {match[1]} is reported twice")
        results[match[1]] = match[0] if match[3] else None
    if found["cases"] == 0:
        raise MeasureError("the bench ran no case")
    if len(results) != found["cases"]:
        raise MeasureError(f"the bench reports {len(results)} cases and counts {found['cases']}")
    failing = [line for line in results.values() if line]
    if len(failing) != found["failures"]:
        raise MeasureError(f"the bench reports {len(failing)} failing cases and counts {found['failures']}")
    return found["failures"], failing


def parse_reset(text):
    """Unknown output bits of the reset test."""
    found, others = counts(text, ["reset_unknowns", "reset_samples"])
    if others:
        raise MeasureError(f"unparsed line from the reset test: {others[0]}")
    if found["reset_samples"] == 0:
        raise MeasureError("the reset test sampled no output")
    return found["reset_unknowns"]


def parse_timing(text):
    """Phase lengths in clock cycles from the timing bench's output changes."""
    times, changes, ended = {}, {"stim": [], "rev": [], "busy": []}, False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if ended:
            raise MeasureError(f"a line after the end of the timing bench: {line}")
        if line == "end":
            ended = True
        elif match := TIME.fullmatch(line):
            times[match[1]] = int(match[2])
        elif match := CHANGE.fullmatch(line):
            if match[3] not in "01":
                raise MeasureError(f"{match[2]} is unknown at {match[1]} ns")
            changes[match[2]].append((int(match[1]), match[3]))
        else:
            raise MeasureError(f"unparsed line from the timing bench: {line}")
    if not ended:
        raise MeasureError("the timing bench stopped before its end")
    for name in ("period_ns", "release_ns"):
        if name not in times:
            raise MeasureError(f"the timing bench printed no {name}")
    if not times["period_ns"] > 0:
        raise MeasureError("the timing bench printed a clock period of 0")
    edges = {}
    for name, events in changes.items():
        if [value for _, value in events] != ["1", "0"]:
            raise MeasureError(f"{name} does not rise and fall exactly once after the release")
        edges[name] = [time for time, _ in events]
    (stim_rise, stim_fall), (rev_rise, rev_fall), (_, busy_fall) = edges["stim"], edges["rev"], edges["busy"]
    marks = [times["release_ns"], stim_rise, stim_fall, rev_rise, rev_fall, busy_fall]
    if marks != sorted(marks):
        raise MeasureError("the phases are out of order: " + ", ".join(str(mark) for mark in marks) + " ns")
    lengths = [(stop - start) / times["period_ns"] for start, stop in zip(marks, marks[1:])]
    names = ["wake_cycles", "stim_cycles", "gap_cycles", "reversal_cycles", "discharge_cycles"]
    return dict(zip(names, lengths))


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not installed")
    return path


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_bench(top, root=ROOT, folder=None):
    """Compile one bench with the sequencer's RTL, run it, and return what it printed."""
    root, folder = Path(root), Path(folder) if folder else work_folder()
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set, and the arm latch is simulated from the kit's cell verilog")
    cells = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [root / BENCHES / f"{top}.sv"] + [root / name for name in RTL] + [cells / name for name in CELLS]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source}: no such file")
    image = folder / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-I", str(root / BENCHES), "-o", str(image), "-s", top, *map(str, sources)]
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode:
        raise MeasureError(f"iverilog failed on {top}:\n{(build.stdout + build.stderr).strip()}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    output = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(output)
    if run.returncode:
        raise MeasureError(f"vvp failed on {top} with exit code {run.returncode}:\n{output.strip()}")
    return output


def logic_figures(root=ROOT, folder=None):
    """Failure count, failing case lines and unknown output bits of the sequencer's benches."""
    failures, failing = parse_bench(run_bench("sequencer_tb", root, folder))
    unknowns = parse_reset(run_bench("sequencer_reset_tb", root, folder))
    return {"failures": failures, "reset_unknowns": unknowns}, failing


def phase_timing(root=ROOT, folder=None):
    """Phase lengths of a pulse at code 63 in clock cycles, as the RTL runs them."""
    return parse_timing(run_bench("sequencer_timing_tb", root, folder))


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        if not arguments:
            figures, failing = logic_figures()
            lines = failing + [f"{name} = {value}" for name, value in figures.items()]
        elif arguments == ["timing"]:
            lines = [f"{name} = {value:g}" for name, value in phase_timing().items()]
        else:
            raise MeasureError(f"unknown arguments {' '.join(arguments)}; the only mode is timing")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
