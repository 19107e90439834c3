from pathlib import Path

import numpy as np
import pytest

from measure import dnl
from measure.dnl import code_table, dnl_figures, fs_error
from measure.waves import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
CODES = np.arange(64)
LSB = 2e-6


def test_table_of_a_typical_run():
    table = read_table(CASES / "dnl_tt.txt", ["code", "isink", "offset"])
    figures = dnl_figures(*code_table(table["code"], table["isink"], table["offset"]))
    assert figures["fs_ua"] == pytest.approx(125.79, abs=0.01)
    assert figures["dnl_lsb"] < 1e-3


def test_table_in_any_order():
    order = CODES[::-1]
    codes, current = code_table(order, order * LSB, np.zeros(64))
    assert list(codes) == list(CODES)
    assert current[5] == pytest.approx(5 * LSB)


def test_missing_code_fails():
    kept = np.delete(CODES, 20)
    with pytest.raises(MeasureError, match="missing"):
        code_table(kept, kept * LSB, np.zeros(63))


def test_repeated_code_fails():
    code = CODES.copy()
    code[21] = 20
    with pytest.raises(MeasureError, match="20 appears"):
        code_table(code, CODES * LSB, np.zeros(64))


def test_unregulated_code_fails():
    offset = np.full(64, 2e-3)
    offset[40] = -0.3
    with pytest.raises(MeasureError, match="code 40"):
        code_table(CODES, CODES * LSB, offset)


def test_gate_between_rails_fails():
    code = CODES.astype(float)
    code[7] = 6.5
    with pytest.raises(MeasureError):
        code_table(code, CODES * LSB, np.zeros(64))


# full-scale error against IREF

def write_table(folder, columns, rows):
    lines = [" ".join(columns)] + [" ".join(str(value) for value in row) for row in rows]
    (folder / "dnl.txt").write_text("\n".join(lines) + "\n")


def run_with_iref(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr("sys.argv", ["dnl", "--iref"])
    return dnl.run()


def test_full_scale_error_known_answer():
    assert fs_error(126e-6, 8e-6) == pytest.approx(0, abs=1e-9)
    assert fs_error(127.26e-6, 8e-6) == pytest.approx(1.0)
    assert fs_error(124.74e-6, 8e-6) == pytest.approx(1.0)


def test_full_scale_off_by_two_is_caught():
    assert fs_error(252e-6, 8e-6) == pytest.approx(100)
    assert fs_error(126e-6, 16e-6) == pytest.approx(50)


def test_full_scale_error_from_the_table(tmp_path, monkeypatch):
    write_table(tmp_path, ["code", "isink", "offset", "iref"], [(code, code * LSB * 1.01, 1e-5, 8e-6) for code in CODES])
    figures = run_with_iref(tmp_path, monkeypatch)
    assert figures["fs_error_pct"] == pytest.approx(abs(63 * 2.02 / 126 - 1) * 100)


def test_table_without_iref_fails(tmp_path, monkeypatch):
    write_table(tmp_path, ["code", "isink", "offset"], [(code, code * LSB, 0) for code in CODES])
    with pytest.raises(MeasureError, match="no column iref"):
        run_with_iref(tmp_path, monkeypatch)


def test_garbled_iref_fails(tmp_path, monkeypatch):
    rows = [(code, code * LSB, 0, 8e-6) for code in CODES]
    rows[63] = (63, 63 * LSB, 0, "8e-6u")
    write_table(tmp_path, ["code", "isink", "offset", "iref"], rows)
    with pytest.raises(MeasureError, match="unparsed"):
        run_with_iref(tmp_path, monkeypatch)


def test_no_iref_current_fails():
    with pytest.raises(MeasureError, match="not positive"):
        fs_error(126e-6, 0.0)
