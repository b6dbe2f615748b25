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


def _output_names(prefix):
    return [f"i(v.{prefix}.xpr.vs{k})" for k in OUTPUTS]


def _outputs(table, path, prefix):
    return np.array([vector(table, name, path) for name in _output_names(prefix)])


def _pins(table, path, prefix):
    return np.array([vector(table, f"v({prefix}.pin{k})", path) for k in OUTPUTS])


def _time_mean(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    t, y = time[window], signal[window]
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


# -----------------------------------------------------------------------------
# Settled power-up reference
# -----------------------------------------------------------------------------

# A point or record must lie within 1% of the state a power-up transient
# settles to, the same band that settle_us measures to.  A held, dead or
# partial start is off by tens of percent.  The reference must hold still to a
# fifth of that band over the last fifth of its record.
AGREEMENT = 0.01
CURRENT_BAND_A = 20e-9
SUPPLY_BAND_A = 0.1e-6
TAP_BAND_V = 20e-6


def _settled(name, vectors, band):
    table, path = _load(name)
    values = []
    for wanted in vectors:
        try:
            values.append(figures.settled_value(table["scale"], vector(table, wanted, path), band))
        except MeasureError as error:
            raise MeasureError(f"{path}, {wanted}: {error}") from None
    return np.array(values)


# -----------------------------------------------------------------------------
# dc: compliance sweep, loaded point against a settled transient
# -----------------------------------------------------------------------------

OP_AGREEMENT = 0.005
RAMP_START_S = 50e-6
COMPLIANCE_V = 0.5


def tran_supply(op, path):
    return float(vector(op, "v(vdd)", path)[0])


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

    force = vector(tran, "v(force)", tran_path)
    ramp = time >= RAMP_START_S
    if not np.any(ramp) or force[ramp][0] > COMPLIANCE_V + 1e-3 or \
            force[-1] < tran_supply(op, op_path) - 1e-3:
        raise MeasureError(f"{tran_path}: the pins are not ramped from 0.5 V to the supply")
    for wave in _outputs(tran, tran_path, "xf.xp"):
        print_figure("iout_ua", wave[ramp].min() * MICRO)
        print_figure("iout_ua", wave[ramp].max() * MICRO)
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
    settled = _settled("wakeup_powerup.txt", _output_names("xb.xp"), CURRENT_BAND_A)
    records = [(name, *_load(name)) for name in ("wakeup.txt", "wakeup_gmin.txt")]
    for name, table, path in records:
        figures.check_outputs(_outputs(table, path, "xb.xp")[:, -1], settled, AGREEMENT,
                              what=f"{name} ends at")

    for name, table, path in records:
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
# pulse
# -----------------------------------------------------------------------------

BEFORE_PULSE_S = 1e-6


def pulse():
    table, path = _load("pulse.txt")
    time = table["scale"]
    supply = vector(table, "v(vdd)", path)[-1]
    pd = vector(table, "v(xb.xp.pd)", path)
    rises, falls = figures.pulse_edges(time, pd, supply / 2)
    outputs = _outputs(table, path, "xb.xp")
    ends = list(rises[1:]) + [time[-1]]
    for rise, fall, end in zip(rises, falls, ends):
        before = (time >= rise - BEFORE_PULSE_S) & (time < rise)
        if np.count_nonzero(before) < 2:
            raise MeasureError(f"no samples in the microsecond before the pulse at {rise:g} s")
        reference = outputs[:, before].mean(axis=1)
        segment = (time >= fall) & (time <= end)
        last = np.flatnonzero(segment)[-1]
        figures.check_outputs(outputs[:, last], reference, AGREEMENT,
                              what=f"after the pulse at {rise * MICRO:.1f} us,")
        for wave in outputs:
            recovery = figures.settling_time(time[segment], wave[segment], fall)
            print_figure("recover_us", recovery * MICRO)
        print_figure("peak_ua", outputs[:, segment].max() * MICRO)


# -----------------------------------------------------------------------------
# idd
# -----------------------------------------------------------------------------

IDD_WINDOW_S = (20e-6, 30e-6)


def idd():
    settled = _settled("idd_powerup.txt", _output_names("xb.xp"), CURRENT_BAND_A)
    settled_supply = _settled("idd_powerup.txt", ["i(v.xb.xp.vsm)"], SUPPLY_BAND_A)[0]

    table, path = _load("idd.txt")
    figures.check_pins(_pins(table, path, "xb.xp")[:, -1])
    figures.check_outputs(_outputs(table, path, "xb.xp")[:, -1], settled, AGREEMENT,
                          what="idd.txt ends at")
    time = table["scale"]
    supply = _time_mean(time, vector(table, "i(v.xb.xp.vsm)", path), *IDD_WINDOW_S)
    if settled_supply <= 0 or abs(supply / settled_supply - 1.0) > AGREEMENT:
        raise MeasureError(f"supply current {supply * MICRO:.3f} uA, settled power-up "
                           f"{settled_supply * MICRO:.3f} uA")
    print_figure("idd_ua", supply * MICRO)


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

SHOWN_CONTRIBUTIONS = 6


def noise():
    table, path = _load("noise_devices.txt")
    total = float(vector(table, "onoise_spectrum", path)[0].real)
    if not total > 0:
        raise MeasureError(f"{path}: output noise {total} is not positive")
    sources = {name: values[0].real for name, values in table.items()
               if name.startswith("onoise") and name not in ("onoise_spectrum", "onoise_total")}
    try:
        devices = figures.noise_by_device(sources, total)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    print_figure("in_pa", total * 1e12)
    frequency = float(table["scale"][0].real)
    print(f"largest contributions to IOUT0 at {frequency / 1e3:g} kHz by device, pA/rtHz:")
    ranked = sorted(devices.items(), key=lambda item: (-item[1], item[0]))
    for device, value in ranked[:SHOWN_CONTRIBUTIONS]:
        print(f"  {device:60s} {value * 1e12:8.3f}")


# -----------------------------------------------------------------------------
# equilibria
# -----------------------------------------------------------------------------

def equilibria():
    for direction in ("down", "up"):
        table, path = _load(f"equilibria_{direction}.txt")
        joint = table["scale"]
        figures.check_sweep(joint, falling=direction == "down", what=path)
        found = figures.zeros(joint, vector(table, "i(vj)", path),
                              vector(table, "i(v.xb.xp.xpr.vs0)", path))
        print_figure(f"zeros_{direction}", len(found))
        for level, current in found:
            print_figure(f"vg_{direction}_v", level)
            print_figure(f"iout_{direction}_ua", current * MICRO)


# -----------------------------------------------------------------------------
# amp
# -----------------------------------------------------------------------------

# The taps must agree to 0.1 mV, a third of the 0.31 mV that the offset row
# allows the input difference to move from 1.62 to 1.98 V.
AMP_RANGE_V = {"_low": 1.62, "_high": 1.98}
SUPPLY_MATCH_V = 1e-3
TAP_AGREEMENT_V = 0.1e-3
TAPS = ("tapa", "tapb")


def _tap(table, path, tap):
    return float(vector(table, f"v(xb.xp.xdut.xcore.{tap})", path)[0])


def _offset_mv(table, path):
    return 1000.0 * (_tap(table, path, "tapb") - _tap(table, path, "tapa"))


def amp():
    points = {}
    for suffix in ("", "_low", "_high"):
        op, op_path = _load(f"amp_op{suffix}.txt")
        supply = float(vector(op, "v(vdd)", op_path)[0])
        if suffix in AMP_RANGE_V and abs(supply - AMP_RANGE_V[suffix]) > SUPPLY_MATCH_V:
            raise MeasureError(f"{op_path}: supply {supply:.3f} V, not {AMP_RANGE_V[suffix]} V")

        # operating point against the settled power-up at the same supply
        transient = f"amp_tran{suffix}.txt"
        settled = _settled(transient, _output_names("xb.xp"), CURRENT_BAND_A)
        figures.check_outputs(_outputs(op, op_path, "xb.xp")[:, 0], settled, AGREEMENT,
                              what=f"operating point at {supply:.2f} V gives")
        levels = _settled(transient, [f"v(xb.xp.xdut.xcore.{tap})" for tap in TAPS],
                          TAP_BAND_V)
        for tap, level in zip(TAPS, levels):
            point = _tap(op, op_path, tap)
            if abs(point - level) > TAP_AGREEMENT_V:
                raise MeasureError(f"{tap.upper()} at {supply:.2f} V: operating point "
                                   f"{point:.5f} V, settled power-up {level:.5f} V")
        points[suffix] = op, op_path, supply

    op, path, supply = points[""]
    headroom = supply - float(vector(op, "v(xb.xp.xdut.xcore.xamp_cs)", path)[0])
    print_figure("tail_margin_v", headroom - float(vector(op, "vdsat", path)[0]))
    print_figure("vos_mv", _offset_mv(op, path))
    low, high = points["_low"], points["_high"]
    slope = abs(_offset_mv(*high[:2]) - _offset_mv(*low[:2])) / (high[2] - low[2])
    print_figure("vos_slope_mv_per_v", slope)


BENCHES = {"dc": dc, "tempco": tempco, "mismatch": mismatch, "psrr": psrr,
           "wakeup": wakeup, "idd": idd, "pulse": pulse, "startup": startup, "loop": loop,
           "loop_plain": loop_plain, "noise": noise, "equilibria": equilibria, "amp": amp}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
