import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case(name):
    return (CASES / name).read_text()


# detailed route DRC

def test_drc_report_counts_each_marker():
    assert run_flow.drc_violations(case("route_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert run_flow.drc_violations("") == 0


def test_drc_marker_without_bbox_fails():
    with pytest.raises(FlowError, match="without its bbox"):
        run_flow.drc_violations(case("route_drc_no_bbox.rpt"))


def test_drc_report_with_a_foreign_line_fails():
    with pytest.raises(FlowError, match="not understood"):
        run_flow.drc_violations(case("route_drc.rpt") + "Total violations: 3\n")


def test_truncated_drc_report_fails():
    with pytest.raises(FlowError, match="ends inside"):
        run_flow.drc_violations("violation type: Short\n\tsrcs: net:clk\n")


def test_router_count_is_its_last_pass():
    assert run_flow.last_route_violations(case("route.log")) == 0
    assert run_flow.last_route_violations("[INFO DRT-0199]   Number of violations = 0.\n"
                                          "[INFO DRT-0199]   Number of violations = 7.\n") == 7


def test_route_log_without_count_fails():
    text = "".join(line for line in case("route.log").splitlines(True) if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="no violation count"):
        run_flow.last_route_violations(text)


# corner timing

def test_slow_corner_figures():
    figures = run_flow.corner_figures(case("timing_slow.log"))
    assert figures["setup"] == pytest.approx(299.4679)
    assert figures["hold"] == pytest.approx(0.4113)
    assert figures["unrouted"] == 0
    assert figures["antenna"] == 0


def test_fast_corner_figures():
    figures = run_flow.corner_figures(case("timing_fast.log"))
    assert figures["setup"] == pytest.approx(299.6674)
    assert figures["hold"] == pytest.approx(0.1425)


def test_counts_are_read():
    text = case("timing_slow.log").replace("unrouted nets 0", "unrouted nets 2")
    text = text.replace("Found 0 net violations", "Found 3 net violations")
    figures = run_flow.corner_figures(text)
    assert (figures["unrouted"], figures["antenna"]) == (2, 3)


def test_negative_slack_is_kept():
    text = case("timing_fast.log").replace("worst slack min 0.1425", "worst slack min -0.0831")
    assert run_flow.corner_figures(text)["hold"] == pytest.approx(-0.0831)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1425", ""),
    ("worst slack max 299.6674", "worst slack max INF"),
    ("worst slack min 0.1425", "worst slack min 0,1425"),
    ("unrouted nets 0", "unrouted nets"),
    ("[INFO ANT-0002] Found 0 net violations.", ""),
    ("worst slack min 0.1425", "worst slack min 0.1425\nworst slack min 0.2000"),
])
def test_garbled_timing_log_fails(old, new):
    text = case("timing_fast.log")
    assert old in text
    with pytest.raises(FlowError):
        run_flow.corner_figures(text.replace(old, new))


def test_worst_of_both_corners_in_either_order():
    slow = run_flow.corner_figures(case("timing_slow.log"))
    fast = run_flow.corner_figures(case("timing_fast.log"))
    slow["antenna"], fast["unrouted"] = 4, 1
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = run_flow.worst_of(corners)
        assert worst["setup"] == pytest.approx(299.4679)
        assert worst["hold"] == pytest.approx(0.1425)
        assert (worst["antenna"], worst["unrouted"]) == (4, 1)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worst_of({})


# both blocks

def block(setup, hold, violations):
    return {"setup": setup, "hold": hold, "violations": violations}


def test_worst_of_both_blocks_in_either_order():
    hold_block, core_block = block(298.7939, 0.9583, 0), block(299.2395, 0.1419, 2)
    for blocks in ({"sequencer_hold": hold_block, "sequencer_core": core_block},
                   {"sequencer_core": core_block, "sequencer_hold": hold_block}):
        worst = run_flow.worst_of_blocks(blocks)
        assert worst["setup"] == pytest.approx(298.7939)
        assert worst["hold"] == pytest.approx(0.1419)
        assert worst["violations"] == 2


def test_violations_of_both_blocks_add_up():
    worst = run_flow.worst_of_blocks({"sequencer_hold": block(1.0, 1.0, 3), "sequencer_core": block(1.0, 1.0, 2)})
    assert worst["violations"] == 5


def test_no_block_fails():
    with pytest.raises(FlowError):
        run_flow.worst_of_blocks({})


def test_unknown_block_is_not_routed(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    with pytest.raises(FlowError, match="no block sequencer"):
        run_flow.route("sequencer")


def test_route_count_unlike_the_drc_report_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run_flow, "ROUTED", tmp_path)
    _, _, reports, logs = run_flow.block_folders("sequencer_hold")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(case("route_drc.rpt"))
    (logs / "5_2_route.log").write_text(case("route.log"))
    with pytest.raises(FlowError, match="sequencer_hold: the DRC report lists 3"):
        run_flow.time_block("sequencer_hold", tmp_path, tmp_path)


def test_block_without_its_route_log_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(run_flow, "ROUTED", tmp_path)
    _, _, reports, _ = run_flow.block_folders("sequencer_core")
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(FlowError, match="no such file"):
        run_flow.time_block("sequencer_core", tmp_path, tmp_path)


# files and tools

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        run_flow.read(tmp_path / "5_route_drc.rpt")


def test_failing_step_raises(tmp_path):
    with pytest.raises(FlowError, match="status 1"):
        run_flow.run(["false"], tmp_path / "step.log")


def test_script_exits_non_zero_without_the_flow():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
    assert "slack_ns" not in result.stdout
