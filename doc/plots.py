# =============================================================================
# plots.py   Datasheet curves from a sign-off run folder
# =============================================================================

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import figures
from measure.table import MeasureError, read_table, vector

RUN = "build/signoff/okabias/spec"
OUT = "doc/plots"
CORNERS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
OUTPUTS = range(8)
NOISE_POINT_HZ = 10e3


def _load(run, bench, folder, name):
    path = os.path.join(run, bench, folder, name)
    return read_table(path), path


def _outputs(table, path):
    return np.array([vector(table, f"i(v.xb.xp.xpr.vs{k})", path) for k in OUTPUTS])


def _samples(run, bench, corner):
    return sorted(glob.glob(os.path.join(run, bench, f"{corner}_sample_*")))


def _finish(fig, ax, xlabel, ylabel, title, name, which="major"):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3, which=which)
    _save(fig, name)


def _save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name), dpi=90)
    plt.close(fig)


def tempco(run, label):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner, colour in CORNERS.items():
        table, path = _load(run, "model", corner, "model_sweep.txt")
        temps = table["scale"]
        ax.plot(temps, vector(table, "macro_ua", path), color=colour, lw=1, label=corner)
        ax.plot(temps, vector(table, "model_ua", path), color=colour, lw=1, ls="--")
    ax.set_xlabel("Temperature (C)")
    ax.set_ylabel("Mean of IOUT0 to IOUT7 (uA)")
    ax.set_title(f"Output current (solid) and model (dashed), {label}", fontsize=8)
    ax.legend(fontsize=7, ncol=3)
    ax.grid(alpha=0.3)
    _save(fig, "tempco.png")


def psrr(run, label):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner, colour in CORNERS.items():
        op, op_path = _load(run, "psrr", corner, "psrr_op.txt")
        ac, ac_path = _load(run, "psrr", corner, "psrr_ac.txt")
        supply = vector(op, "v(vdd)", op_path)[0]
        curves = [figures.sensitivity_db(wave, current, supply)
                  for wave, current in zip(_outputs(ac, ac_path), _outputs(op, op_path)[:, 0])]
        ax.semilogx(ac["scale"].real, np.max(curves, axis=0), color=colour, lw=1, label=corner)
    ax.semilogx([1, 1e5], [-30, -30], "k--", lw=1)
    ax.semilogx([1e5, 1e8], [-10, -10], "k--", lw=1)
    _finish(fig, ax, "Frequency (Hz)", "(dI/I)/(dV/V) (dB), worst output",
            f"Supply sensitivity, {label}", "psrr.png", "both")


def wakeup(run, label):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner, colour in CORNERS.items():
        table, path = _load(run, "wakeup", corner, "wakeup.txt")
        time = table["scale"]
        supply = vector(table, "v(vdd)", path)[0]
        release = figures.crossing_time(time, vector(table, "v(xb.xp.pd)", path), supply / 2,
                                        rising=False)
        for k, wave in enumerate(_outputs(table, path)):
            ax.plot((time - release) * 1e6, wave * 1e6, color=colour, lw=0.8,
                    label=corner if k == 0 else None)
    ax.set_xlim(-2, 18)
    _finish(fig, ax, "Time after PD release (us)", "IOUT0 to IOUT7 (uA)",
            f"Wake-up, {label}", "wakeup.png")


def noise(run, label):
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner, colour in CORNERS.items():
        table, path = _load(run, "noise", corner, "noise_spectrum.txt")
        freq = table["scale"]
        density = vector(table, "onoise_spectrum", path) * 1e12
        if freq.size < 2:
            raise MeasureError(f"{path}: one frequency ({freq[0]:g} Hz), not a spectrum")
        if not freq[0] <= NOISE_POINT_HZ <= freq[-1]:
            raise MeasureError(f"{path}: spectrum from {freq[0]:g} to {freq[-1]:g} Hz "
                               "misses 10 kHz")
        point = np.interp(np.log10(NOISE_POINT_HZ), np.log10(freq), density)
        ax.loglog(freq, density, color=colour, lw=1, label=corner)
        ax.loglog(NOISE_POINT_HZ, point, "o", color=colour, ms=4)
    _finish(fig, ax, "Frequency (Hz)", "IOUT0 noise (pA/rtHz)",
            f"Output current noise, marked at 10 kHz, {label}", "noise.png", "both")


