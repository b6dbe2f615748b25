# =============================================================================
# test_tables.py   Figure picking and inputs of doc/tables.py
# =============================================================================

import os

import pytest

from conftest import CASES
from doc import tables
from doc.tables import TableError

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
    {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40},
    {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 105},
]
IOUT = {"name": "iout", "figure": "dc.iout_ua", "min": 7, "max": 13, "unit": "uA", "about": "each output"}


def _values():
    return tables.read_values(os.path.join(CASES, "tables_values.csv"))


# -----------------------------------------------------------------------------
# Picking figures
# -----------------------------------------------------------------------------

def test_margin_sides_and_signs():
    assert tables.margin(8.0, 7, 13) == pytest.approx(1.0)
    assert tables.margin(12.5, 7, 13) == pytest.approx(0.5)
    assert tables.margin(14.0, None, 13) == pytest.approx(-1.0)
    assert tables.margin(6.0, 7, None) == pytest.approx(-1.0)
    assert tables.margin(-32.5, None, -30) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [[3.0, -1.5, 2.0], [2.0, -1.5, 3.0]])
def test_least_and_greatest(values):
    assert tables.least(values) == -1.5
    assert tables.greatest(values) == 3.0


@pytest.mark.parametrize("minimum, maximum, pairs, expected", [
    (None, 1, [(0.4, "tt"), (0.9, "ff_hot")], (0.9, "ff_hot")),
    (45, None, [(50.0, "tt"), (46.0, "ff_hot")], (46.0, "ff_hot")),
    (None, -30, [(-32.5, "tt"), (-33.8, "ss_cold")], (-32.5, "tt")),
    (7, 13, [(7.5, "ss_cold"), (12.0, "ff_hot")], (7.5, "ss_cold")),
    (7, 13, [(8.0, "ss_cold"), (12.5, "ff_hot")], (12.5, "ff_hot")),
])
def test_worst_in_either_order(minimum, maximum, pairs, expected):
    assert tables.worst(pairs, minimum, maximum) == expected
    assert tables.worst(pairs[::-1], minimum, maximum) == expected


def test_worst_of_equals_is_the_first():
    assert tables.worst([(1.0, "tt sample 1"), (1.0, "tt sample 2")], 1, 1) == (1.0, "tt sample 1")


def test_statistic_is_taken_as_written():
    assert tables.statistic([(0.512, "tt, sigma of 30 samples")], "sigma") == ([0.512], 30)
    pairs = [(8.1, "ss_cold, 3sigma of 20 samples"), (9.3, "ss_cold, 3sigma of 20 samples")]
    assert tables.statistic(pairs, "3sigma") == ([8.1, 9.3], 20)


@pytest.mark.parametrize("pairs", [
    [(0.512, "tt, mean of 30 samples")],
    [(0.512, "tt sample 3")],
    [(0.5, "tt, sigma of 30 samples"), (0.6, "tt, sigma of 30 samples")],
])
def test_statistic_that_the_run_does_not_give_fails(pairs):
    with pytest.raises(TableError):
        tables.statistic(pairs, "sigma")


def test_judgement():
    assert tables.judgement(14.0, 7, 13) == "missed"
    assert tables.judgement(6.9, 7, 13) == "missed"
    assert tables.judgement(13.0, 7, 13) == "met"
    assert tables.judgement(-29.0, None, -30) == "missed"
    assert tables.judgement(-31.0, None, -30) == "met"
    assert tables.judgement(5.0) == "measured"


# -----------------------------------------------------------------------------
# Numbers, units and words
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value, figures, text", [
    (11.4968, 3, "11.5"), (0.00108984, 3, "0.00109"), (-32.5398, 3, "-32.5"), (9.996, 3, "10.0"),
    (0.64, 3, "0.640"), (1234.5, 3, "1230"), (1.0, 3, "1"), (9.8637, 4, "9.864"),
])
def test_significant(value, figures, text):
    assert tables.significant(value, figures) == text


def test_span():
    assert tables.span([9.8937, 9.863], "uA") == "9.86 to 9.89 uA"
    assert tables.span([9.8630, 9.8649], "uA") == "9.863 to 9.865 uA"
    assert tables.span([9.863, 9.8631], "uA") == "9.86 uA"
    assert tables.span([0.512], "%") == "0.512%"
    assert tables.span([1.0, 1.0], "") == "1"


def test_scaled():
    assert tables.scaled([0.00072711, 0.00108984], "uA") == (pytest.approx(1e3), "nA")
    assert tables.scaled([0.0045], "V") == (pytest.approx(1e3), "mV")
    assert tables.scaled([0.33, 1.13], "V") == (1.0, "V")
    assert tables.scaled([0.0089], "mV/V") == (1.0, "mV/V")


def test_limit_text():
    assert tables.limit_text(7, 13, "uA") == "7 to 13 uA"
    assert tables.limit_text(None, 2, "%") == "at most 2%"
    assert tables.limit_text(45, None, "deg") == "at least 45 deg"
    assert tables.limit_text(None, -30, "dB") == "at most -30 dB"
    assert tables.limit_text(1, 1, "") == "exactly 1"


