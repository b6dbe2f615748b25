# =============================================================================
# bench.py   Block benches, model and macro sweep at one corner
# =============================================================================

import json
import os
import re
import subprocess
import sys

import numpy as np

from measure.figures import drift_pct
from measure.table import MeasureError, read_table, vector
from model import blocks as parts
from model import okabias as model
from model.records import to_record

TEMPS = model.SWEEP_C
PNP_CURRENTS = (2.5e-6, 5e-6, 10e-6)
SAMPLES = 30
NOISE_HZ = 1e4
SETTLE_TOLERANCE = 1e-3
OUTPUTS = 8
FAILURE = re.compile(r"^\s*error\b|singular matrix|timestep too small|simulation\(s\) aborted"
                     r"|no convergence|fatal", re.IGNORECASE | re.MULTILINE)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


class Corner:
    def __init__(self, environ):
        missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(k)]
        if missing:
            raise model.ModelError(f"not set: {', '.join(missing)}")
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.root = os.getcwd()


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

def simulate(corner, name, deck):
    """Run one deck in the corner's folder; any ngspice error stops the model."""
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(corner.folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=corner.folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise model.ModelError(f"{name}: ngspice exited with {status}, see {log}")
    found = FAILURE.search(text)
    if found:
        raise model.ModelError(f"{name}: '{found.group(0).strip()}' in {log}")


def table(corner, name):
    return read_table(os.path.join(corner.folder, name))


def column(data, name):
    return np.real(vector(data, name))


def table_in_temper(temps, values):
    """A B-source expression in temper that follows a block figure point by point."""
    pairs = [f"{t:g}, {v:.12e}" for t, v in zip(temps, np.asarray(values, dtype=float))]
    rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    return "pwl(temper,\n+ " + ",\n+ ".join(rows) + ")"


def heading(title, corner):
    return (f"* Okabias model testbench: {title}\n"
            f".include {corner.header}\n")


def control(body):
    return (".control\nset wr_singlescale\nset wr_vecnames\n" + body + "\n.endc\n.end\n")


def sweep():
    return f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {TEMPS[1] - TEMPS[0]:g}"


def noise_run(output, source, name):
    return (f"noise v({output}) {source} lin 1 {NOISE_HZ:g} {NOISE_HZ:g}\n"
            f"wrdata {name} onoise_spectrum inoise_spectrum\nsetplot const\n")


def noise_density(corner, name, which="onoise_spectrum"):
    data = table(corner, name)
    value = column(data, which)
    if value.size != 1 or value[0] <= 0:
        raise model.ModelError(f"{name}: {which} is not one positive value")
    return float(value[0])


# -----------------------------------------------------------------------------
# Block benches
# -----------------------------------------------------------------------------

def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])


def device_cells(core):
    pnp_map = {"vss": "0", "va": "e", "eb": "e"}
    text = subckt("model_unit", ["e"], [d.line("u", pnp_map) for d in core.unit])
    text += subckt("model_array", ["e"], [d.line("a", pnp_map) for d in core.array])
    strings = parts.string_lines(core.r2a_upper, "ua", "top", "tap")
    strings += parts.string_lines(core.r2a_lower, "la", "tap", "0")
    text += subckt("model_r2a", ["top", "tap"], strings)
    strings = parts.string_lines(core.r2b_upper, "ub", "top", "tap")
    strings += parts.string_lines(core.r2b_lower, "lb", "tap", "0")
    text += subckt("model_r2b", ["top", "tap"], strings)
    text += subckt("model_r1", ["top"], parts.string_lines(core.r1, "r", "top", "0"))
    return text


def source_cell(core):
    names = {n: n for n in ("vdd", "vg", *parts.SOURCE_DRAINS)}
    lines = [d.line("p", names) for drain in parts.SOURCE_DRAINS for d in core.sources[drain]]
    return subckt("model_sources", ["vdd", "vg", *parts.SOURCE_DRAINS], lines)


def amp_cell(core):
    ports = ["vdd", "vss", "pdh", "pdl", "inp", "inn", "out", "bias"]
    return subckt("model_amp", ports, [d.line("m", parts.AMP_PORTS) for d in core.amp])