def mismatch(run, label):
    folders = _samples(run, "mismatch", "tt")
    if not folders:
        raise MeasureError(f"{os.path.join(run, 'mismatch')}: no tt_sample_N folder")
    deviations = []
    for folder in folders:
        table, path = _load(run, "mismatch", os.path.basename(folder), "mismatch.txt")
        deviations.extend(figures.deviation_from_mean_pct(_outputs(table, path)[:, 0]))

    # second panel only where the run holds the dc bench's samples
    extremes = any(_samples(run, "dc", corner) for corner in ("ss_cold", "ff_hot"))
    fig, axes = plt.subplots(2 if extremes else 1, 1, figsize=(5, 4.6 if extremes else 3.2))
    top = axes[0] if extremes else axes
    top.hist(deviations, bins=24, color=CORNERS["tt"])
    top.set_xlabel("Output minus mean of eight (%)")
    top.set_ylabel("Count")
    top.set_title(f"Output matching, {label}\ntt, 8 outputs in {len(folders)} samples, "
                  f"sigma {np.std(deviations, ddof=1):.2f} %", fontsize=8)
    top.grid(alpha=0.3)

    if extremes:
        bottom = axes[1]
        for corner in ("ss_cold", "ff_hot"):
            samples = _samples(run, "dc", corner)
            if not samples:
                raise MeasureError(f"{os.path.join(run, 'dc')}: no {corner}_sample_N folder")
            currents = []
            for folder in samples:
                table, path = _load(run, "dc", os.path.basename(folder), "dc_op.txt")
                currents.extend(_outputs(table, path)[:, 0] * 1e6)
            bottom.hist(currents, bins=16, color=CORNERS[corner],
                        label=f"{corner}, {len(samples)} samples")
        for limit in figures.OUTPUT_RANGE_A:
            bottom.axvline(limit * 1e6, color="k", ls="--", lw=1)
        bottom.set_xlabel("IOUT0 to IOUT7 at the operating point (uA)")
        bottom.set_ylabel("Count")
        bottom.set_title("Output current at the extremes, dc bench", fontsize=8)
        bottom.legend(fontsize=7)
        bottom.grid(alpha=0.3)
    _save(fig, "mismatch.png")


def loop(run, label):
    corners = {corner: colour for corner, colour in CORNERS.items()
               if os.path.isdir(os.path.join(run, "loop", corner))}
    if not corners:
        raise MeasureError(f"{os.path.join(run, 'loop')}: no folder for tt, ss_cold or ff_hot")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for corner, colour in corners.items():
        table, path = _load(run, "loop", corner, "loop.txt")
        freq = table["scale"].real
        gain = figures.loop_gain(-vector(table, "v(vgav)", path) / vector(table, "v(vgv)", path),
                                 -vector(table, "i(vx)", path) / vector(table, "i(vy)", path))
        top.semilogx(freq, 20 * np.log10(np.abs(gain)), color=colour, lw=1, label=corner)
        bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), color=colour, lw=1)
    top.set_ylabel("|T| (dB)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3, which="both")
    bottom.set_ylabel("Phase of T (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    top.set_title(f"Error amplifier loop gain, {label}", fontsize=8)
    _save(fig, "loop.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("--run", default=RUN, help=f"spec folder of the run (default {RUN})")
    parser.add_argument("--label", help="source named in every title (default the run folder)")
    args = parser.parse_args()
    if not os.path.isdir(args.run):
        sys.exit(f"plots: {args.run}: no such folder")

    os.makedirs(OUT, exist_ok=True)
    for plot in (tempco, psrr, wakeup, noise, mismatch, loop):
        try:
            plot(args.run, args.label or args.run)
        except MeasureError as error:
            sys.exit(f"plots: {plot.__name__}: {error}")
