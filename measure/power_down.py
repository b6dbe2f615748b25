# =============================================================================
# power_down.py   Rails, gate stress and current in power-down
# =============================================================================

import os
import sys

import numpy as np

from measure import figures, netlist
from measure.table import MeasureError, print_figure, read_table, run_dir, vector

MACRO = "xb.xp.xdut."
RAIL_MARGIN_V = 0.05
OFF_CURRENT_A = 10e-9
AVERAGE_S = 10e-6
BEFORE_RELEASE_S = 0.1e-6
HIGH_NETS = ("vg", "pdh")
LOW_NETS = ("va", "pdl", "iref", "icas")
OUTPUTS = range(8)


def edges(time, pd, supply):
    """Times at which the PD pin rises and then falls through half the supply."""
    rises, falls = figures.pulse_edges(time, pd, supply / 2)
    if rises.size != 1 or falls.size != 1:
        raise MeasureError("PD does not rise once and then fall once")
    return rises[0], falls[0]


def off_rail(levels, supply, margin=RAIL_MARGIN_V):
    """Names of the nodes that sit further than margin from both rails."""
    return sorted(name for name, level in levels.items()
                  if min(abs(level), abs(level - supply)) > margin)


def gate_stress(devices, waves, length):
    """Largest |VGS|, |VGD| or |VGB| of any device over the record.

    devices holds (name, drain, gate, source, bulk); waves maps a node to its
    voltage, and node 0 is ground.  Returns (volts, device, sample index).
    """
    zero = np.zeros(length)

    def wave(node):
        if node == "0":
            return zero
        if node not in waves:
            raise MeasureError(f"no voltage of node {node}")
        return waves[node]

    worst = (-1.0, None, 0)
    for name, drain, gate, source, bulk in devices:
        vg = wave(gate)
        stress = np.max([np.abs(vg - wave(source)), np.abs(vg - wave(drain)),
                         np.abs(vg - wave(bulk))], axis=0)
        k = int(np.argmax(stress))
        if stress[k] > worst[0]:
            worst = (float(stress[k]), name, k)
    if worst[1] is None:
        raise MeasureError("no device to judge")
    return worst


def main():
    folder = run_dir()
    path = os.path.join(folder, "pd.txt")
    table = read_table(path)
    time = table["scale"]
    supply = vector(table, "vdd", path)[-1]
    entry, release = edges(time, vector(table, "xb.xp.pd", path), supply)
    if release - entry < AVERAGE_S + 1e-6:
        raise MeasureError("power-down is too short to average its current")

    # settled power-down, just before release
    dwell = np.searchsorted(time, release - BEFORE_RELEASE_S)
    levels = {name[len(MACRO):]: wave[dwell] for name, wave in table.items()
              if name.startswith(MACRO)}
    if not levels:
        raise MeasureError(f"{path}: no node of the macro")
    floating = off_rail(levels, supply)
    if floating:
        raise MeasureError("off the rails in power-down: " +
                           ", ".join(f"{n} at {levels[n]:.3f} V" for n in floating))
    for net in HIGH_NETS + LOW_NETS:
        if net not in levels:
            raise MeasureError(f"{path}: no node {MACRO}{net}")
        print_figure(f"{net}_v", levels[net])
    for k in OUTPUTS:
        current = vector(table, f"v.xb.xp.xpr.vs{k}#branch", path)[dwell]
        if abs(current) > OFF_CURRENT_A:
            raise MeasureError(f"IOUT{k} carries {current * 1e9:.1f} nA in power-down")
    window = (time >= release - BEFORE_RELEASE_S - AVERAGE_S) & \
        (time <= release - BEFORE_RELEASE_S)
    t, supply_current = time[window], vector(table, "v.xb.xp.vsm#branch", path)[window]
    print_figure("ipd_ua", float(np.trapezoid(supply_current, t) / (t[-1] - t[0])) * 1e6)

    # gate stress through entry, dwell and exit
    devices = [d for d in netlist.mos_devices(os.path.join(folder, "run.sp"))
               if d[0].startswith(MACRO)]
    if not devices:
        raise MeasureError("no MOS device inside the macro")
    volts, device, k = gate_stress(devices, table, time.size)
    print(f"largest gate stress: {device} at {time[k] * 1e6:.3f} us")
    print_figure("oxide_v", volts)

    # largest excursion of a macro node beyond the rails
    beyond = max(max(-wave.min(), wave.max() - supply)
                 for name, wave in table.items() if name.startswith(MACRO))
    print_figure("beyond_rail_v", max(beyond, 0.0))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pd: {error}")
