# =============================================================================
# test_post.py   Testbench post scripts on synthetic run folders
# =============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, write_table
from measure import post
from measure.table import MeasureError


def _figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.setdefault(name.strip(), []).append(float(value))
    return values


def _currents(prefix, values):
    return {f"i(v.{prefix}.xpr.vs{k})": values[k] for k in range(8)}


def _pins(prefix, values):
    return {f"v({prefix}.pin{k})": values[k] for k in range(8)}


CASE_DIR = Path(CASES)
LOADED = [10e-6 + k * 0.01e-6 for k in range(8)]
PINS = [0.8] * 8


# -----------------------------------------------------------------------------
# dc
# -----------------------------------------------------------------------------


def _dc_folder(folder, settled=LOADED, pins=PINS, top=1.8):
    write_table(folder / "dc_op.txt", "op", [0],
                {**_currents("xb.xp", [[v] for v in LOADED]),
                 **_pins("xb.xp", [[v] for v in pins]), "v(vdd)": [1.8]})
    time = np.linspace(0, 90e-6, 901)
    ramp = 1 - np.exp(-time / 3e-6)
    force = np.interp(time, [0, 50e-6, 90e-6], [0.5, 0.5, top])
    # a slope over the ramp, and a start-up dip before it that the figures must ignore
    forced = [(9.9e-6 + 0.1e-6 * (force - 0.5) / 1.3 + k * 1e-9) * ramp for k in range(8)]
    write_table(folder / "dc_tran.txt", "time", time,
                {**_currents("xb.xp", [s * ramp for s in settled]),
                 **_currents("xf.xp", forced), "v(force)": force})


def test_dc_prints_sweep_extremes(run_folder, capsys):
    _dc_folder(run_folder)
    post.dc()
    values = _figures(capsys)["iout_ua"]
    assert values[0] == pytest.approx(9.9) and values[1] == pytest.approx(10.0)
    assert values[14] == pytest.approx(9.907) and values[15] == pytest.approx(10.007)


def test_dc_fails_when_the_ramp_stops_short(run_folder):
    _dc_folder(run_folder, top=1.5)
    with pytest.raises(MeasureError, match="ramped"):
        post.dc()


def test_dc_fails_when_operating_point_is_not_the_settled_one(run_folder):
    _dc_folder(run_folder, settled=[v * 1.02 for v in LOADED])
    with pytest.raises(MeasureError, match="operating point"):
        post.dc()


def test_dc_fails_on_a_low_pin(run_folder):
    _dc_folder(run_folder, pins=[0.8] * 3 + [0.3] + [0.8] * 4)
    with pytest.raises(MeasureError, match="IOUT3"):
        post.dc()


def test_dc_fails_on_a_missing_table(run_folder):
    _dc_folder(run_folder)
    (run_folder / "dc_tran.txt").unlink()
    with pytest.raises(MeasureError):
        post.dc()


# -----------------------------------------------------------------------------
# tempco and mismatch
# -----------------------------------------------------------------------------


def test_tempco_reports_each_output(run_folder, capsys):
    temps = np.arange(-40.0, 106.0, 1.0)
    curves = [10e-6 * (1 - (1 + k) * 1e-7 * (temps - 27) ** 2) for k in range(8)]
    write_table(run_folder / "tempco.txt", "temp-sweep", temps,
                {**_currents("xb.xp", curves), **_pins("xb.xp", [np.full_like(temps, 0.8)] * 8)})
    post.tempco()
    drift = _figures(capsys)["drift_pct"]
    assert drift[0] == pytest.approx(0.06084)
    assert drift[7] == pytest.approx(8 * 0.06084)


def test_mismatch_deviation(run_folder, capsys):
    currents = [10e-6] * 8
    currents[5] = 10.8e-6
    write_table(run_folder / "mismatch.txt", "op", [0],
                {**_currents("xb.xp", [[v] for v in currents]),
                 **_pins("xb.xp", [[v] for v in PINS])})
    post.mismatch()
    values = _figures(capsys)
    assert values["dev5_pct"][0] == pytest.approx(100 * 0.7 / 10.1)
    assert values["dev0_pct"][0] == pytest.approx(-100 * 0.1 / 10.1)


