# =============================================================================
# conftest.py   Shared helpers for the measurement tests
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write_table(path, scale_name, scale, columns):
    """Write a table the way ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    rows = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{n:18s}" for n in names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v: .10e}" for v in row) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
