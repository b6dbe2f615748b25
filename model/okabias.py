# =============================================================================
# okabias.py   Output current, spread and noise of the macro
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar

from measure.figures import drift_pct

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
PAIR_RATIO = 8
REFERENCE_C = 27.0
SWEEP_C = np.arange(-40.0, 105.5, 1.0)


class ModelError(Exception):
    """Block results that the model cannot use, or a core it cannot solve."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


# -----------------------------------------------------------------------------
# Block figures against temperature
# -----------------------------------------------------------------------------

def _checked(values, what, shape=None):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: empty or not finite")
    if shape is not None and values.shape != shape:
        raise ModelError(f"{what}: shape {values.shape}, expected {shape}")
    return values


class Curve:
    """A block figure sampled on a temperature grid, cubic between points."""

    def __init__(self, temps, values, what="curve"):
        self.temps = _checked(temps, f"{what} temperatures")
        self.values = _checked(values, what, self.temps.shape)
        if self.temps.size < 2 or np.any(np.diff(self.temps) <= 0):
            raise ModelError(f"{what}: temperatures must rise, two or more")
        if self.temps.size >= 4:
            self._spline = CubicSpline(self.temps, self.values)
        else:
            self._spline = None

    def __call__(self, temp_c):
        temp_c = np.asarray(temp_c, dtype=float)
        if np.any(temp_c < self.temps[0] - 1e-9) or np.any(temp_c > self.temps[-1] + 1e-9):
            raise ModelError(f"{temp_c} C is outside {self.temps[0]} to {self.temps[-1]} C")
        if self._spline is None:
            return np.interp(temp_c, self.temps, self.values)
        return self._spline(temp_c)

    @classmethod
    def constant(cls, value, low=-40.0, high=105.0):
        return cls([low, high], [value, value], "constant")


@dataclass
class Resistor:
    """R(T) = R0 (1 + tc1 (T - 27) + tc2 (T - 27)^2)."""

    r0: float
    tc1: float = 0.0
    tc2: float = 0.0

    def __call__(self, temp_c):
        delta = np.asarray(temp_c, dtype=float) - REFERENCE_C
        return self.r0 * (1.0 + self.tc1 * delta + self.tc2 * delta ** 2)


def fit_resistor(temps, values):
    """Least-squares R0, tc1 and tc2 about 27 C."""
    temps = _checked(temps, "resistor temperatures")
    values = _checked(values, "resistance", temps.shape)
    if temps.size < 3:
        raise ModelError("resistance: three temperatures or more are needed")
    if np.any(values <= 0):
        raise ModelError("resistance: value that is not positive")
    c2, c1, c0 = np.polyfit(temps - REFERENCE_C, values, 2)
    return Resistor(c0, c1 / c0, c2 / c0)


def split_segment(unit, double):
    """Body and heads of one segment from a segment and one twice as long.

    The heads carry no temperature coefficient in the kit, so the body's
    share of a segment sets how much of tc1 and tc2 a string shows.
    """
    unit = np.asarray(unit, dtype=float)
    double = np.asarray(double, dtype=float)
    body = double - unit
    heads = 2.0 * unit - double
    if np.any(body <= 0):
        raise ModelError("segment split: the long segment is not longer")
    return body, heads


class Pnp:
    """VEB of the unit and of the array of eight against current and temperature.

    Each temperature holds VEB at three or more currents; VEB is quadratic in
    ln(I) between them, which covers high injection at the upper end.
    """

    def __init__(self, temps, currents, unit, array):
        self.temps = _checked(temps, "pnp temperatures")
        self.currents = _checked(currents, "pnp currents")
        shape = (self.temps.size, self.currents.size)
        unit = _checked(unit, "unit VEB", shape)
        array = _checked(array, "array VEB", shape)
        if self.currents.size < 3 or np.any(np.diff(self.currents) <= 0):
            raise ModelError("pnp: three rising currents or more are needed")
        if np.any(unit <= array):
            raise ModelError("pnp: the unit's VEB is not above the array's")
        self.unit_table = unit
        self.array_table = array
        self._centre = math.log(self.currents[self.currents.size // 2])
        logs = np.log(self.currents) - self._centre
        self._unit = self._fit(logs, unit)
        self._array = self._fit(logs, array)

    def _fit(self, logs, veb):
        coefficients = np.array([np.polyfit(logs, row, 2) for row in veb])
        return [Curve(self.temps, coefficients[:, k], "pnp coefficient") for k in range(3)]

    def _veb(self, fit, current, temp_c):
        """Quadratic in ln(I) between the benched currents, straight beyond them."""
        if current <= 0:
            raise ModelError("pnp: current that is not positive")
        x = math.log(current) - self._centre
        low = math.log(self.currents[0]) - self._centre
        high = math.log(self.currents[-1]) - self._centre
        edge = min(max(x, low), high)
        a, b, c = (float(part(temp_c)) for part in fit)
        return a * edge * edge + b * edge + c + (2.0 * a * edge + b) * (x - edge)

    def unit(self, current, temp_c):
        return self._veb(self._unit, current, temp_c)

    def array(self, current, temp_c):
        return self._veb(self._array, current, temp_c)

    def delta(self, current, temp_c):
        return self.unit(current, temp_c) - self.array(current, temp_c)


# -----------------------------------------------------------------------------
# Core with its error terms
# -----------------------------------------------------------------------------

@dataclass
class Blocks:
    """Block figures of one corner.

    r2a and r2b are whole R2 strings, tap_a and tap_b the share of each below
    its tap.  offset is the amplifier's input difference TAPB - TAPA at its
    balance.  copy_b and copy_ref are the currents of MPB and MPR over MPA's,
    sink the outputs' current over IREF.
    """

    pnp: Pnp
    r1: Resistor
    r2a: Resistor
    r2b: Resistor
    tap_a: Curve
    tap_b: Curve
    offset: Curve
    copy_b: Curve
    copy_ref: Curve
    sink: Curve


@dataclass
class Disturbance:
    """Small added sources, for sensitivities and noise.

    node_a and node_b are currents into nodes A and B, upper and lower
    currents across each R2 half from its top to its bottom, r1_series a
    voltage in series with R1 and the array, offset a tap-referred voltage
    added to the amplifier's.
    """

    node_a: float = 0.0
    node_b: float = 0.0
    upper_a: float = 0.0
    lower_a: float = 0.0
    upper_b: float = 0.0
    lower_b: float = 0.0
    r1_series: float = 0.0
    offset: float = 0.0


@dataclass
class Point:
    temp_c: float
    branch_a: float
    pnp_a: float
    ptat: float
    va: float
    vb: float
    iref: float
    iout: float


def _string_top_current(top, share, resistance, upper, lower):
    """Current that a tapped string draws from its top node, and its tap voltage."""
    r_upper = (1.0 - share) * resistance
    r_lower = share * resistance
    tap = (top / r_upper + upper - lower) / (1.0 / r_upper + 1.0 / r_lower)
    return (top - tap) / r_upper + upper, tap


def _tap_to_top(tap, share, resistance, upper, lower):
    r_upper = (1.0 - share) * resistance
    r_lower = share * resistance
    return r_upper * (tap * (1.0 / r_upper + 1.0 / r_lower) - upper + lower)


def solve(blocks, temp_c, disturbance=None):
    """Operating point of the core at one temperature.

    MPA's current I_A feeds QA and R2A, MPB's copy feeds R2B and R1 in series
    with the array, and the amplifier holds TAPB at TAPA plus its offset:

        I_A = I_QA + VA / R2A          VA = VEB1(I_QA)
        VB  = R1 I_R1 + VEB8(I_R1)     I_R1 = copy_b I_A - VB / R2B

    Without errors this gives I = VT ln(8) / R1 + VEB / R2.
    """
    d = disturbance or Disturbance()
    pnp = blocks.pnp
    r1 = float(blocks.r1(temp_c))
    r2a = float(blocks.r2a(temp_c))
    r2b = float(blocks.r2b(temp_c))
    share_a = float(blocks.tap_a(temp_c))
    share_b = float(blocks.tap_b(temp_c))
    offset = float(blocks.offset(temp_c)) + d.offset
    copy_b = float(blocks.copy_b(temp_c))

    def node_a(branch_a):
        supply = branch_a + d.node_a

        def balance(pnp_current):
            va = pnp.unit(pnp_current, temp_c)
            drawn, _ = _string_top_current(va, share_a, r2a, d.upper_a, d.lower_a)
            return pnp_current + drawn - supply

        high = max(supply, 1e-9)
        if balance(1e-30) > 0 or balance(high) < 0:
            raise ModelError(f"{temp_c} C: node A has no balance at {branch_a:.3e} A")
        pnp_current = brentq(balance, 1e-30, high, xtol=1e-18, rtol=1e-13)
        va = pnp.unit(pnp_current, temp_c)
        _, tap = _string_top_current(va, share_a, r2a, d.upper_a, d.lower_a)
        return pnp_current, va, tap

    def residual(branch_a):
        _, va, tap_a = node_a(branch_a)
        vb = _tap_to_top(tap_a + offset, share_b, r2b, d.upper_b, d.lower_b)
        drawn, _ = _string_top_current(vb, share_b, r2b, d.upper_b, d.lower_b)
        ptat = copy_b * branch_a + d.node_b - drawn
        if ptat <= 0:
            return vb
        return vb - r1 * ptat - pnp.array(ptat, temp_c) - d.r1_series

    # bracket about the ideal sum, clear of the zero-current state
    vt = float(thermal_voltage(temp_c))
    guess = vt * math.log(PAIR_RATIO) / r1 + 0.7 / (0.5 * (r2a + r2b))
    low, high = 0.6 * guess, 2.0 * guess
    if residual(low) * residual(high) > 0:
        raise ModelError(f"{temp_c} C: no operating point from {low:.3e} to {high:.3e} A")
    branch_a = brentq(residual, low, high, xtol=1e-16, rtol=1e-13)

    pnp_a, va, tap_a = node_a(branch_a)
    vb = _tap_to_top(tap_a + offset, share_b, r2b, d.upper_b, d.lower_b)
    drawn, _ = _string_top_current(vb, share_b, r2b, d.upper_b, d.lower_b)
    ptat = copy_b * branch_a + d.node_b - drawn
    iref = float(blocks.copy_ref(temp_c)) * branch_a
    iout = float(blocks.sink(temp_c)) * iref
    return Point(temp_c, branch_a, pnp_a, ptat, va, vb, iref, iout)


def output(blocks, temps, disturbance=None):
    return np.array([solve(blocks, t, disturbance).iout for t in np.atleast_1d(temps)])


def ideal_current(blocks, temp_c, current):
    """VT ln(8) / R1 + VEB / R2 with the kit's delta VEB at one current."""
    ptat = blocks.pnp.delta(current, temp_c) / float(blocks.r1(temp_c))
    r2 = 0.5 * float(blocks.r2a(temp_c) + blocks.r2b(temp_c))
    return ptat + blocks.pnp.unit(current, temp_c) / r2


