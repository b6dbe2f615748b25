# =============================================================================
# plots.py   Datasheet curves from the typical run in build/typical
# =============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import figures
from measure.table import read_table

RUN = "build/typical/spec"
OUT = "doc/plots"
SOURCE = "extracted core, tt, make typical"


def _table(bench, name):
    return read_table(os.path.join(RUN, bench, "tt", name))


def _save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name), dpi=90)
    plt.close(fig)


def tempco():
    table = _table("tempco", "tempco.txt")
    temps = table["scale"]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for k in range(8):
        ax.plot(temps, table[f"i(v.xb.xp.xpr.vs{k})"] * 1e6, lw=1)
    ax.set_xlabel("Temperature (C)")
    ax.set_ylabel("IOUT0 to IOUT7 (uA)")
    ax.set_title(f"Output current, {SOURCE}", fontsize=8)
    ax.grid(alpha=0.3)
    _save(fig, "tempco.png")


def psrr():
    op = _table("psrr", "psrr_op.txt")
    ac = _table("psrr", "psrr_ac.txt")
    freq = ac["scale"].real
    supply = op["v(vdd)"][0]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for k in range(8):
        current = op[f"i(v.xb.xp.xpr.vs{k})"][0]
        ax.semilogx(freq, figures.sensitivity_db(ac[f"i(v.xb.xp.xpr.vs{k})"], current, supply), lw=1)
    ax.semilogx([1, 1e5], [-30, -30], "k--", lw=1)
    ax.semilogx([1e5, 1e8], [-10, -10], "k--", lw=1)
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("(dI/I)/(dV/V) (dB)")
    ax.set_title(f"Supply sensitivity, {SOURCE}", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    _save(fig, "psrr.png")


def wakeup():
    table = _table("wakeup", "wakeup.txt")
    time = table["scale"] * 1e6
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for k in range(8):
        ax.plot(time, table[f"i(v.xb.xp.xpr.vs{k})"] * 1e6, lw=1)
    ax.set_xlim(0, 20)
    ax.set_xlabel("Time (us), PD released at 2 us")
    ax.set_ylabel("IOUT0 to IOUT7 (uA)")
    ax.set_title(f"Wake-up, {SOURCE}", fontsize=8)
    ax.grid(alpha=0.3)
    _save(fig, "wakeup.png")


def loop():
    table = _table("loop", "loop.txt")
    freq = table["scale"].real
    gain = figures.loop_gain(-table["v(vgav)"] / table["v(vgv)"],
                             -table["i(vx)"] / table["i(vy)"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    top.semilogx(freq, 20 * np.log10(np.abs(gain)), lw=1)
    top.set_ylabel("|T| (dB)")
    top.grid(alpha=0.3, which="both")
    bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), lw=1)
    bottom.set_ylabel("Phase of T (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    top.set_title(f"Error amplifier loop gain, {SOURCE}", fontsize=8)
    _save(fig, "loop.png")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    for plot in (tempco, psrr, wakeup, loop):
        plot()
