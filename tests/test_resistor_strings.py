# =============================================================================
# test_resistor_strings.py   Core resistor strings match their generator
# =============================================================================

import os
import re

import pytest

import conftest  # noqa: F401  (puts the project on the path)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _load():
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "resistor_strings", os.path.join(ROOT, "spice", "resistor_strings.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_core_matches_the_script():
    module = _load()
    with open(os.path.join(ROOT, module.CORE)) as handle:
        text = handle.read()
    assert module.rewrite(text) == text


def test_string_counts_and_tap():
    module = _load()
    lines = module.string("R2A", "VA", "VSS", 52, 26, "TAPA").splitlines()
    assert len(lines) == 52
    assert lines[0].split()[1] == "VA" and lines[-1].split()[2] == "VSS"
    assert lines[25].split()[2] == "TAPA" and lines[26].split()[1] == "TAPA"


def test_core_counts():
    module = _load()
    text = module.block()
    assert len(re.findall(r"^XR1_", text, re.M)) == 4
    assert len(re.findall(r"^XR2A_", text, re.M)) == 52
    assert len(re.findall(r"^XR2B_", text, re.M)) == 52
    assert module.centroid_row(4, 26, 26).count("R") == 4


def test_missing_markers_fail():
    module = _load()
    with pytest.raises(ValueError):
        module.rewrite("* no markers here\n")