def devices_bench(corner, core):
    """VEB of the unit and the array at three currents, the strings and two segments."""
    deck = heading("pnp and resistors against temperature", corner) + device_cells(core)
    for k, current in enumerate(PNP_CURRENTS):
        deck += f"IU{k} 0 eu{k} dc {current:g}\nXU{k} eu{k} model_unit\n"
        deck += f"IA{k} 0 ea{k} dc {current:g}\nXA{k} ea{k} model_array\n"
    deck += "VR1 r1 0 dc 0.06\nXR1 r1 model_r1\n"
    deck += "VR2A r2a 0 dc 0.6\nXR2A r2a tapa model_r2a\n"
    deck += "VR2B r2b 0 dc 0.6\nXR2B r2b tapb model_r2b\n"
    deck += "VS1 s1 0 dc 0.1\n" + parts.segment_line(core.r1[0], "SEG1", "s1", "0") + "\n"
    deck += "VS2 s2 0 dc 0.1\n" + parts.segment_line(core.r1[0], "SEG2", "s2", "0", 2.0) + "\n"
    vectors = " ".join([f"v(eu{k}) v(ea{k})" for k in range(3)])
    deck += control(f"{sweep()}\nwrdata model_devices.txt {vectors} i(vr1) i(vr2a) v(tapa)"
                    " i(vr2b) v(tapb) i(vs1) i(vs2)")
    simulate(corner, "model_devices", deck)

    data = table(corner, "model_devices.txt")
    temps = data["scale"]
    unit = np.column_stack([column(data, f"v(eu{k})") for k in range(3)])
    array = np.column_stack([column(data, f"v(ea{k})") for k in range(3)])

    def resistance(vector, volts):
        current = -column(data, vector)
        if np.any(current <= 0):
            raise model.ModelError(f"{vector}: current does not flow into the string")
        return volts / current

    r2a = resistance("i(vr2a)", 0.6)
    r2b = resistance("i(vr2b)", 0.6)
    segment = resistance("i(vs1)", 0.1)
    body, heads = model.split_segment(segment, resistance("i(vs2)", 0.1))
    return {
        "temps": temps,
        "pnp": model.Pnp(temps, PNP_CURRENTS, unit, array),
        "r1": model.fit_resistor(temps, resistance("i(vr1)", 0.06)),
        "r2a": model.fit_resistor(temps, r2a),
        "r2b": model.fit_resistor(temps, r2b),
        "tap_a": model.Curve(temps, column(data, "v(tapa)") / 0.6, "tap A"),
        "tap_b": model.Curve(temps, column(data, "v(tapb)") / 0.6, "tap B"),
        "body": model.fit_resistor(temps, body),
        "heads_share": model.Curve(temps, heads / segment, "heads' share"),
    }


def sinks_bench(corner, branch, cascode):
    """Each output over IREF with the testbench loads, and the output noise."""
    deck = heading("sinks against temperature", corner)
    deck += f".include {corner.netlist}\n.include {corner.root}/bench/okabias_fixture.spice\n"
    deck += f"VDD vdd 0 dc {corner.vdd:g} ac 1\n"
    deck += f"BIR 0 irs I = {branch}\nVIR irs iref 0\n"
    deck += f"BIC 0 ics I = {cascode}\nVIC ics icas 0\n"
    outputs = " ".join(f"o{k}" for k in range(OUTPUTS))
    deck += f"XS vdd 0 0 vdd iref icas {outputs} okabias_sinks\n"
    for k in range(OUTPUTS):
        deck += f"VO{k} p{k} o{k} 0\nXL{k} vdd p{k} okabias_load\n"
    deck += "HN nz 0 VO0 1\n"
    currents = " ".join(f"i(vo{k})" for k in range(OUTPUTS))
    deck += control(noise_run("nz", "vdd", "model_sinks_noise.txt")
                    + f"{sweep()}\nwrdata model_sinks.txt i(vir) i(vic) v(iref) v(icas) {currents}")
    simulate(corner, "model_sinks", deck)

    data = table(corner, "model_sinks.txt")
    reference = column(data, "i(vir)")
    ratios = np.array([column(data, f"i(vo{k})") / reference for k in range(OUTPUTS)])
    if np.any(ratios <= 0.5) or np.any(ratios >= 2):
        raise model.ModelError("sinks: an output is not near IREF")
    return {
        "sink": model.Curve(data["scale"], ratios.mean(axis=0), "sink ratio"),
        "v_iref": column(data, "v(iref)"),
        "v_icas": column(data, "v(icas)"),
        "noise": noise_density(corner, "model_sinks_noise.txt"),
    }


def servo_gate(corner):
    """Gate drive that holds MPA's drain at VA while a sink draws I_A.

    The 1 GOhm and 1 F keep the gate still above a millihertz, so the sources'
    noise is their own.
    """
    return (f"BG vgs 0 V = {gate_drive(corner, 'v(da) - v(vaset)')}\n"
            "RG vgs vg 1e9\nCG vg 0 1\n")


def gate_drive(corner, error):
    """From VDD down to 1.4 V below it, about 350 V/V about its middle."""
    middle = corner.vdd - 0.7
    return f"{middle:g} + 0.7*tanh(500*({error}))"


def sources_bench(corner, core, branch, va, vb, v_iref, v_icas):
    """Currents of MPB, MPR and MPC over MPA's at their drain voltages, and noise."""
    deck = heading("PMOS sources against temperature", corner) + source_cell(core)
    deck += f"VDD vdd 0 dc {corner.vdd:g} ac 1\n"
    deck += "XP vdd vg da db dr dc model_sources\n"
    deck += f"VIA da dia 0\nBIA dia 0 I = {branch}\nBVA vaset 0 V = {va}\n" + servo_gate(corner)
    deck += "VNA da nac 0\nCNA nac 0 1\nHNA na 0 VNA 1\n"
    deck += f"BVB dbs 0 V = {vb}\nVSB db dbs 0\nHNB nb 0 VSB 1\n"
    deck += f"BVR drs 0 V = {v_iref}\nVSR dr drs 0\nHNR nr 0 VSR 1\n"
    deck += f"BVC dcs 0 V = {v_icas}\nVSC dc dcs 0\n"
    deck += control(noise_run("na", "vdd", "model_sources_noise_a.txt")
                    + noise_run("nb", "vdd", "model_sources_noise_b.txt")
                    + noise_run("nr", "vdd", "model_sources_noise_r.txt")
                    + f"{sweep()}\nwrdata model_sources.txt i(via) i(vsb) i(vsr) i(vsc)"
                      " v(vg) v(da) v(vaset)")
    simulate(corner, "model_sources", deck)

    data = table(corner, "model_sources.txt")
    temps = data["scale"]
    branch_a = column(data, "i(via)")
    held = np.max(np.abs(column(data, "v(da)") - column(data, "v(vaset)")))
    if held > 0.003:
        raise model.ModelError(f"sources: MPA's drain is {held * 1e3:.1f} mV off VA")
    return {
        "copy_b": model.Curve(temps, column(data, "i(vsb)") / branch_a, "copy B"),
        "copy_ref": model.Curve(temps, column(data, "i(vsr)") / branch_a, "copy IREF"),
        "vg": column(data, "v(vg)"),
        "noise": [noise_density(corner, f"model_sources_noise_{s}.txt") for s in "abr"],
    }


def amp_bench(corner, core, tap_b, vg):
    """Input difference TAPB - TAPA at which the output sits at VG, and its noise."""
    deck = heading("error amplifier against temperature", corner) + amp_cell(core)
    deck += f"VDD vdd 0 dc {corner.vdd:g} ac 1\n"
    deck += f"BBIAS bias 0 V = {vg}\nBCM cm 0 V = {tap_b}\nVINP inp cm dc 0 ac 1\n"
    deck += "BINN inn 0 V = v(cm) + v(outf) - v(bias)\nRF out outf 1e9\nCF outf 0 1\n"
    deck += "XA vdd 0 0 vdd inp inn out bias model_amp\n"
    deck += control(noise_run("out", "vinp", "model_amp_noise.txt")
                    + f"{sweep()}\nwrdata model_amp.txt v(inp) v(inn) v(out) v(bias)")
    simulate(corner, "model_amp", deck)

    data = table(corner, "model_amp.txt")
    off = np.max(np.abs(column(data, "v(out)") - column(data, "v(bias)")))
    if off > 0.01:
        raise model.ModelError(f"amp: output {off * 1e3:.1f} mV off VG")
    return {
        "offset": model.Curve(data["scale"], column(data, "v(inp)") - column(data, "v(inn)"),
                              "offset"),
        "noise": noise_density(corner, "model_amp_noise.txt", "inoise_spectrum"),
    }


# -----------------------------------------------------------------------------
# Mismatch of the blocks
# -----------------------------------------------------------------------------

def write_op(name, vectors, chunk=24):
    """op, then the vectors in files of a few columns each."""
    lines = ["op"]
    for k in range(0, len(vectors), chunk):
        lines.append(f"wrdata {name}_{k // chunk}.txt " + " ".join(vectors[k:k + chunk]))
    return "\n".join(lines)


def read_op(corner, name, vectors, chunk=24):
    values = {}
    for k in range(0, len(vectors), chunk):
        data = table(corner, f"{name}_{k // chunk}.txt")
        for vector in vectors[k:k + chunk]:
            found = column(data, vector)
            if found.size != 1:
                raise model.ModelError(f"{name}: {vector} is not one operating point")
            values[vector] = float(found[0])
    return values


def mismatch_heading(title, corner):
    # The kit's mismatch is switched on here alone; every instance draws its own.
    return heading(title, corner) + ".param MC_MM_SWITCH=1\n"


def relative_sigma(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.mean(values) == 0:
        raise model.ModelError(f"{what}: no spread to take")
    return float(np.std(values, ddof=1) / abs(np.mean(values)))


def mismatch_benches(corner, core, point, vg, tap_b, v_iref, v_icas):
    """One-sigma of each block figure over SAMPLES instances at the corner."""
    sigmas = {}

    # pnp pair and resistor strings
    deck = mismatch_heading("pnp and resistor mismatch", corner) + device_cells(core)
    for k in range(SAMPLES):
        deck += f"IU{k} 0 eu{k} dc {point.pnp_a:g}\nXU{k} eu{k} model_unit\n"
        deck += f"IA{k} 0 ea{k} dc {point.pnp_a:g}\nXA{k} ea{k} model_array\n"
        deck += f"VR1_{k} r1_{k} 0 dc 0.06\nXR1_{k} r1_{k} model_r1\n"
        deck += f"VR2A{k} r2a{k} 0 dc 0.6\nXR2A{k} r2a{k} tapa{k} model_r2a\n"
        deck += f"VR2B{k} r2b{k} 0 dc 0.6\nXR2B{k} r2b{k} tapb{k} model_r2b\n"
    k_range = range(SAMPLES)
    vectors = [f"{v}({n}{k})" for k in k_range
               for v, n in (("v", "eu"), ("v", "ea"), ("i", "vr1_"), ("i", "vr2a"),
                            ("i", "vr2b"), ("v", "tapa"), ("v", "tapb"))]
    deck += control(write_op("model_mm_devices", vectors))
    simulate(corner, "model_mm_devices", deck)
    data = read_op(corner, "model_mm_devices", vectors)
    delta = [data[f"v(eu{k})"] - data[f"v(ea{k})"] for k in k_range]
    sigmas["delta_veb"] = float(np.std(delta, ddof=1))
    for name, vector in (("r1", "i(vr1_"), ("r2a", "i(vr2a"), ("r2b", "i(vr2b"),
                         ("tap_a", "v(tapa"), ("tap_b", "v(tapb")):
        sigmas[name] = relative_sigma([data[f"{vector}{k})"] for k in k_range], name)

    # PMOS sources, each with its own servo
    deck = mismatch_heading("PMOS source mismatch", corner) + source_cell(core)
    deck += f"VDD vdd 0 dc {corner.vdd:g} ac 1\n"
    deck += f"BVA vaset 0 V = {point.va:g}\nBVB dbs 0 V = {point.vb:g}\n"
    deck += f"BVR drs 0 V = {v_iref:g}\nBVC dcs 0 V = {v_icas:g}\n"
    for k in range(SAMPLES):
        deck += f"XP{k} vdd vg{k} da{k} db{k} dr{k} dc{k} model_sources\n"
        deck += f"VIA{k} da{k} dia{k} 0\nIIA{k} dia{k} 0 dc {point.branch_a:g}\n"
        deck += f"BG{k} vg{k} 0 V = {gate_drive(corner, f'v(da{k}) - v(vaset)')}\n"
        deck += f"VSB{k} db{k} dbs 0\nVSR{k} dr{k} drs 0\nVSC{k} dc{k} dcs 0\n"
    vectors = [f"i({v}{k})" for k in k_range for v in ("via", "vsb", "vsr")]
    deck += control(write_op("model_mm_sources", vectors))
    simulate(corner, "model_mm_sources", deck)
    data = read_op(corner, "model_mm_sources", vectors)
    for name, vector in (("copy_b", "vsb"), ("copy_ref", "vsr")):
        sigmas[name] = relative_sigma([data[f"i({vector}{k})"] / data[f"i(via{k})"]
                                       for k in k_range], name)

    # error amplifier, each with its own servo
    deck = mismatch_heading("error amplifier mismatch", corner) + amp_cell(core)
    deck += f"VDD vdd 0 {corner.vdd:g}\nVBIAS bias 0 dc {vg:g}\nVCM inp 0 dc {tap_b:g}\n"
    for k in range(SAMPLES):
        deck += f"XA{k} vdd 0 0 vdd inp inn{k} out{k} bias model_amp\n"
        deck += f"BINN{k} inn{k} 0 V = v(inp) + v(out{k}) - v(bias)\n"
    vectors = [f"v({v}{k})" for k in k_range for v in ("inn", "out")]
    deck += control(write_op("model_mm_amp", vectors))
    simulate(corner, "model_mm_amp", deck)
    data = read_op(corner, "model_mm_amp", vectors)
    offsets = [tap_b - data[f"v(inn{k})"] for k in k_range]
    worst = max(abs(data[f"v(out{k})"] - vg) for k in k_range)
    if worst > 0.05:
        raise model.ModelError(f"amp mismatch: an output is {worst * 1e3:.0f} mV off VG")
    sigmas["offset"] = float(np.std(offsets, ddof=1))

    # sinks
    deck = mismatch_heading("sink mismatch", corner)
    deck += f".include {corner.netlist}\n.include {corner.root}/bench/okabias_fixture.spice\n"
    deck += f"VDD vdd 0 dc {corner.vdd:g} ac 1\n"
    for k in range(SAMPLES):
        outputs = " ".join(f"o{k}_{j}" for j in range(OUTPUTS))
        deck += f"IR{k} 0 iref{k} dc {point.iref:g}\nIC{k} 0 icas{k} dc {point.iref / 4:g}\n"
        deck += f"XS{k} vdd 0 0 vdd iref{k} icas{k} {outputs} okabias_sinks\n"
        for j in range(OUTPUTS):
            deck += f"VO{k}_{j} p{k}_{j} o{k}_{j} 0\nXL{k}_{j} vdd p{k}_{j} okabias_load\n"
    vectors = [f"i(vo{k}_{j})" for k in k_range for j in range(OUTPUTS)]
    deck += control(write_op("model_mm_sinks", vectors))
    simulate(corner, "model_mm_sinks", deck)
    data = read_op(corner, "model_mm_sinks", vectors)
    ratios = [data[v] for v in vectors]
    sigmas["sink"] = relative_sigma(ratios, "sink")
    return model.Sigmas(**sigmas)


# -----------------------------------------------------------------------------
# The macro's own sweep
# -----------------------------------------------------------------------------

def macro_bench(corner):
    """Mean of the eight loaded outputs from -40 to 105 C, checked by a transient."""
    probes = " ".join(f"i(v.xb.xp.xpr.vs{k})" for k in range(OUTPUTS))
    deck = heading("macro output current against temperature", corner)
    deck += f".include {corner.netlist}\n.include {corner.root}/spice/okabias.spice\n"
    deck += f".include {corner.root}/bench/okabias_fixture.spice\n"
    deck += f"VDD vdd 0 dc {corner.vdd:g} pwl(0 0 5u {corner.vdd:g})\nVPD pdin 0 0\n"
    deck += "XB vdd 0 pdin okabias_bench\n"
    deck += control(f"{sweep()}\nwrdata model_macro.txt {probes}\n"
                    "option method=gear\ntran 20n 60u\n"
                    f"wrdata model_macro_tran.txt {probes}")
    simulate(corner, "model_macro", deck)

    data = table(corner, "model_macro.txt")
    currents = np.array([column(data, f"i(v.xb.xp.xpr.vs{k})") for k in range(OUTPUTS)])
    tran = table(corner, "model_macro_tran.txt")
    time = tran["scale"]
    late = time >= time[-1] - 10e-6
    settled = np.array([column(tran, f"i(v.xb.xp.xpr.vs{k})")[late].mean()
                        for k in range(OUTPUTS)])
    at_corner = np.array([np.interp(corner.temp, data["scale"], c) for c in currents])
    gap = np.max(np.abs(at_corner / settled - 1.0))
    if gap > SETTLE_TOLERANCE:
        raise model.ModelError(f"macro: the sweep is {gap * 100:.2f}% off the settled "
                               f"transient at {corner.temp:g} C")
    return data["scale"], currents.mean(axis=0)


# -----------------------------------------------------------------------------
# Model against the macro
# -----------------------------------------------------------------------------

def run(corner):
    with open(corner.netlist) as handle:
        core = parts.core_parts(handle.read())
    with open(os.path.join(corner.folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    # pnp and resistors first, then the sources and sinks at the core's voltages
    found = devices_bench(corner, core)
    temps = found["temps"]
    if not np.allclose(temps, TEMPS):
        raise model.ModelError("devices: temperature sweep is not the model's grid")
    ideal = model.Blocks(found["pnp"], found["r1"], found["r2a"], found["r2b"],
                         found["tap_a"], found["tap_b"], model.Curve.constant(0.0),
                         model.Curve.constant(1.0), model.Curve.constant(1.0),
                         model.Curve.constant(1.0))
    first = [model.solve(ideal, t) for t in temps]
    branch = table_in_temper(temps, [p.branch_a for p in first])
    quarter = table_in_temper(temps, [p.branch_a / 4 for p in first])
    sinks = sinks_bench(corner, branch, quarter)
    sources = sources_bench(corner, core, branch,
                            table_in_temper(temps, [p.va for p in first]),
                            table_in_temper(temps, [p.vb for p in first]),
                            table_in_temper(temps, sinks["v_iref"]),
                            table_in_temper(temps, sinks["v_icas"]))
    tap_b = table_in_temper(temps, [p.vb * float(found["tap_b"](t))
                                    for p, t in zip(first, temps)])
    amp = amp_bench(corner, core, tap_b, table_in_temper(temps, sources["vg"]))

    blocks = model.Blocks(found["pnp"], found["r1"], found["r2a"], found["r2b"],
                          found["tap_a"], found["tap_b"], amp["offset"],
                          sources["copy_b"], sources["copy_ref"], sinks["sink"])
    predicted = model.output(blocks, temps)

    # spread and noise at the corner's own temperature
    point = model.solve(blocks, corner.temp)
    def here(values):
        return float(np.interp(corner.temp, temps, values))

    sigmas = mismatch_benches(corner, core, point, here(sources["vg"]),
                              point.vb * float(found["tap_b"](corner.temp)),
                              here(sinks["v_iref"]), here(sinks["v_icas"]))
    sigma_pct, shares = model.spread(blocks, corner.temp, sigmas)
    density, contributions = model.noise(blocks, corner.temp, model.NoiseSources(
        amp["noise"], *sources["noise"], sinks["noise"]))

    macro_temps, macro = macro_bench(corner)
    if not np.allclose(macro_temps, temps):
        raise model.ModelError("macro: temperature sweep is not the model's grid")

    with open(os.path.join(corner.folder, "model_sweep.txt"), "w") as handle:
        handle.write("temp_c macro_ua model_ua\n")
        for t, m, p in zip(temps, macro, predicted):
            handle.write(f"{t:g} {m * 1e6:.6f} {p * 1e6:.6f}\n")

    reference = model.solve(blocks, model.REFERENCE_C)
    coarse = np.union1d(temps[::5], [model.REFERENCE_C, temps[-1]])
    best_scale, sag = model.least_drift(blocks, coarse)
    r1 = float(found["r1"](model.REFERENCE_C))
    r2 = 0.5 * float(found["r2a"](model.REFERENCE_C) + found["r2b"](model.REFERENCE_C))
    figures = {
        "error_pct": model.error_pct(predicted, macro),
        "drift_pct": drift_pct(temps, predicted),
        "macro_drift_pct": drift_pct(temps, macro),
        "r_ratio": r2 / r1,
        "best_ratio": r2 / r1 * best_scale,
        "sag_pct": sag,
        "r1_kohm": r1 / 1e3,
        "tc1_ppm": found["body"].tc1 * 1e6,
        "tc2_ppm": found["body"].tc2 * 1e6,
        "heads_pct": float(found["heads_share"](model.REFERENCE_C)) * 100,
        "dveb_mv": found["pnp"].delta(reference.ptat, model.REFERENCE_C) * 1e3,
        "ideal_ua": model.ideal_current(blocks, model.REFERENCE_C, reference.ptat) * 1e6,
        "offset_uv": float(amp["offset"](corner.temp)) * 1e6,
        "copy_ref_pct": (float(sources["copy_ref"](corner.temp)) - 1) * 100,
        "sink_pct": (float(sinks["sink"](corner.temp)) - 1) * 100,
        "iout_ua": point.iout * 1e6,
        "spread3s_pct": 3 * sigma_pct,
        "noise_pa": density * 1e12,
    }
    for name, value in shares.items():
        figures[f"sigma_{name}_pct"] = value
    for name, value in contributions.items():
        figures[f"noise_{name}_pa"] = value * 1e12

    with open(os.path.join(corner.folder, "model_blocks.json"), "w") as handle:
        json.dump({"blocks": to_record(blocks), "sigmas": sigmas.__dict__,
                   "figures": figures}, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run(Corner(os.environ))
    except (model.ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
