# =============================================================================
# test_model.py   Known answers for the model of the macro
# =============================================================================

import json
import math
import os

import numpy as np
import pytest

from model import blocks as parts
from model import okabias as model
from model import records
from measure.figures import drift_pct
from model.bench import read_op

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPS = np.arange(-40.0, 106.0, 5.0)
CURRENTS = (2.5e-6, 5e-6, 10e-6)
SATURATION = 1e-17
R1 = 11e3
R2 = 150e3
OPEN = 1e15
LARGE = 1e9


# -----------------------------------------------------------------------------
# Ideal blocks
# -----------------------------------------------------------------------------

def ideal_pnp(ratio=model.PAIR_RATIO):
    vt = model.thermal_voltage(TEMPS)[:, None]
    currents = np.array(CURRENTS)[None, :]
    unit = vt * np.log(currents / SATURATION)
    array = vt * np.log(currents / (ratio * SATURATION))
    return model.Pnp(TEMPS, CURRENTS, unit, array)


def ideal_blocks(r2=R2, offset=0.0, tap_b=0.5, copy_b=1.0, copy_ref=1.0, sink=1.0):
    def flat(value):
        return model.Curve(TEMPS, np.full(TEMPS.shape, value))

    return model.Blocks(ideal_pnp(), model.Resistor(R1), model.Resistor(r2),
                        model.Resistor(r2), flat(0.5), flat(tap_b), flat(offset),
                        flat(copy_b), flat(copy_ref), flat(sink))


def ptat(temp_c):
    return float(model.thermal_voltage(temp_c)) * math.log(8) / R1


# -----------------------------------------------------------------------------
# Each term of the core
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 105.0])
def test_pure_ptat_is_vt_ln8_over_r1(temp_c):
    point = model.solve(ideal_blocks(r2=OPEN), temp_c)
    assert point.iout == pytest.approx(ptat(temp_c), rel=1e-6)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 105.0])
def test_veb_over_r2_adds_to_ptat(temp_c):
    current = ptat(temp_c)
    veb = float(model.thermal_voltage(temp_c)) * math.log(current / SATURATION)
    point = model.solve(ideal_blocks(), temp_c)
    assert point.iout == pytest.approx(current + veb / R2, rel=1e-6)
    assert point.ptat == pytest.approx(current, rel=1e-6)
    assert veb / R2 > 0.5e-6


def test_offset_counts_twice_through_the_taps():
    offset = 1e-3
    point = model.solve(ideal_blocks(r2=OPEN, offset=offset), 27.0)
    assert point.iout == pytest.approx(ptat(27.0) + 2 * offset / R1, rel=1e-6)
    lower = model.solve(ideal_blocks(r2=OPEN, offset=-offset), 27.0)
    assert lower.iout == pytest.approx(ptat(27.0) - 2 * offset / R1, rel=1e-6)


def test_tap_ratio_scales_node_b():
    share = 0.5 * 1.01
    point = model.solve(ideal_blocks(r2=OPEN, tap_b=share), 27.0)
    assert point.vb == pytest.approx(point.va / 1.01, rel=1e-9)
    assert point.iout == pytest.approx(ptat(27.0) - (point.va - point.vb) / R1, rel=1e-6)


def test_copy_ratio_of_mpb():
    ratio = 1.1
    point = model.solve(ideal_blocks(r2=OPEN, copy_b=ratio), 27.0)
    vt = float(model.thermal_voltage(27.0))
    assert point.branch_a == pytest.approx(vt * math.log(8 / ratio) / (ratio * R1), rel=1e-6)


def test_reference_copy_and_sink_multiply():
    plain = model.solve(ideal_blocks(), 27.0)
    scaled = model.solve(ideal_blocks(copy_ref=1.02, sink=0.97), 27.0)
    assert scaled.iout == pytest.approx(plain.iout * 1.02 * 0.97, rel=1e-9)
    assert scaled.branch_a == pytest.approx(plain.branch_a, rel=1e-12)


def test_ideal_current_is_the_sum_of_both_terms():
    blocks = ideal_blocks()
    current = 5e-6
    vt = float(model.thermal_voltage(27.0))
    expected = vt * math.log(8) / R1 + vt * math.log(current / SATURATION) / R2
    assert model.ideal_current(blocks, 27.0, current) == pytest.approx(expected, rel=1e-9)


# -----------------------------------------------------------------------------
# Spread and noise
# -----------------------------------------------------------------------------

def zero_sigmas(**given):
    names = ("offset", "delta_veb", "r1", "r2a", "r2b", "tap_a", "tap_b", "copy_b",
             "copy_ref", "sink")
    values = {name: 0.0 for name in names}
    values.update(given)
    return model.Sigmas(**values)


def test_spread_of_offset_in_pure_ptat():
    sigma = 0.2e-3
    total, terms = model.spread(ideal_blocks(r2=OPEN), 27.0, zero_sigmas(offset=sigma))
    expected = 100 * 2 * sigma / (float(model.thermal_voltage(27.0)) * math.log(8))
    assert total == pytest.approx(expected, rel=1e-3)
    assert terms["offset"] == pytest.approx(expected, rel=1e-3)


