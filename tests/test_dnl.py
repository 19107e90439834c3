from pathlib import Path

import numpy as np
import pytest

from measure.dnl import code_table, dnl_figures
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
