# =============================================================================
# test_table.py   wrdata reader
# =============================================================================

import os

import numpy as np
import pytest

from conftest import CASES, write_table
from measure.table import MeasureError, read_table


def test_complex_pairs_are_joined():
    table = read_table(os.path.join(CASES, "complex_table.txt"))
    assert np.allclose(table["scale"], [1e3, 1e6])
    assert table["v(b)"][1] == pytest.approx(2.4704523032e-02 - 1.5522309613e-01j)
    assert table["i(v1)"][0].imag == pytest.approx(-6.2829372668e-06)


def test_real_columns_keep_their_order(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, "time", [0, 1], {"a": [1.0, 2.0], "b": [3.0, 4.0]})
    table = read_table(path)
    assert list(table["a"]) == [1.0, 2.0]
    assert list(table["b"]) == [3.0, 4.0]


@pytest.mark.parametrize("name", ["garbled_table.txt", "short_row_table.txt"])
def test_damaged_tables_fail(name):
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, name))


def test_missing_and_empty_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(a)\n")
    with pytest.raises(MeasureError):
        read_table(empty)


def test_not_finite_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 nan\n")
    with pytest.raises(MeasureError):
        read_table(path)