def test_spread_of_r1_and_sink_add_in_quadrature():
    total, terms = model.spread(ideal_blocks(r2=OPEN), 27.0, zero_sigmas(r1=0.003, sink=0.004))
    assert terms["r1"] == pytest.approx(0.3, rel=1e-3)
    assert total == pytest.approx(0.5, rel=1e-3)


def test_noise_of_amplifier_and_sink():
    density = 10e-9
    sources = model.NoiseSources(amp=density, mpa=0.0, mpb=0.0, mpr=0.0, sink=3e-12)
    total, parts_found = model.noise(ideal_blocks(r2=LARGE), 27.0, sources)
    assert parts_found["amplifier"] == pytest.approx(2 * density / R1, rel=1e-3)
    assert parts_found["sink"] == pytest.approx(3e-12)
    assert total ** 2 == pytest.approx(sum(v ** 2 for v in parts_found.values()), rel=1e-9)


def test_noise_of_r1_is_its_thermal_voltage_over_r1():
    sources = model.NoiseSources(amp=0.0, mpa=0.0, mpb=0.0, mpr=0.0, sink=0.0)
    _, parts_found = model.noise(ideal_blocks(r2=LARGE), 27.0, sources)
    thermal = math.sqrt(4 * model.BOLTZMANN * (27.0 + model.KELVIN) * R1) / R1
    assert parts_found["r1"] == pytest.approx(thermal, rel=1e-3)


# -----------------------------------------------------------------------------
# Fits of the block benches
# -----------------------------------------------------------------------------

def test_resistor_fit_recovers_tc1_and_tc2():
    delta = TEMPS - 27.0
    values = 2.7e3 * (1 + 514e-6 * delta + 1.3e-6 * delta ** 2)
    fit = model.fit_resistor(TEMPS, values)
    assert fit.r0 == pytest.approx(2.7e3, rel=1e-9)
    assert fit.tc1 == pytest.approx(514e-6, rel=1e-6)
    assert fit.tc2 == pytest.approx(1.3e-6, rel=1e-6)
    falling = model.fit_resistor(TEMPS, 2.7e3 * (1 - 514e-6 * delta))
    assert falling.tc1 == pytest.approx(-514e-6, rel=1e-6)


def test_segment_split_into_body_and_heads():
    body = 2.4e3 * (1 + 500e-6 * (TEMPS - 27))
    heads = np.full(TEMPS.shape, 300.0)
    found_body, found_heads = model.split_segment(body + heads, 2 * body + heads)
    assert np.allclose(found_body, body)
    assert np.allclose(found_heads, heads)
    with pytest.raises(model.ModelError):
        model.split_segment(body + heads, body + heads)


def test_pnp_is_exact_on_ideal_data_and_straight_beyond():
    pnp = ideal_pnp()
    vt = float(model.thermal_voltage(27.0))
    for current in (3.3e-6, 7e-6, 40e-6, 0.5e-6):
        assert pnp.unit(current, 27.0) == pytest.approx(vt * math.log(current / SATURATION),
                                                       abs=1e-7)
    assert pnp.delta(5e-6, 27.0) == pytest.approx(vt * math.log(8), abs=1e-9)


# -----------------------------------------------------------------------------
# Comparison with the transistors
# -----------------------------------------------------------------------------

def test_error_is_the_largest_gap_either_way():
    transistors = np.array([10.0, 10.0, 10.0])
    assert model.error_pct([10.1, 9.8, 10.0], transistors) == pytest.approx(2.0)
    assert model.error_pct([9.8, 10.1, 10.0], transistors) == pytest.approx(2.0)
    assert model.error_pct([10.0, 10.0, 10.3], transistors) == pytest.approx(3.0)


# -----------------------------------------------------------------------------
# Missing or garbled results
# -----------------------------------------------------------------------------

def test_garbled_pnp_results_fail():
    pnp = ideal_pnp()
    unit = np.array([[pnp.unit(i, t) for i in CURRENTS] for t in TEMPS])
    array = np.array([[pnp.array(i, t) for i in CURRENTS] for t in TEMPS])
    broken = unit.copy()
    broken[3, 1] = np.nan
    with pytest.raises(model.ModelError):
        model.Pnp(TEMPS, CURRENTS, broken, array)
    with pytest.raises(model.ModelError):
        model.Pnp(TEMPS, CURRENTS, array, unit)
    with pytest.raises(model.ModelError):
        model.Pnp(TEMPS, CURRENTS[:2], unit[:, :2], array[:, :2])


def test_curve_outside_its_range_or_falling_fails():
    curve = model.Curve(TEMPS, np.ones(TEMPS.shape))
    with pytest.raises(model.ModelError):
        curve(110.0)
    with pytest.raises(model.ModelError):
        model.Curve(TEMPS[::-1], np.ones(TEMPS.shape))
    with pytest.raises(model.ModelError):
        model.fit_resistor(TEMPS, -np.ones(TEMPS.shape))


