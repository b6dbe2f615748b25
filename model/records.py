# =============================================================================
# records.py   Long model records from saved block results
# =============================================================================

import argparse
import glob
import json
import os
import sys

import numpy as np

from measure.figures import drift_pct
from measure.table import MeasureError, read_table, vector
from model import okabias as model

TRIM_CODES = range(-8, 9)
TRIM_STEP = 0.01
CURVES = ("tap_a", "tap_b", "offset", "copy_b", "copy_ref", "sink")
RESISTORS = ("r1", "r2a", "r2b")


# -----------------------------------------------------------------------------
# Block results to and from JSON
# -----------------------------------------------------------------------------

def to_record(blocks):
    pnp = blocks.pnp
    data = {
        "temps": pnp.temps.tolist(),
        "pnp_currents": pnp.currents.tolist(),
        "veb_unit": pnp.unit_table.tolist(),
        "veb_array": pnp.array_table.tolist(),
    }
    for name in RESISTORS:
        part = getattr(blocks, name)
        data[name] = [part.r0, part.tc1, part.tc2]
    for name in CURVES:
        part = getattr(blocks, name)
        data[name] = {"temps": part.temps.tolist(), "values": part.values.tolist()}
    return data


def from_record(data):
    try:
        pnp = model.Pnp(data["temps"], data["pnp_currents"], data["veb_unit"],
                        data["veb_array"])
        resistors = {name: model.Resistor(*data[name]) for name in RESISTORS}
        curves = {name: model.Curve(data[name]["temps"], data[name]["values"], name)
                  for name in CURVES}
    except (KeyError, TypeError) as error:
        raise model.ModelError(f"block record: {error!r} missing or malformed") from None
    return model.Blocks(pnp, **resistors, **curves)


def load(folder):
    path = os.path.join(folder, "model_blocks.json")
    if not os.path.isfile(path):
        raise model.ModelError(f"{path}: missing")
    with open(path) as handle:
        try:
            data = json.load(handle)
        except json.JSONDecodeError as error:
            raise model.ModelError(f"{path}: {error}") from None
    if "blocks" not in data or "figures" not in data:
        raise model.ModelError(f"{path}: no blocks or figures")
    return from_record(data["blocks"]), data["figures"]


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def trim(blocks, codes=TRIM_CODES, step=TRIM_STEP):
    """Output at 27 C and drift for R1 scaled by (1 + code step)."""
    rows = []
    for code in codes:
        scaled = model.Blocks(**{**blocks.__dict__, "r1": model.Resistor(
            blocks.r1.r0 * (1.0 + code * step), blocks.r1.tc1, blocks.r1.tc2)})
        current = model.output(scaled, model.SWEEP_C)
        rows.append((code, float(np.interp(model.REFERENCE_C, model.SWEEP_C, current)),
                     drift_pct(model.SWEEP_C, current)))
    return rows


def crossings(run):
    """Model against transistors at each corner of a model bench run."""
    folders = sorted(glob.glob(os.path.join(run, "*", "model_blocks.json")))
    if not folders:
        raise model.ModelError(f"{run}: no corner with model_blocks.json")
    lines = ["| Corner | Model against transistors (%) | Model drift (%) | "
             "Transistor drift (%) | Model at 27 C (uA) |", "|---|---|---|---|---|"]
    for path in folders:
        folder = os.path.dirname(path)
        _, figures = load(folder)
        sweep = read_table(os.path.join(folder, "model_sweep.txt"))
        at_27 = float(np.interp(model.REFERENCE_C, sweep["scale"],
                                vector(sweep, "model_ua", folder)))
        lines.append(f"| {os.path.basename(folder)} | {figures['error_pct']:.3f} | "
                     f"{figures['drift_pct']:.3f} | {figures['macro_drift_pct']:.3f} | "
                     f"{at_27:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="model.records")
    parser.add_argument("record", choices=("crossings", "trim"))
    parser.add_argument("folder", help="the model bench's spec/model folder, or one corner's")
    args = parser.parse_args(argv)
    try:
        if args.record == "crossings":
            text = crossings(args.folder)
            name = "crossings.md"
        else:
            blocks, _ = load(args.folder)
            text = "| R1 trim code | R1 scale | Output at 27 C (uA) | Drift (%) |\n"
            text += "|---|---|---|---|\n"
            for code, current, drift in trim(blocks):
                text += f"| {code} | {1 + code * TRIM_STEP:.2f} | {current * 1e6:.3f} | {drift:.3f} |\n"
            name = "trim.md"
    except (model.ModelError, MeasureError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(args.folder, name), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
