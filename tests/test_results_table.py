import os

import pytest

from measure.results_table import (END, RST_END, RST_START, START, cpu_lines, read_rows, read_values, render,
                                   render_rst, table_rows, write_table)
from measure.waves import MeasureError

CASES = "tests/cases/results"


def lines_by_row():
    return {line[0]: line for line in table_rows(read_rows(f"{CASES}/config.toml"), read_values(f"{CASES}/values.csv"))}


def test_worst_is_the_largest_under_a_maximum_and_the_smallest_over_a_minimum():
    lines = lines_by_row()
    assert lines["pulse"][2:] == ("0.04 %", "fast_hot", "extracted")
    assert lines["phase_margin"][2:] == ("79.5 deg", "fast_hot", "schematic")


def test_worst_does_not_depend_on_the_order_of_the_figures():
    rows = read_rows(f"{CASES}/config.toml")
    figures = {"phase_margin": [(79.5, "fast_hot", "schematic"), (81.0, "slow_cold", "schematic")]}
    for order in (figures["phase_margin"], figures["phase_margin"][::-1]):
        line = {line[0]: line for line in table_rows(rows, {"phase_margin": order})}["phase_margin"]
        assert line[2:4] == ("79.5 deg", "fast_hot")


def test_two_sided_row_takes_the_figure_nearest_or_beyond_a_limit():
    line = lines_by_row()["reset_hold (project)"]
    assert line[1:4] == ("1 to 5 us", "0.92 us, missed", "fast_hot")
    rows = read_rows(f"{CASES}/config.toml")
    for order in ([(4.9, "tt", "schematic"), (1.2, "slow_cold", "schematic")],
                  [(1.2, "slow_cold", "schematic"), (4.9, "tt", "schematic")]):
        line = {line[0]: line for line in table_rows(rows, {"reset_hold": order})}["reset_hold (project)"]
        assert line[2:4] == ("4.9 us", "tt")


def test_sigma_rows_read_in_percent_and_misses_are_marked():
    lines = lines_by_row()
    assert lines["fs_sigma"][1:3] == ("at most 1 %", "0.94 %")
    assert lines["pd_current (stretch)"][2] == "249 nA, missed"
    assert lines["code_path (project)"][2] == "not run"


def test_table_replaces_only_the_marked_part(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{START}\nold\n{END}\nafter\n")
    write_table(readme, render(list(lines_by_row().values()), "a test run"))
    text = readme.read_text()
    assert text.startswith("before\n") and text.endswith("after\n")
    assert "\nold\n" not in text and "| pulse | at most 5 % | 0.04 % | fast_hot | extracted |" in text


def test_missing_garbled_or_unknown_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_values(f"{CASES}/no_such.csv")
    with pytest.raises(MeasureError):
        read_values(f"{CASES}/garbled.csv")
    with pytest.raises(MeasureError):
        table_rows(read_rows(f"{CASES}/config.toml"), {"nokit_row": [(1.0, "tt", "schematic")]})
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(MeasureError):
        write_table(readme, "table")


def run_folder(root, bench, name, seconds):
    folder = root / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "post.log").write_text("figure = 1\n")
    start = 1_000_000.0
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "post.log", (start + seconds, start + seconds))


def test_cpu_table_times_each_run_from_its_files(tmp_path):
    run_folder(tmp_path, "pulse", "tt", 360)
    run_folder(tmp_path, "pulse", "fast_hot", 600)
    run_folder(tmp_path, "safe_pd", "tt", 359.6)
    run_folder(tmp_path, "level_shifter", "slow_cold_vdd_3.6_sample_1", 4)
    run_folder(tmp_path, "level_shifter", "slow_cold_vdd_3.6_sample_2", 6)
    lines = {line[0]: line for line in cpu_lines(tmp_path)}
    assert lines["pulse"] == ("pulse", "2", "6 min 0 s", "16.0")
    assert lines["level_shifter"] == ("level_shifter", "2", "5 s a sample at slow_cold (not run at tt)", "0.2")
    assert lines["safe_pd"][2] == "6 min 0 s"
    assert lines["whole run"] == ("whole run", "5", "", "22.2")


def test_cpu_table_without_runs_or_decks_fails(tmp_path):
    with pytest.raises(MeasureError):
        cpu_lines(tmp_path / "missing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError):
        cpu_lines(tmp_path / "empty")
    (tmp_path / "bench" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        cpu_lines(tmp_path)


def test_command_bench_is_timed_from_its_command_line(tmp_path):
    import os
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m measure.model_bench\n")
    (folder / "codes.txt").write_text("x\n")
    start = 1_700_000_000
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "codes.txt", (start + 42, start + 42))
    assert cpu_lines(tmp_path)[0] == ("model", "1", "42 s", "0.7")


def test_datasheet_table_lists_every_cell(tmp_path):
    lines = [("settle", "at most 5 us", "2.08 us", "slow_cold", "schematic"), ("logic_bench", "at most 0", "not run", "", "")]
    text = render_rst(lines, "run A")
    assert text.startswith(RST_START) and text.endswith(RST_END)
    assert "   * - settle\n     - at most 5 us\n     - 2.08 us\n     - slow_cold\n     - schematic" in text
    assert "   * - logic_bench\n     - at most 0\n     - not run\n     -\n     -" in text
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Title\n\n{RST_START}\nstale table\n{RST_END}\n\nafter\n")
    write_table(sheet, text, RST_START, RST_END)
    assert "stale table" not in sheet.read_text() and sheet.read_text().endswith("\n\nafter\n")


def test_command_bench_figures_read_as_configured(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlogic_bench,tt,0.0,,configured\nsetup_slack,tt,298.3,ns,configured\n")
    values = read_values(path)
    assert values["setup_slack"] == [(298.3, "tt", "configured")]
    path.write_text("row,where,value,unit,netlist\nlogic_bench,tt,0.0,,guessed\n")
    with pytest.raises(MeasureError):
        read_values(path)


def test_row_of_a_bench_that_ran_without_a_figure_reads_no_value(tmp_path):
    rows = read_rows(f"{CASES}/config.toml")
    values = {"phase_margin": [(79.5, "fast_hot", "schematic")]}
    assert {line[0]: line for line in table_rows(rows, values, tmp_path)}["code_path (project)"][2] == "not run"
    stopped = tmp_path / "code_path" / "fast_hot"
    stopped.mkdir(parents=True)
    (stopped / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.15e-05, timestep = 2.5e-20\n")
    line = {line[0]: line for line in table_rows(rows, values, tmp_path)}["code_path (project)"]
    assert line[2:] == ("no value, ngspice stopped on a timestep at 31.5 us in fast_hot", "", "")
    (stopped / "run.log").write_text("Error: no such vector iload\n")
    assert {line[0]: line for line in table_rows(rows, values, tmp_path)}["code_path (project)"][2] == "no value"