def least_drift(blocks, temps):
    """R2 scale that gives the least drift, and that drift: the curvature floor."""

    def drift(log_scale):
        scaled = _scaled(blocks, r2a=math.exp(log_scale) - 1.0, r2b=math.exp(log_scale) - 1.0)
        return drift_pct(temps, output(scaled, temps))

    found = minimize_scalar(drift, bounds=(-0.7, 0.7), method="bounded",
                            options={"xatol": 1e-5})
    if not found.success:
        raise ModelError(f"least drift: {found.message}")
    return math.exp(found.x), float(found.fun)


def error_pct(model, transistors):
    """Largest gap between model and transistors, in percent of the latter."""
    model = _checked(model, "model current")
    transistors = _checked(transistors, "transistor current", model.shape)
    if np.any(transistors <= 0):
        raise ModelError("transistor current that is not positive")
    return float(np.max(np.abs(model / transistors - 1.0)) * 100.0)


# -----------------------------------------------------------------------------
# Sensitivities, spread and noise
# -----------------------------------------------------------------------------

def sensitivity(blocks, temp_c, field, step):
    """d(IOUT)/d(field) of a Disturbance field, by a centred difference."""
    up = solve(blocks, temp_c, Disturbance(**{field: step})).iout
    down = solve(blocks, temp_c, Disturbance(**{field: -step})).iout
    return (up - down) / (2.0 * step)