# -----------------------------------------------------------------------------
# psrr
# -----------------------------------------------------------------------------


def test_psrr_bands(run_folder, capsys):
    write_table(run_folder / "psrr_op.txt", "op", [0],
                {**_currents("xb.xp", [[10e-6]] * 8), **_pins("xb.xp", [[v] for v in PINS]),
                 "v(vdd)": [1.8]})
    freq = np.logspace(0, 8, 161)
    low = 10e-6 / 1.8 * 10 ** (-40 / 20)
    rising = [low * (1 + 1j * freq / 1e6) * (1 + 0.1 * k) for k in range(8)]
    write_table(run_folder / "psrr_ac.txt", "frequency", freq, _currents("xb.xp", rising))
    post.psrr()
    values = _figures(capsys)
    assert values["lf_db"][0] == pytest.approx(-40 + 20 * np.log10(abs(1 + 0.1j)), abs=0.01)
    assert values["peak_db"][0] == pytest.approx(-40 + 20 * np.log10(abs(1 + 100j)), abs=0.01)
    assert values["lf_db"][7] == pytest.approx(values["lf_db"][0] + 20 * np.log10(1.7), abs=0.01)


# -----------------------------------------------------------------------------
# wakeup
# -----------------------------------------------------------------------------


def _powerup(folder, name, settled, supply=None):
    time = np.linspace(0, 60e-6, 601)
    ramp = 1 - np.exp(-time / 3e-6)
    columns = _currents("xb.xp", [s * ramp for s in settled])
    if supply is not None:
        columns["i(v.xb.xp.vsm)"] = supply * ramp
    write_table(folder / name, "time", time, columns)


def _wakeup_folder(folder, taus, final=10e-6, settled=None):
    time = np.linspace(0, 42e-6, 8401)
    release = 2e-6
    pd = np.where(time < release, 1.8, 0.0)
    columns = {}
    for k, tau in enumerate(taus):
        columns[f"i(v.xb.xp.xpr.vs{k})"] = np.where(
            time < release, 20e-12, final * (1 - np.exp(-(time - release) / tau)) + 20e-12)
    bias = np.where(time < release, 0.0, 0.7 * (1 - np.exp(-(time - release) / 0.2e-6)))
    columns.update({"v(xb.xp.pd)": pd, "v(xb.xp.xdut.iref)": bias,
                    "v(xb.xp.xdut.icas)": bias, "v(vdd)": np.full_like(time, 1.8)})
    columns.update(_pins("xb.xp", [np.full_like(time, 0.8)] * 8))
    for name in ("wakeup.txt", "wakeup_gmin.txt"):
        write_table(folder / name, "time", time, columns)
    _powerup(folder, "wakeup_powerup.txt", [10e-6] * 8 if settled is None else settled)


def test_wakeup_settling_per_output(run_folder, capsys):
    taus = [0.5e-6] * 8
    taus[6] = 1.5e-6
    _wakeup_folder(run_folder, taus)
    post.wakeup()
    values = _figures(capsys)
    settle = values["settle_us"]
    assert len(settle) == 16
    assert settle[0] == pytest.approx(0.5 * np.log(100), rel=0.01)
    assert settle[6] == pytest.approx(1.5 * np.log(100), rel=0.01)
    assert values["vgn_1us_pct"][0] == pytest.approx(100 * (1 - np.exp(-5)), rel=0.01)


@pytest.mark.parametrize("final", [0.0, 1.8e-6])
def test_wakeup_fails_on_a_macro_that_never_wakes(run_folder, final):
    # a flat 20 pA record and a wake into 1.8 uA both settle on their own last sample
    _wakeup_folder(run_folder, [0.5e-6] * 8, final=final)
    with pytest.raises(MeasureError, match="outside 7 to 13 uA"):
        post.wakeup()


