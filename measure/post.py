# =============================================================================
# post.py   Figures of the Okabias testbenches, run after each deck
# =============================================================================

import os
import sys

import numpy as np

from measure import figures
from measure.table import MeasureError, print_figure, read_table, run_dir, vector

OUTPUTS = range(8)
MICRO = 1e6


def _load(name):
    path = os.path.join(run_dir(), name)
    return read_table(path), path


def _outputs(table, path, prefix):
    return np.array([vector(table, f"i(v.{prefix}.xpr.vs{k})", path) for k in OUTPUTS])


def _pins(table, path, prefix):
    return np.array([vector(table, f"v({prefix}.pin{k})", path) for k in OUTPUTS])


def _time_mean(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    t, y = time[window], signal[window]
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


# -----------------------------------------------------------------------------
# dc: compliance sweep, loaded point against a settled transient
# -----------------------------------------------------------------------------

OP_AGREEMENT = 0.005


def dc():
    op, op_path = _load("dc_op.txt")
    figures.check_pins(_pins(op, op_path, "xb.xp")[:, 0])
    loaded = _outputs(op, op_path, "xb.xp")[:, 0]

    tran, tran_path = _load("dc_tran.txt")
    time = tran["scale"]
    settled = []
    for k, wave in enumerate(_outputs(tran, tran_path, "xb.xp")):
        figures.settling_time(time, wave, time[0], tolerance=0.001)
        settled.append(wave[-1])
    gap = np.abs(loaded / np.array(settled) - 1.0)
    if np.any(gap > OP_AGREEMENT):
        k = int(np.argmax(gap))
        raise MeasureError(f"IOUT{k}: operating point {loaded[k] * MICRO:.4f} uA, settled "
                           f"transient {settled[k] * MICRO:.4f} uA")

    sweep, sweep_path = _load("dc_sweep.txt")
    for wave in _outputs(sweep, sweep_path, "xf.xp"):
        print_figure("iout_ua", wave.min() * MICRO)
        print_figure("iout_ua", wave.max() * MICRO)
    for value in loaded:
        print_figure("op_ua", value * MICRO)


# -----------------------------------------------------------------------------
# tempco, mismatch
# -----------------------------------------------------------------------------

def tempco():
    table, path = _load("tempco.txt")
    for pins in _pins(table, path, "xb.xp").T:
        figures.check_pins(pins)
    temps = table["scale"]
    for wave in _outputs(table, path, "xb.xp"):
        print_figure("drift_pct", figures.drift_pct(temps, wave))


def mismatch():
    table, path = _load("mismatch.txt")
    figures.check_pins(_pins(table, path, "xb.xp")[:, 0])
    deviation = figures.deviation_from_mean_pct(_outputs(table, path, "xb.xp")[:, 0])
    for k in OUTPUTS:
        print_figure(f"dev{k}_pct", deviation[k])


# -----------------------------------------------------------------------------
# psrr
# -----------------------------------------------------------------------------

LF_BAND_HZ = 100e3
HF_BAND_HZ = 100e6


def psrr():
    op, op_path = _load("psrr_op.txt")
    figures.check_pins(_pins(op, op_path, "xb.xp")[:, 0])
    currents = _outputs(op, op_path, "xb.xp")[:, 0]
    supply = float(vector(op, "v(vdd)", op_path)[0])

    ac, ac_path = _load("psrr_ac.txt")
    freq = ac["scale"].real
    sensitivity = [figures.sensitivity_db(wave, current, supply)
                   for wave, current in zip(_outputs(ac, ac_path, "xb.xp"), currents)]
    for curve in sensitivity:
        print_figure("lf_db", figures.worst_in_band(freq, curve, LF_BAND_HZ))
    for curve in sensitivity:
        print_figure("peak_db", figures.worst_in_band(freq, curve, HF_BAND_HZ))


# -----------------------------------------------------------------------------
# wakeup
# -----------------------------------------------------------------------------

# VGN is the IREF node and VCAS the ICAS node of the sink block
SINK_BIAS = {"vgn": "iref", "vcas": "icas"}


def wakeup():
    for name in ("wakeup.txt", "wakeup_gmin.txt"):
        table, path = _load(name)
        time = table["scale"]
        supply = vector(table, "v(vdd)", path)[0]
        release = figures.crossing_time(time, vector(table, "v(xb.xp.pd)", path),
                                        supply / 2, rising=False)
        figures.check_pins(_pins(table, path, "xb.xp")[:, -1])
        for wave in _outputs(table, path, "xb.xp"):
            print_figure("settle_us", figures.settling_time(time, wave, release) * MICRO)
        if name == "wakeup.txt":
            later = np.searchsorted(time, release + 1e-6)
            for bias, net in SINK_BIAS.items():
                wave = vector(table, f"v(xb.xp.xdut.{net})", path)
                print_figure(f"{bias}_1us_pct", 100.0 * wave[later] / wave[-1])


# -----------------------------------------------------------------------------
# idd, pd
# -----------------------------------------------------------------------------

IDD_WINDOW_S = (20e-6, 30e-6)
PD_WINDOW_S = (30e-6, 40e-6)
RAIL_MARGIN_V = 0.05
OFF_CURRENT_A = 10e-9


def idd():
    table, path = _load("idd.txt")
    figures.check_pins(_pins(table, path, "xb.xp")[:, -1])
    time = table["scale"]
    supply = vector(table, "i(v.xb.xp.vsm)", path)
    print_figure("idd_ua", _time_mean(time, supply, *IDD_WINDOW_S) * MICRO)


def pd():
    table, path = _load("pd.txt")
    time = table["scale"]
    vdd = vector(table, "v(vdd)", path)[-1]
    high = ["vg", "pdh"]
    low = ["va", "pdl", "iref", "icas"]
    for net in high + low:
        level = vector(table, f"v(xb.xp.xdut.{net})", path)[-1]
        print_figure(f"{net}_v", level)
        if net in high and level < vdd - RAIL_MARGIN_V:
            raise MeasureError(f"{net} at {level:.3f} V in power-down, not at VDD")
        if net in low and level > RAIL_MARGIN_V:
            raise MeasureError(f"{net} at {level:.3f} V in power-down, not at VSS")
    for k, wave in enumerate(_outputs(table, path, "xb.xp")):
        if abs(wave[-1]) > OFF_CURRENT_A:
            raise MeasureError(f"IOUT{k} carries {wave[-1] * 1e9:.1f} nA in power-down")
    supply = vector(table, "i(v.xb.xp.vsm)", path)
    print_figure("ipd_ua", _time_mean(time, supply, *PD_WINDOW_S) * MICRO)


# -----------------------------------------------------------------------------
# startup
# -----------------------------------------------------------------------------

CASES = ("slow ramp", "dwell at 1.2 V", "1 us ramp", "power-down pulse",
         "supply dip", "held low current")
HELD_RANGE_A = (4e-6, 6e-6)
FLAT_SHARE = 0.1
FLAT_TOLERANCE = 0.02


def startup():
    hold, hold_path = _load("startup_hold.txt")
    held = _outputs(hold, hold_path, "xb6.xp")[:, 0].mean()
    print_figure("held_ua", held * MICRO)
    if not HELD_RANGE_A[0] <= held <= HELD_RANGE_A[1]:
        raise MeasureError(f"held state carries {held * MICRO:.2f} uA, outside 4 to 6 uA")

    for name in ("startup.txt", "startup_gmin.txt"):
        table, path = _load(name)
        time = table["scale"]
        tail = time >= time[-1] - FLAT_SHARE * (time[-1] - time[0])
        for case, label in enumerate(CASES, start=1):
            figures.check_pins(_pins(table, path, f"xb{case}.xp")[:, -1])
            for k, wave in enumerate(_outputs(table, path, f"xb{case}.xp")):
                spread = wave[tail].max() - wave[tail].min()
                if spread > FLAT_TOLERANCE * abs(wave[-1]) + 10e-9:
                    raise MeasureError(f"{name}, {label}, IOUT{k}: still moving at the end")
                print_figure("iout_ua", wave[-1] * MICRO)


# -----------------------------------------------------------------------------
# loop
# -----------------------------------------------------------------------------

def _margin(freq, gain):
    margin, crossover = figures.phase_margin(freq, gain)
    print_figure("pm_deg", margin)
    print_figure("fc_mhz", crossover / 1e6)


def loop():
    table, path = _load("loop.txt")
    freq = table["scale"].real
    voltage_ratio = -vector(table, "v(vgav)", path) / vector(table, "v(vgv)", path)
    current_ratio = -vector(table, "i(vx)", path) / vector(table, "i(vy)", path)
    gain = figures.loop_gain(voltage_ratio, current_ratio)
    _margin(freq, gain)
    print_figure("lf_phase_deg", float(np.degrees(np.angle(gain[0]))))
    print_figure("lf_gain_db", float(20 * np.log10(abs(gain[0]))))


def loop_plain():
    table, path = _load("loop_plain.txt")
    freq = table["scale"].real
    _margin(freq, -vector(table, "v(vga)", path) / vector(table, "v(vg)", path))


# -----------------------------------------------------------------------------
# noise
# -----------------------------------------------------------------------------

NOISE_SUFFIXES = ("_id", "_1overf", "_thermal", "_rd", "_rs", "_rg", "_ibd", "_ibs",
                  "_igs", "_igd", "_igb", "_corl", "_ic", "_ib", "_rb", "_rc", "_re")
SHOWN_CONTRIBUTIONS = 6


def noise():
    table, path = _load("noise_devices.txt")
    total = vector(table, "onoise_spectrum", path)[0].real
    print_figure("in_pa", total * 1e12)
    devices = {}
    for name, values in table.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if name.endswith(NOISE_SUFFIXES):
            continue
        devices[name[len("onoise_"):]] = values[0].real
    if not devices:
        raise MeasureError(f"{path}: no contribution by device")
    print("largest contributions to IOUT0 at 10 kHz, pA/rtHz:")
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:SHOWN_CONTRIBUTIONS]:
        print(f"  {device:60s} {value * 1e12:8.3f}")


BENCHES = {"dc": dc, "tempco": tempco, "mismatch": mismatch, "psrr": psrr,
           "wakeup": wakeup, "idd": idd, "pd": pd, "startup": startup, "loop": loop,
           "loop_plain": loop_plain, "noise": noise}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
