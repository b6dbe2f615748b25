# =============================================================================
# test_post.py   Testbench post scripts on synthetic run folders
# =============================================================================

import numpy as np
import pytest

from conftest import write_table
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


LOADED = [10e-6 + k * 0.01e-6 for k in range(8)]
PINS = [0.8] * 8


# -----------------------------------------------------------------------------
# dc
# -----------------------------------------------------------------------------


def _dc_folder(folder, settled=LOADED, pins=PINS):
    write_table(folder / "dc_op.txt", "op", [0],
                {**_currents("xb.xp", [[v] for v in LOADED]), **_pins("xb.xp", [[v] for v in pins])})
    time = np.linspace(0, 60e-6, 601)
    ramp = 1 - np.exp(-time / 3e-6)
    write_table(folder / "dc_tran.txt", "time", time,
                _currents("xb.xp", [s * ramp for s in settled]))
    force = np.linspace(0.5, 1.8, 66)
    slope = [9.9e-6 + 0.1e-6 * (force - 0.5) / 1.3 + k * 1e-9 for k in range(8)]
    write_table(folder / "dc_sweep.txt", "v-sweep", force, _currents("xf.xp", slope))


def test_dc_prints_sweep_extremes(run_folder, capsys):
    _dc_folder(run_folder)
    post.dc()
    values = _figures(capsys)["iout_ua"]
    assert values[0] == pytest.approx(9.9) and values[1] == pytest.approx(10.0)
    assert values[14] == pytest.approx(9.907) and values[15] == pytest.approx(10.007)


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
    (run_folder / "dc_sweep.txt").unlink()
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


def _wakeup_folder(folder, taus):
    time = np.linspace(0, 42e-6, 8401)
    release = 2e-6
    pd = np.where(time < release, 1.8, 0.0)
    columns = {}
    for k, tau in enumerate(taus):
        columns[f"i(v.xb.xp.xpr.vs{k})"] = np.where(
            time < release, 0.0, 10e-6 * (1 - np.exp(-(time - release) / tau)))
    bias = np.where(time < release, 0.0, 0.7 * (1 - np.exp(-(time - release) / 0.2e-6)))
    columns.update({"v(xb.xp.pd)": pd, "v(xb.xp.xdut.iref)": bias,
                    "v(xb.xp.xdut.icas)": bias, "v(vdd)": np.full_like(time, 1.8)})
    columns.update(_pins("xb.xp", [np.full_like(time, 0.8)] * 8))
    for name in ("wakeup.txt", "wakeup_gmin.txt"):
        write_table(folder / name, "time", time, columns)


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
# idd and pd
# -----------------------------------------------------------------------------


def test_idd_time_mean(run_folder, capsys):
    time = np.concatenate([np.linspace(0, 20e-6, 11), np.linspace(20.5e-6, 30e-6, 400)])
    supply = np.where(time < 25e-6, 50e-6, 60e-6)
    write_table(run_folder / "idd.txt", "time", time,
                {"i(v.xb.xp.vsm)": supply, **_pins("xb.xp", [np.full_like(time, 0.8)] * 8)})
    post.idd()
    assert _figures(capsys)["idd_ua"][0] == pytest.approx(55.0, abs=0.1)


def _pd_folder(folder, vg=1.8, leak=1e-12):
    time = np.linspace(0, 40e-6, 401)
    columns = {"i(v.xb.xp.vsm)": np.where(time < 2e-6, 50e-6, 20e-9), "v(vdd)": np.full_like(time, 1.8)}
    for net, level in [("vg", vg), ("pdh", 1.8), ("va", 0), ("pdl", 0), ("iref", 0),
                       ("icas", 0)]:
        columns[f"v(xb.xp.xdut.{net})"] = np.full_like(time, level)
    columns.update(_currents("xb.xp", [np.full_like(time, leak)] * 8))
    write_table(folder / "pd.txt", "time", time, columns)


def test_pd_current(run_folder, capsys):
    _pd_folder(run_folder)
    post.pd()
    assert _figures(capsys)["ipd_ua"][0] == pytest.approx(0.02)


def test_pd_fails_on_a_gate_off_its_rail(run_folder):
    _pd_folder(run_folder, vg=1.5)
    with pytest.raises(MeasureError, match="vg"):
        post.pd()


def test_pd_fails_on_an_output_left_on(run_folder):
    _pd_folder(run_folder, leak=1e-6)
    with pytest.raises(MeasureError, match="IOUT0"):
        post.pd()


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


def test_noise_total_and_contributions(run_folder, capsys):
    write_table(run_folder / "noise_devices.txt", "frequency", [1e4],
                {"frequency": [1e4], "inoise_spectrum": [1e-9],
                 "onoise_r.xp.xdut.xcore.xr2a": [4e-12],
                 "onoise_r.xp.xdut.xcore.xr2a_thermal": [4e-12],
                 "onoise_m.xp.xdut.xcore.xmpa": [2e-12],
                 "onoise_m.xp.xdut.xcore.xmpa_id": [1.5e-12],
                 "onoise_spectrum": [4.5e-12]})
    post.noise()
    out = capsys.readouterr().out
    assert "in_pa = 4.5" in out
    lines = [line for line in out.splitlines() if line.startswith("  ")]
    assert "xr2a" in lines[0] and "xmpa" in lines[1] and len(lines) == 2


def test_unknown_bench_exits():
    with pytest.raises(SystemExit):
        post.main(["post", "nobench"])