def test_wakeup_holds_the_end_to_the_settled_power_up(run_folder, capsys):
    _wakeup_folder(run_folder, [0.5e-6] * 8, settled=[10.05e-6] * 8)
    post.wakeup()
    assert len(_figures(capsys)["settle_us"]) == 16
    _wakeup_folder(run_folder, [0.5e-6] * 8, settled=[10e-6] * 5 + [10.3e-6] + [10e-6] * 2)
    with pytest.raises(MeasureError, match="IOUT5.*settled power-up"):
        post.wakeup()
    _wakeup_folder(run_folder, [0.5e-6] * 8, settled=[9.7e-6] + [10e-6] * 7)
    with pytest.raises(MeasureError, match="IOUT0.*settled power-up"):
        post.wakeup()


def test_wakeup_fails_without_a_settled_power_up(run_folder):
    _wakeup_folder(run_folder, [0.5e-6] * 8)
    time = np.linspace(0, 60e-6, 601)
    write_table(run_folder / "wakeup_powerup.txt", "time", time,
                _currents("xb.xp", [10e-6 * (1 - np.exp(-time / 30e-6))] * 8))
    with pytest.raises(MeasureError, match="not settled"):
        post.wakeup()
    (run_folder / "wakeup_powerup.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.wakeup()


def test_wakeup_fails_without_release(run_folder):
    _wakeup_folder(run_folder, [0.5e-6] * 8)
    time = np.linspace(0, 42e-6, 8401)
    write_table(run_folder / "wakeup.txt", "time", time,
                {**{f"i(v.xb.xp.xpr.vs{k})": np.full_like(time, 1e-5) for k in range(8)},
                 "v(xb.xp.pd)": np.full_like(time, 1.8), "v(vdd)": np.full_like(time, 1.8),
                 **_pins("xb.xp", [np.full_like(time, 0.8)] * 8)})
    with pytest.raises(MeasureError):
        post.wakeup()


# -----------------------------------------------------------------------------
# idd
# -----------------------------------------------------------------------------


def _idd_folder(folder, outputs=10e-6, settled=10e-6, settled_supply=55e-6):
    time = np.concatenate([np.linspace(0, 20e-6, 11), np.linspace(20.5e-6, 30e-6, 400)])
    supply = np.where(time < 25e-6, 50e-6, 60e-6)
    write_table(folder / "idd.txt", "time", time,
                {"i(v.xb.xp.vsm)": supply, **_pins("xb.xp", [np.full_like(time, 0.8)] * 8),
                 **_currents("xb.xp", [np.full_like(time, outputs)] * 8)})
    _powerup(folder, "idd_powerup.txt", [settled] * 8, supply=settled_supply)


def test_idd_time_mean(run_folder, capsys):
    _idd_folder(run_folder)
    post.idd()
    assert _figures(capsys)["idd_ua"][0] == pytest.approx(55.0, abs=0.1)


@pytest.mark.parametrize("outputs", [20e-12, 1.8e-6])
def test_idd_fails_on_a_dead_macro(run_folder, outputs):
    _idd_folder(run_folder, outputs=outputs)
    with pytest.raises(MeasureError, match="outside 7 to 13 uA"):
        post.idd()


def test_idd_holds_outputs_and_supply_to_the_settled_power_up(run_folder):
    _idd_folder(run_folder, settled=10.3e-6)
    with pytest.raises(MeasureError, match="settled power-up"):
        post.idd()
    _idd_folder(run_folder, settled_supply=57e-6)
    with pytest.raises(MeasureError, match="supply current"):
        post.idd()
    _idd_folder(run_folder)
    (run_folder / "idd_powerup.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.idd()


# -----------------------------------------------------------------------------
# startup
# -----------------------------------------------------------------------------


def _startup_folder(folder, held=5e-6, last=10e-6, wobble=0.0, pin=0.8):
    write_table(folder / "startup_hold.txt", "op", [0], _currents("xb6.xp", [[held]] * 8))
    time = np.linspace(0, 450e-6, 4501)
    columns = {}
    for case in range(1, 7):
        wave = last * (1 - np.exp(-time / 5e-6)) * (1 + wobble * np.sin(time / 2e-6))
        columns.update(_currents(f"xb{case}.xp", [wave] * 8))
        columns.update(_pins(f"xb{case}.xp", [np.full_like(time, pin)] * 8))
    for name in ("startup.txt", "startup_gmin.txt"):
        write_table(folder / name, "time", time, columns)


def test_startup_prints_every_case(run_folder, capsys):
    _startup_folder(run_folder)
    post.startup()
    values = _figures(capsys)
    assert len(values["iout_ua"]) == 96
    assert values["iout_ua"][-1] == pytest.approx(10.0)
    assert values["held_ua"][0] == pytest.approx(5.0)


def test_startup_keeps_a_failed_start_as_a_figure(run_folder, capsys):
    _startup_folder(run_folder, last=1e-12)
    post.startup()
    assert max(_figures(capsys)["iout_ua"]) < 1e-3


def test_startup_refuses_a_wrong_hold_or_a_moving_end(run_folder):
    _startup_folder(run_folder, held=9e-6)
    with pytest.raises(MeasureError, match="held"):
        post.startup()
    _startup_folder(run_folder, wobble=0.2)
    with pytest.raises(MeasureError, match="moving"):
        post.startup()
    _startup_folder(run_folder, pin=0.4)
    with pytest.raises(MeasureError, match="IOUT0"):
        post.startup()


# -----------------------------------------------------------------------------
# loop and noise
# -----------------------------------------------------------------------------


def test_loop_from_double_injection(run_folder, capsys):
    freq = np.logspace(0, 9, 1801)
    gain = 1000.0 / (1 + 1j * freq / 1e3) / (1 + 1j * freq / 1e6)
    source, load = 1e3, 1e6
    raw = gain * (source + load) / load
    voltage_ratio = raw + source / load
    current_ratio = (raw + 1) * load / source
    vg = np.ones_like(freq, dtype=complex)
    ix = np.ones_like(freq, dtype=complex)
    write_table(run_folder / "loop.txt", "frequency", freq,
                {"v(vgav)": -voltage_ratio * vg, "v(vgv)": vg,
                 "i(vx)": -current_ratio * ix, "i(vy)": ix})
    post.loop()
    values = _figures(capsys)
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert values["fc_mhz"][0] == pytest.approx(x, rel=3e-3)
    assert values["pm_deg"][0] == pytest.approx(
        180 - np.degrees(np.arctan(x * 1e3) + np.arctan(x)), abs=0.2)
    assert values["lf_gain_db"][0] == pytest.approx(60.0, abs=0.01)


def test_loop_plain_break(run_folder, capsys):
    freq = np.logspace(0, 9, 1801)
    gain = 1000.0 / (1 + 1j * freq / 1e3) / (1 + 1j * freq / 1e6)
    vg = np.ones_like(freq, dtype=complex)
    write_table(run_folder / "loop_plain.txt", "frequency", freq, {"v(vga)": -gain * vg, "v(vg)": vg})
    post.loop_plain()
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert _figures(capsys)["fc_mhz"][0] == pytest.approx(x, rel=3e-3)


def _noise_folder(folder, reverse=False):
    lines = (CASE_DIR / "noise_devices.txt").read_text().splitlines()
    if reverse:
        # scale first, the vectors after it in the opposite order
        rows = [line.split() for line in lines]
        lines = [" ".join(row[:1] + row[:0:-1]) for row in rows]
    (folder / "noise_devices.txt").write_text("\n".join(lines) + "\n")


def _noise_list(out):
    return [line.split() for line in out.splitlines() if line.startswith("  ")]


@pytest.mark.parametrize("reverse", [False, True])
def test_noise_adds_each_device_in_power(run_folder, capsys, reverse):
    _noise_folder(run_folder, reverse)
    post.noise()
    out = capsys.readouterr().out
    assert "in_pa = 6.55286" in out
    listed = _noise_list(out)
    assert [row[0] for row in listed] == [
        "m.xp.xdut.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8",
        "r.xp.xdut.xcore.xr1_1.rbody",
        "q.xp.xdut.xcore.xqa.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
        "m.xp.xdut.xsinks.xmn0.msky130_fd_pr__nfet_01v8",
        "r.xp.xdut.xcore.xamp.rc"]
    assert [float(row[1]) for row in listed] == pytest.approx([5.0, 3.0, 2.5, 1.3, 1.0])


def _edit_noise(folder, name, value):
    path = folder / "noise_devices.txt"
    names, values = [line.split() for line in path.read_text().splitlines()]
    values[names.index(name)] = f"{value:.10e}"
    path.write_text(" ".join(names) + "\n" + " ".join(values) + "\n")


MN1 = "onoise.m.xp.xdut.xcore.xamp.xmn1.msky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("name, value, message", [
    (MN1, 7e-12, "parts add to"),
    (MN1 + ".id", 0.0, "parts add to"),
    ("onoise_r.xp.xdut.xcore.xr1_1.rbody_thermal", 4e-12, "parts add to"),
    ("onoise.m.xp.xdut.xsinks.xmn0.msky130_fd_pr__nfet_01v8.id", 1e-12, "devices add to"),
    ("onoise_spectrum", 7e-12, "devices add to"),
    ("onoise_r.xp.xdut.xcore.xamp.rc_thermal", -1e-12, "negative"),
    ("onoise_spectrum", 0.0, "not positive"),
])
def test_noise_fails_when_sources_do_not_add_up(run_folder, name, value, message):
    _noise_folder(run_folder)
    _edit_noise(run_folder, name, value)
    with pytest.raises(MeasureError, match=message):
        post.noise()


def test_noise_fails_on_a_missing_or_garbled_table(run_folder):
    with pytest.raises(MeasureError, match="missing"):
        post.noise()
    shutil.copy(CASE_DIR / "garbled_table.txt", run_folder / "noise_devices.txt")
    with pytest.raises(MeasureError):
        post.noise()
    _noise_folder(run_folder)
    _edit_noise(run_folder, MN1 + ".1overf", float("nan"))
    with pytest.raises(MeasureError, match="not finite"):
        post.noise()


# -----------------------------------------------------------------------------
# equilibria
# -----------------------------------------------------------------------------


def _equilibria_folder(folder, joint_current, output_current, step=0.1):
    rising = np.arange(0.0, 1.8 + step / 2, step)
    for name, joint in (("equilibria_down.txt", rising[::-1]), ("equilibria_up.txt", rising)):
        write_table(folder / name, "v-sweep", joint,
                    {"i(vj)": joint_current(joint), "i(v.xb.xp.xpr.vs0)": output_current(joint)})


def test_equilibria_interpolates_a_single_zero(run_folder, capsys):
    _equilibria_folder(run_folder, lambda v: -50e-6 * (v - 0.73), lambda v: 20e-6 * (1.2 - v))
    post.equilibria()
    values = _figures(capsys)
    for direction in ("down", "up"):
        assert values[f"zeros_{direction}"] == [1]
        assert values[f"vg_{direction}_v"] == pytest.approx([0.73], abs=1e-9)
        assert values[f"iout_{direction}_ua"] == pytest.approx([9.4], abs=1e-6)


