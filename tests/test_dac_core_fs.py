import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import dac_core_fs
from measure.dac_core_fs import fs_figures
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
IREF = np.array([6e-6, 7e-6, 8e-6, 9e-6, 10e-6])
SETTLED = np.full(5, -1.2e-3)


def row_bounds():
    config = tomllib.loads((ROOT / "signoff/dac_core.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["figure"] == "dac_core_fs.fs_ratio")
    return row["min"], row["max"]


def write_table(folder, text):
    (folder / "dac_core_fs.txt").write_text(text)


def test_ideal_mirror_reads_one():
    figures = fs_figures(IREF, IREF * 126 / 8, SETTLED)
    assert figures["fs_ratio"] == pytest.approx(1.0)
    assert figures["fs_ua"] == pytest.approx(126.0)


def test_half_scale_fails_the_row():
    low, high = row_bounds()
    ratio = fs_figures(IREF, IREF * 63 / 8, SETTLED)["fs_ratio"]
    assert ratio == pytest.approx(0.5)
    assert not low <= ratio <= high


def test_unregulated_point_fails():
    with pytest.raises(MeasureError):
        fs_figures(IREF, IREF * 126 / 8, np.full(5, 0.3))


def test_sweep_without_8_ua_fails():
    with pytest.raises(MeasureError):
        fs_figures(IREF[[0, 1, 3, 4]], IREF[[0, 1, 3, 4]] * 126 / 8, SETTLED[:4])


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        dac_core_fs.run()


def test_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path, "i-sweep isink offset\n6e-6 9.4e-5 -1e-3\n8e-6 1.2x6e-4 -1e-3\n1e-5 1.57e-4 -1e-3\n")
    with pytest.raises(MeasureError):
        dac_core_fs.run()


def test_table_read_from_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path, "i-sweep isink offset\n6e-6 9.45e-5 -1e-3\n8e-6 1.26e-4 -1e-3\n1e-5 1.575e-4 -1e-3\n")
    assert dac_core_fs.run()["fs_ratio"] == pytest.approx(1.0)
