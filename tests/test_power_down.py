# =============================================================================
# test_power_down.py   Netlist flattening and power-down figures
# =============================================================================

import os

import numpy as np
import pytest

from conftest import CASES, write_table
from measure import netlist, power_down
from measure.table import MeasureError


# -----------------------------------------------------------------------------
# Flattening
# -----------------------------------------------------------------------------

def test_flattened_nodes_follow_ngspice_names():
    devices = netlist.mos_devices(os.path.join(CASES, "stress_deck.sp"))
    assert devices == [
        ("xtop.xi1.xn1", "xtop.mid", "in", "0", "0"),
        ("xtop.xi1.xp1", "xtop.mid", "in", "vdd", "vdd"),
        ("xtop.xi2.xn1", "out", "xtop.mid", "0", "0"),
        ("xtop.xi2.xp1", "out", "xtop.mid", "vdd", "vdd"),
    ]


@pytest.mark.parametrize("name", ["stress_deck_unknown.sp", "stress_deck_ports.sp",
                                  "no_such_deck.sp"])
def test_broken_deck_fails(name):
    with pytest.raises(MeasureError):
        netlist.mos_devices(os.path.join(CASES, name))


# -----------------------------------------------------------------------------
# Gate stress
# -----------------------------------------------------------------------------

DEVICES = [("m1", "d1", "g1", "0", "0"), ("m2", "d2", "g2", "s2", "0")]


def test_gate_stress_known_answer_in_both_orders():
    waves = {"d1": np.array([1.0, 1.9, 1.0]), "g1": np.array([0.0, -0.2, 0.0]),
             "d2": np.array([0.0, 0.0, 0.0]), "g2": np.array([1.8, 1.8, 1.8]),
             "s2": np.array([0.0, 0.0, -0.1])}
    assert power_down.gate_stress(DEVICES, waves, 3) == pytest.approx((2.1, "m1", 1))
    assert power_down.gate_stress(DEVICES[::-1], waves, 3) == pytest.approx((2.1, "m1", 1))
    waves["s2"] = np.array([0.0, 0.0, -0.4])
    assert power_down.gate_stress(DEVICES, waves, 3) == pytest.approx((2.2, "m2", 2))
    assert power_down.gate_stress(DEVICES[::-1], waves, 3) == pytest.approx((2.2, "m2", 2))


def test_gate_stress_missing_node_fails():
    with pytest.raises(MeasureError):
        power_down.gate_stress(DEVICES, {"d1": np.zeros(2), "g1": np.zeros(2)}, 2)


# -----------------------------------------------------------------------------
# Rails and edges
# -----------------------------------------------------------------------------

def test_off_rail_names_only_the_floating_nodes():
    levels = {"a": 0.0, "b": 1.79, "c": 0.06, "d": 1.74, "e": -0.04}
    assert power_down.off_rail(levels, 1.8) == ["c", "d"]


def test_edges_and_a_pulse_that_never_falls():
    time = np.arange(6.0)
    rise, fall = power_down.edges(time, np.array([0, 0, 1.8, 1.8, 0, 0]), 1.8)
    assert (rise, fall) == (2.0, 4.0)
    with pytest.raises(MeasureError):
        power_down.edges(time, np.array([0, 0, 1.8, 1.8, 1.8, 1.8]), 1.8)
    with pytest.raises(MeasureError):
        power_down.edges(time, np.array([1.8, 1.8, 0, 0, 1.8, 1.8]), 1.8)


# -----------------------------------------------------------------------------
# Whole post
# -----------------------------------------------------------------------------

def _pd_folder(folder, float_node=False, stress=1.8, leak=0.0):
    time = np.linspace(0, 30e-6, 301)
    pd = np.where((time >= 2e-6) & (time < 25e-6), 1.8, 0.0)
    high = np.full_like(time, 1.8)
    low = np.zeros_like(time)
    gate = np.where(time > 25.5e-6, stress, 0.0)
    columns = {"vdd": high, "xb.xp.pd": pd, "v.xb.xp.vsm#branch": np.full_like(time, 2e-9)}
    for net in ("vg", "pdh"):
        columns[f"xb.xp.xdut.{net}"] = high
    for net in ("va", "pdl", "iref", "icas"):
        columns[f"xb.xp.xdut.{net}"] = low
    columns["xb.xp.xdut.gate"] = gate
    columns["xb.xp.xdut.mid"] = np.full_like(time, 0.9) if float_node else low
    for k in range(8):
        columns[f"v.xb.xp.xpr.vs{k}#branch"] = np.full_like(time, leak if k == 6 else 0.0)
    write_table(folder / "pd.txt", "time", time, columns)
    with open(folder / "run.sp", "w") as handle:
        handle.write("* pd run\n.subckt okabias VDD\n"
                     "XM1 mid gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends okabias\n"
                     ".subckt probed VDD\nXDUT VDD okabias\n.ends probed\n"
                     ".subckt bench VDD\nXP VDD probed\n.ends bench\nXB vdd bench\n")


def test_post_prints_current_and_stress(run_folder, capsys):
    _pd_folder(run_folder, stress=2.05)
    power_down.main()
    out = capsys.readouterr().out
    assert "ipd_ua = 0.002" in out
    assert "oxide_v = 2.05" in out


def test_post_fails_on_a_floating_node(run_folder):
    _pd_folder(run_folder, float_node=True)
    with pytest.raises(MeasureError, match="mid"):
        power_down.main()


def test_post_fails_on_an_output_left_on(run_folder):
    _pd_folder(run_folder, leak=1e-6)
    with pytest.raises(MeasureError, match="IOUT6"):
        power_down.main()