def test_equilibria_counts_three_zeros_in_sweep_order(run_folder, capsys):
    # zeros at 0.35, 0.95 and 1.55 V, each inside a sample interval
    _equilibria_folder(run_folder, lambda v: (v - 0.35) * (v - 0.95) * (v - 1.55),
                       lambda v: 10e-6 * v)
    post.equilibria()
    values = _figures(capsys)
    assert values["zeros_down"] == [3] and values["zeros_up"] == [3]
    assert values["vg_up_v"] == pytest.approx([0.35, 0.95, 1.55], abs=0.01)
    assert values["vg_down_v"] == pytest.approx([1.55, 0.95, 0.35], abs=0.01)
    assert values["iout_up_ua"] == pytest.approx([3.5, 9.5, 15.5], abs=0.1)


def test_equilibria_counts_a_sample_at_zero_once(run_folder, capsys):
    _equilibria_folder(run_folder,
                       lambda v: np.where(np.isclose(v, 0.7), 0.0, -50e-6 * (v - 0.7)),
                       lambda v: 20e-6 * (1.2 - v))
    post.equilibria()
    values = _figures(capsys)
    assert values["zeros_down"] == [1] and values["zeros_up"] == [1]
    assert values["vg_down_v"] == pytest.approx([0.7], abs=1e-9)
    assert values["iout_up_ua"] == pytest.approx([10.0], abs=1e-6)


@pytest.mark.parametrize("source, target, message", [
    ("equilibria_up.txt", "equilibria_down.txt", "not falling"),
    ("equilibria_down.txt", "equilibria_up.txt", "not rising"),
])
def test_equilibria_refuses_a_sweep_in_the_wrong_direction(run_folder, source, target, message):
    _equilibria_folder(run_folder, lambda v: -50e-6 * (v - 0.73), lambda v: 10e-6 + 0 * v)
    shutil.copy(run_folder / source, run_folder / target)
    with pytest.raises(MeasureError, match=message):
        post.equilibria()


def test_equilibria_refuses_a_damaged_sweep(run_folder):
    joint = np.array([1.8, 1.7, 1.75, 1.6])
    write_table(run_folder / "equilibria_down.txt", "v-sweep", joint,
                {"i(vj)": -joint, "i(v.xb.xp.xpr.vs0)": joint})
    with pytest.raises(MeasureError, match="falling"):
        post.equilibria()

    header = "v-sweep i(vj) i(v.xb.xp.xpr.vs0)\n"
    (run_folder / "equilibria_down.txt").write_text(header)
    with pytest.raises(MeasureError, match="no data rows"):
        post.equilibria()
    (run_folder / "equilibria_down.txt").write_text(header + "nan 1e-6 1e-5\n0.5 -1e-6 1e-5\n")
    with pytest.raises(MeasureError, match="not finite"):
        post.equilibria()
    (run_folder / "equilibria_down.txt").write_text(header + "1.8 -1e-6 1e-5\n")
    with pytest.raises(MeasureError, match="fewer than two"):
        post.equilibria()
    (run_folder / "equilibria_down.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.equilibria()


# -----------------------------------------------------------------------------
# amp
# -----------------------------------------------------------------------------

AMP_SUPPLIES = {"": 1.8, "_low": 1.62, "_high": 1.98}
TAPA = "v(xb.xp.xdut.xcore.tapa)"
TAPB = "v(xb.xp.xdut.xcore.tapb)"


def _amp_folder(folder, offsets_mv=None, op_current=None, tap_shift=0.0, supplies=None):
    offsets_mv = offsets_mv or {"": 0.02, "_low": 0.01, "_high": 0.19}
    supplies = supplies or AMP_SUPPLIES
    time = np.linspace(0, 60e-6, 601)
    ramp = 1 - np.exp(-time / 3e-6)
    for suffix, offset in offsets_mv.items():
        tapa, tapb = 0.36, 0.36 + offset * 1e-3
        current = (op_current or {}).get(suffix, 10e-6)
        write_table(folder / f"amp_op{suffix}.txt", "vdd", [supplies[suffix]],
                    {"vdsat": [0.105], "v(vdd)": [supplies[suffix]],
                     "v(xb.xp.xdut.xcore.xamp_cs)": [0.97],
                     TAPA: [tapa + tap_shift], TAPB: [tapb],
                     **_currents("xb.xp", [[current]] * 8)})
        write_table(folder / f"amp_tran{suffix}.txt", "time", time,
                    {TAPA: tapa * ramp, TAPB: tapb * ramp,
                     **_currents("xb.xp", [10e-6 * ramp] * 8)})


@pytest.mark.parametrize("low, high", [(0.01, 0.19), (0.19, 0.01)])
def test_amp_figures(run_folder, capsys, low, high):
    _amp_folder(run_folder, offsets_mv={"": 0.02, "_low": low, "_high": high})
    post.amp()
    values = _figures(capsys)
    assert values["tail_margin_v"] == pytest.approx([1.8 - 0.97 - 0.105])
    assert values["vos_mv"] == pytest.approx([0.02], abs=1e-6)
    assert values["vos_slope_mv_per_v"] == pytest.approx([0.5], abs=1e-4)


@pytest.mark.parametrize("suffix", ["", "_low", "_high"])
def test_amp_fails_on_a_point_off_the_settled_state(run_folder, suffix):
    _amp_folder(run_folder, op_current={suffix: 5e-6})
    with pytest.raises(MeasureError, match="outside 7 to 13 uA"):
        post.amp()
    _amp_folder(run_folder, op_current={suffix: 10.3e-6})
    with pytest.raises(MeasureError, match="settled power-up"):
        post.amp()


def test_amp_holds_the_taps_to_the_settled_state(run_folder, capsys):
    _amp_folder(run_folder, tap_shift=0.05e-3)
    post.amp()
    assert "vos_mv" in _figures(capsys)
    _amp_folder(run_folder, tap_shift=0.2e-3)
    with pytest.raises(MeasureError, match="TAPA"):
        post.amp()
    _amp_folder(run_folder, tap_shift=-0.2e-3)
    with pytest.raises(MeasureError, match="TAPA"):
        post.amp()


def test_amp_fails_on_a_wrong_supply_or_a_missing_table(run_folder):
    _amp_folder(run_folder, supplies={"": 1.8, "_low": 1.8, "_high": 1.98})
    with pytest.raises(MeasureError, match="not 1.62 V"):
        post.amp()
    _amp_folder(run_folder)
    (run_folder / "amp_tran_high.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        post.amp()


def test_unknown_bench_exits():
    with pytest.raises(SystemExit):
        post.main(["post", "nobench"])


# -----------------------------------------------------------------------------
# pulse
# -----------------------------------------------------------------------------


def _pulse_folder(folder, taus=(1e-6, 2e-6), final=1.0):
    time = np.linspace(0, 80e-6, 16001)
    pd = np.zeros_like(time)
    pd[(time >= 40e-6) & (time < 40.02e-6)] = 1.8
    pd[(time >= 60e-6) & (time < 60.05e-6)] = 1.8
    wave = np.full_like(time, 10e-6)
    # each pulse takes the output to half, and it returns with its own time constant
    for start, stop, tau in [(40.02e-6, 60e-6, taus[0]), (60.05e-6, 80e-6, taus[1])]:
        after = (time >= start) & (time < stop)
        wave[after] = 10e-6 * (1 - 0.5 * np.exp(-(time[after] - start) / tau))
    wave[time >= 60.05e-6] *= np.where(time[time >= 60.05e-6] > 70e-6, final, 1.0)
    write_table(folder / "pulse.txt", "time", time,
                {**_currents("xb.xp", [wave] * 8), "v(xb.xp.pd)": pd,
                 "v(vdd)": np.full_like(time, 1.8)})


def test_pulse_recovery_known_answer_in_both_orders(run_folder, capsys):
    # 1% of a half-size dip is reached after ln(50) time constants
    _pulse_folder(run_folder, taus=(1e-6, 2e-6))
    post.pulse()
    values = _figures(capsys)["recover_us"]
    assert max(values[:8]) == pytest.approx(np.log(50), rel=0.01)
    assert max(values[8:]) == pytest.approx(2 * np.log(50), rel=0.01)
    _pulse_folder(run_folder, taus=(2e-6, 1e-6))
    post.pulse()
    values = _figures(capsys)["recover_us"]
    assert max(values[:8]) == pytest.approx(2 * np.log(50), rel=0.01)
    assert max(values[8:]) == pytest.approx(np.log(50), rel=0.01)


def test_pulse_fails_when_the_output_returns_low(run_folder):
    _pulse_folder(run_folder, final=0.95)
    with pytest.raises(MeasureError, match="after the pulse at 60.0 us"):
        post.pulse()


def test_pulse_fails_without_a_pulse(run_folder):
    _pulse_folder(run_folder)
    table = (run_folder / "pulse.txt").read_text().splitlines()
    names = table[0].split()
    column = names.index("v(xb.xp.pd)")
    rows = [line.split() for line in table[1:]]
    for row in rows:
        row[column] = "0"
    (run_folder / "pulse.txt").write_text(
        table[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="no pulse"):
        post.pulse()