def _scaled(blocks, **scale):
    """The same blocks with a resistor, tap or ratio scaled by (1 + value)."""
    changed = dict(blocks.__dict__)
    for name, amount in scale.items():
        part = changed[name]
        if isinstance(part, Resistor):
            changed[name] = Resistor(part.r0 * (1.0 + amount), part.tc1, part.tc2)
        else:
            changed[name] = Curve(part.temps, part.values * (1.0 + amount), name)
    return Blocks(**changed)


def relative_sensitivity(blocks, temp_c, name, step=1e-4):
    """d ln(IOUT) / d ln(part) for a resistor, tap share or current ratio."""
    up = solve(_scaled(blocks, **{name: step}), temp_c).iout
    down = solve(_scaled(blocks, **{name: -step}), temp_c).iout
    middle = solve(blocks, temp_c).iout
    return (up - down) / (2.0 * step * middle)


@dataclass
class Sigmas:
    """One-sigma mismatch of the block figures.

    offset and delta_veb in volts, the rest relative.
    """

    offset: float
    delta_veb: float
    r1: float
    r2a: float
    r2b: float
    tap_a: float
    tap_b: float
    copy_b: float
    copy_ref: float
    sink: float


def spread(blocks, temp_c, sigmas):
    """Relative one-sigma of one output, and each term's share, in percent."""
    middle = solve(blocks, temp_c).iout
    terms = {
        "offset": sensitivity(blocks, temp_c, "offset", 1e-4) / middle * sigmas.offset,
        "delta_veb": sensitivity(blocks, temp_c, "r1_series", 1e-4) / middle * sigmas.delta_veb,
        "copy_ref": sigmas.copy_ref,
        "sink": sigmas.sink,
    }
    for name in ("r1", "r2a", "r2b", "tap_a", "tap_b", "copy_b"):
        terms[name] = relative_sensitivity(blocks, temp_c, name) * getattr(sigmas, name)
    terms = {name: 100.0 * abs(value) for name, value in terms.items()}
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return total, terms