def test_missing_operating_point_file_fails(tmp_path):
    class Corner:
        folder = str(tmp_path)

    with pytest.raises(Exception, match="missing"):
        read_op(Corner, "model_mm_amp", ["v(inn0)"])
    with open(tmp_path / "model_mm_amp_0.txt", "w") as handle:
        handle.write(" v-sweep v(inn0)\n 0 0.4x\n")
    with pytest.raises(Exception, match="unparsed"):
        read_op(Corner, "model_mm_amp", ["v(inn0)"])


# -----------------------------------------------------------------------------
# The core's parts in its netlist
# -----------------------------------------------------------------------------

def schematic_core():
    text = ""
    for name in ("okabias_core.spice", "okabias_amp.spice"):
        with open(os.path.join(ROOT, "spice", name)) as handle:
            text += handle.read()
    return text


def test_core_parts_of_the_schematic():
    core = parts.core_parts(schematic_core())
    assert [len(core.sources[d]) for d in parts.SOURCE_DRAINS] == [1, 1, 1, 1]
    assert (len(core.unit), len(core.array), len(core.r1)) == (1, 8, 4)
    assert [len(core.r2a_upper), len(core.r2a_lower)] == [26, 26]
    assert [len(core.r2b_upper), len(core.r2b_lower)] == [26, 26]
    assert len(core.amp) == 42
    line = core.amp[0].line("m", parts.AMP_PORTS)
    assert line.startswith("Xm_xamp_xmf1 bias vdd m_xamp_bf1 vss ")


def test_sources_found_with_drain_and_source_swapped():
    text = schematic_core().replace("XMPA  VA    VG  VDD  VDD", "XMPA  VDD   VG  VA   VDD")
    assert "XMPA  VDD   VG  VA   VDD" in text
    core = parts.core_parts(text)
    assert [d.name for d in core.sources["va"]] == ["xmpa"]


def test_core_without_r1_fails():
    text = "\n".join(line for line in schematic_core().splitlines()
                     if not line.startswith("XR1_"))
    with pytest.raises(model.ModelError, match="resistor strings from vb to eb"):
        parts.core_parts(text)


def test_core_missing_fails():
    with pytest.raises(model.ModelError, match="no subcircuit okabias_core"):
        parts.core_parts(".subckt other A B\n.ends other\n")


# -----------------------------------------------------------------------------
# Saved block results and the long records
# -----------------------------------------------------------------------------

def test_record_round_trip_gives_the_same_output():
    blocks = ideal_blocks(offset=1e-4, copy_b=1.01)
    again = records.from_record(json.loads(json.dumps(records.to_record(blocks))))
    assert model.solve(again, 60.0).iout == pytest.approx(model.solve(blocks, 60.0).iout,
                                                         rel=1e-12)


def test_trim_code_scales_r1():
    rows = records.trim(ideal_blocks(r2=OPEN), codes=[-1, 0, 1], step=0.1)
    nominal = ptat(27.0)
    assert rows[1][1] == pytest.approx(nominal, rel=1e-6)
    assert rows[0][1] == pytest.approx(nominal / 0.9, rel=1e-6)
    assert rows[2][1] == pytest.approx(nominal / 1.1, rel=1e-6)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        records.load(str(tmp_path))
    with open(tmp_path / "model_blocks.json", "w") as handle:
        handle.write('{"blocks": {"temps": [1, 2]')
    with pytest.raises(model.ModelError):
        records.load(str(tmp_path))
    with open(tmp_path / "model_blocks.json", "w") as handle:
        json.dump({"blocks": {"temps": [0, 1]}, "figures": {}}, handle)
    with pytest.raises(model.ModelError, match="missing or malformed"):
        records.load(str(tmp_path))


def bandgap_pnp():
    """VEB falling about 1.7 mV/K with the usual T ln(T) bow."""
    kelvin = TEMPS[:, None] + model.KELVIN
    vt = model.thermal_voltage(TEMPS)[:, None]
    currents = np.array(CURRENTS)[None, :]
    unit = (1.2 - 0.5 * kelvin / 300.15 - 3 * vt * np.log(kelvin / 300.15)
            + vt * np.log(currents / 5e-6))
    return model.Pnp(TEMPS, CURRENTS, unit, unit - vt * math.log(8))


def test_least_drift_finds_the_floor_of_a_bowed_core():
    bowed = model.Blocks(**{**ideal_blocks().__dict__, "pnp": bandgap_pnp()})
    temps = np.sort(np.append(np.arange(-40.0, 106.0, 15.0), [27.0, 105.0]))

    def drift(scale):
        return drift_pct(temps, model.output(model._scaled(bowed, r2a=scale - 1,
                                                          r2b=scale - 1), temps))

    scale, floor = model.least_drift(bowed, temps)
    grid = np.linspace(0.6, 1.8, 25)
    assert 0.6 < scale < 1.8
    assert floor <= min(drift(g) for g in grid)
    assert drift(scale * 0.98) > floor and drift(scale * 1.02) > floor
    assert floor == pytest.approx(drift(scale), rel=1e-9)
    assert floor > 0.05


def test_crossings_record_without_runs_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no corner"):
        records.crossings(str(tmp_path))