def test_place():
    assert tables.place("ff_hot temp=27 vdd=1.98") == "ff_hot, 27 C, 1.98 V"
    assert tables.place("ss_cold sample 13") == "ss_cold, sample 13"
    assert tables.place("tt, sigma of 30 samples") == "tt"


def test_state_text():
    assert tables.state_text("missed", listed=True, out_of_reach=True) == "missed, pending, out of reach"
    assert tables.state_text("met", stretch=True) == "met, stretch"
    assert tables.state_text("met", out_of_reach=True) == "met"


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def test_values_are_read_in_order():
    values = _values()
    assert list(values) == ["iout", "match0", "pd"]
    assert values["pd"][2] == (0.00108984, "ff_hot", "uA", "schematic")
    assert values["match0"] == [(0.512, "tt, sigma of 30 samples", "%", "schematic")]


@pytest.mark.parametrize("name", ["tables_garbled.csv", "tables_no_value.csv", "tables_short_line.csv", "tables_absent.csv"])
def test_damaged_or_missing_values_fail(name):
    with pytest.raises(TableError):
        tables.read_values(os.path.join(CASES, name))


def test_pending_rows_of_this_configuration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("okabias:spec:pd_oxide  unmet at ff_hot\nokabias_core:spec:core_current  start-up not drawn\n"
                    "noise_stretch  stretch row unmet\n")
    assert tables.read_pending(path, "okabias") == {"pd_oxide": "unmet at ff_hot"}


# -----------------------------------------------------------------------------
# Lines of the table
# -----------------------------------------------------------------------------

def test_line_over_corners_and_conditions():
    judged = ("each output", "met", "11.497", "ff_hot temp=27 vdd=1.98")
    line = tables.table_line(IOUT, _values()["iout"], CORNERS, judged, False, "schematic")
    assert line["tt"] == "9.77 to 9.90 uA"
    assert line["ss_cold"] == "8.66 to 8.77 uA"
    assert line["ff_hot"] == "11.3 to 11.5 uA"
    assert line["where"] == "ff_hot, 27 C, 1.98 V"
    assert (line["limit"], line["state"]) == ("7 to 13 uA", "met")


def test_line_scales_a_row_to_one_unit():
    row = {"name": "pd", "figure": "pd.ipd_ua", "max": 0.5, "unit": "uA"}
    line = tables.table_line(row, _values()["pd"], CORNERS, ("pd", "met", "0.0010898", "ff_hot"), False, "schematic")
    assert (line["tt"], line["ss_cold"], line["ff_hot"]) == ("0.727 nA", "0.640 nA", "1.09 nA")


def test_line_of_a_statistic_leaves_other_corners_empty():
    row = {"name": "match0", "figure": "mismatch.dev0_pct", "max": 1, "unit": "%", "samples": 30, "statistic": "sigma"}
    judged = ("match0", "met", "0.512", "tt, sigma of 30 samples")
    line = tables.table_line(row, _values()["match0"], CORNERS, judged, False, "schematic")
    assert (line["tt"], line["ss_cold"], line["ff_hot"]) == ("0.512% (sigma, 30 samples)", "", "")


def test_missing_corner_fails():
    found = [entry for entry in _values()["iout"] if not entry[1].startswith("ss_cold")]
    with pytest.raises(TableError, match="ss_cold"):
        tables.table_line(IOUT, found, CORNERS, ("each output", "met", "11.497", "ff_hot temp=27 vdd=1.98"), False, "")


def test_value_at_a_corner_the_row_does_not_name_fails():
    row = IOUT | {"corners": ["tt"]}
    with pytest.raises(TableError, match="does not run it"):
        tables.table_line(row, _values()["iout"], CORNERS, ("each output", "met", "11.497", "ff_hot temp=27 vdd=1.98"), False, "")


def test_status_against_the_run_must_agree():
    with pytest.raises(TableError, match="table.md"):
        tables.table_line(IOUT, _values()["iout"], CORNERS, ("each output", "missed", "11.497", "ff_hot temp=27 vdd=1.98"), False, "")
    with pytest.raises(TableError, match="table.md"):
        tables.table_line(IOUT, _values()["iout"], CORNERS, ("each output", "met", "8.6612", "ss_cold temp=105 vdd=1.62"), False, "")


def test_row_without_values_only_when_pending():
    row = {"name": "model", "figure": "model.error_pct", "max": 0.5, "unit": "%"}
    judged = ("model", "not measured", "", "")
    line = tables.table_line(row, [], CORNERS, judged, True, "")
    assert (line["tt"], line["state"]) == ("not measured", "not measured, pending")
    with pytest.raises(TableError):
        tables.table_line(row, [], CORNERS, judged, False, "")


def test_readme_keeps_its_prose():
    text = f"intro\n\n{tables.BEGIN}\n\n| old |\n\n{tables.END}\n\nafter\n"
    assert tables.replace_results(text, "| new |\n") == f"intro\n\n{tables.BEGIN}\n\n| new |\n\n{tables.END}\n\nafter\n"
    with pytest.raises(TableError):
        tables.replace_results("no markers\n", "| new |\n")