@dataclass
class NoiseSources:
    """Block noise densities at one frequency.

    amp in V/rtHz at the amplifier's input, the PMOS sources and the sink in
    A/rtHz at their drains (the sink's at one output, its reference quiet).
    """

    amp: float
    mpa: float
    mpb: float
    mpr: float
    sink: float


def noise(blocks, temp_c, sources):
    """Output current noise density and each contribution, in A/rtHz.

    Resistor thermal noise and the pnps' shot noise are added from 4kTR and
    2qI; each source is carried to the output by the core's own sensitivity.
    """
    point = solve(blocks, temp_c)
    kt4 = 4.0 * BOLTZMANN * (temp_c + KELVIN)
    # each step moves its node by about 10 uV
    step_a = 1e-5 / float(blocks.r2a(temp_c))
    step_b = 1e-5 / float(blocks.r2b(temp_c))
    to_out = {field: sensitivity(blocks, temp_c, field, step)
              for field, step in (("offset", 1e-5), ("node_a", 1e-9), ("node_b", 1e-9),
                                  ("upper_a", step_a), ("lower_a", step_a),
                                  ("upper_b", step_b), ("lower_b", step_b),
                                  ("r1_series", 1e-5))}
    sink_ratio = float(blocks.sink(temp_c))

    def string(name, share, resistance):
        upper = math.sqrt(kt4 / ((1.0 - share) * resistance))
        lower = math.sqrt(kt4 / (share * resistance))
        return math.hypot(to_out[f"upper_{name}"] * upper, to_out[f"lower_{name}"] * lower)

    r1 = float(blocks.r1(temp_c))
    vt = float(thermal_voltage(temp_c))
    array_shot = vt / point.ptat * math.sqrt(2.0 * CHARGE * point.ptat)
    parts = {
        "amplifier": abs(to_out["offset"]) * sources.amp,
        "mpa": abs(to_out["node_a"]) * sources.mpa,
        "mpb": abs(to_out["node_b"]) * sources.mpb,
        "mpr": sink_ratio * sources.mpr,
        "sink": sources.sink,
        "r2a": string("a", float(blocks.tap_a(temp_c)), float(blocks.r2a(temp_c))),
        "r2b": string("b", float(blocks.tap_b(temp_c)), float(blocks.r2b(temp_c))),
        "r1": abs(to_out["r1_series"]) * math.sqrt(kt4 * r1),
        "pnp": math.hypot(abs(to_out["node_a"]) * math.sqrt(2.0 * CHARGE * point.pnp_a),
                          abs(to_out["r1_series"]) * array_shot),
    }
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts
