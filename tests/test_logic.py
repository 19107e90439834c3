import shutil
import subprocess
from pathlib import Path

import pytest

from measure import logic
from measure.logic import logic_figures, parse_bench, parse_reset, parse_timing, phase_timing, run_bench
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "logic"
FAULT = Path(__file__).parent / "faults" / "sequencer_unarmed.patch"
GAP_FAILURE = "case pd_in_gap fail: cycle 52, Gap: park 0, expected 1; lift 0, expected 1"


def case(name):
    return (CASES / name).read_text()


def copy_tree(target, patch=None):
    for folder in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / folder, target / folder)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=target, check=True)
    return target


def case_names(lines):
    return {line.split()[1] for line in lines}


# bench output

def test_failing_case_is_counted_and_kept():
    assert parse_bench(case("bench_one_fail.txt")) == (1, [GAP_FAILURE])


def test_passing_bench():
    text = case("bench_one_fail.txt").replace(GAP_FAILURE, "case pd_in_gap pass").replace("failures = 1", "failures = 0")
    assert parse_bench(text) == (0, [])


@pytest.mark.parametrize("name", ["bench_short.txt", "bench_no_case.txt", "bench_fatal.txt"])
def test_incomplete_bench_output_raises(name):
    with pytest.raises(MeasureError):
        parse_bench(case(name))


def test_failure_count_must_match_the_failing_cases():
    with pytest.raises(MeasureError):
        parse_bench(case("bench_one_fail.txt").replace("failures = 1", "failures = 0"))


def test_case_reported_twice_raises():
    text = case("bench_one_fail.txt").replace("case en_low pass", "case pulse_code_0 pass")
    with pytest.raises(MeasureError):
        parse_bench(text)


@pytest.mark.parametrize("parse", [parse_bench, parse_reset, parse_timing])
def test_empty_output_raises(parse):
    with pytest.raises(MeasureError):
        parse("")


# reset test

def test_reset_unknowns():
    assert parse_reset(case("reset.txt")) == 7


def test_garbled_reset_count_raises():
    with pytest.raises(MeasureError):
        parse_reset(case("reset_garbled.txt"))


def test_reset_without_samples_raises():
    with pytest.raises(MeasureError):
        parse_reset(case("reset.txt").replace("reset_samples = 1325", "reset_samples = 0"))


# phase timing

def test_phase_lengths():
    assert parse_timing(case("timing.txt")) == {"wake_cycles": 8, "stim_cycles": 18, "gap_cycles": 15,
                                                "reversal_cycles": 25, "discharge_cycles": 30}


def test_period_scales_the_lengths():
    timing = parse_timing(case("timing.txt").replace("period_ns 1000", "period_ns 500"))
    assert timing["wake_cycles"] == 16
    assert timing["discharge_cycles"] == 60


def test_swapped_stim_edges_raise():
    text = case("timing.txt").replace("stim 1", "stim t").replace("stim 0", "stim 1").replace("stim t", "stim 0")
    with pytest.raises(MeasureError):
        parse_timing(text)


def test_reversal_before_stim_raises():
    text = case("timing.txt").replace("change 46500 rev 1", "change 9500 rev 1")
    with pytest.raises(MeasureError):
        parse_timing(text)


def test_truncated_timing_raises():
    with pytest.raises(MeasureError):
        parse_timing(case("timing_truncated.txt"))


def test_unknown_output_in_timing_raises():
    with pytest.raises(MeasureError):
        parse_timing(case("timing.txt").replace("rev 0", "rev x"))


# benches in Icarus

def test_planted_fault_is_caught(tmp_path):
    _, clean = logic_figures(copy_tree(tmp_path / "clean"), tmp_path)
    figures, faulty = logic_figures(copy_tree(tmp_path / "faulty", FAULT), tmp_path)
    assert figures["failures"] >= 1
    assert "reset_pd_low" not in case_names(clean)
    assert "reset_pd_low" in case_names(faulty)


def test_phase_timing_of_the_rtl(tmp_path):
    assert phase_timing(folder=tmp_path) == {"wake_cycles": 8, "stim_cycles": 20, "gap_cycles": 20,
                                             "reversal_cycles": 20, "discharge_cycles": 20}


def test_compile_error_raises(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    core = tree / "rtl" / "sequencer_core.sv"
    core.write_text(core.read_text()[:500])
    with pytest.raises(MeasureError, match="iverilog failed"):
        run_bench("sequencer_tb", tree, tmp_path)


def test_bench_that_runs_out_raises(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    bench = tree / "benches" / "logic" / "sequencer_tb.sv"
    bench.write_text(bench.read_text().replace("MaxCycles = 20000", "MaxCycles = 50"))
    with pytest.raises(MeasureError, match="vvp failed"):
        run_bench("sequencer_tb", tree, tmp_path)


def test_missing_bench_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        run_bench("sequencer_tb", tmp_path, tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) != 0
    assert "iverilog is not installed" in capsys.readouterr().err


def test_unknown_mode_fails(capsys):
    assert logic.main(["bogus"]) != 0
    assert "unknown arguments" in capsys.readouterr().err
