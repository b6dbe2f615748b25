# =============================================================================
# figures.py   Figures computed from simulated waveforms and sweeps
# =============================================================================

import re

import numpy as np

from measure.table import MeasureError

COMPLIANCE_V = 0.5
OUTPUT_RANGE_A = (7e-6, 13e-6)


def _finite(values, what):
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError(f"{what}: empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: value that is not finite")
    return values


# -----------------------------------------------------------------------------
# Matching and drift
# -----------------------------------------------------------------------------

def deviation_from_mean_pct(currents):
    """Each output's departure from the mean of all outputs, in percent."""
    currents = _finite(currents, "currents").astype(float)
    mean = currents.mean()
    if mean <= 0:
        raise MeasureError("currents: mean is not positive")
    return 100.0 * (currents - mean) / mean


def drift_pct(temps, current, reference=27.0):
    """Largest absolute departure from the value at the reference temperature."""
    temps = _finite(temps, "temperatures").astype(float)
    current = _finite(current, "current").astype(float)
    if temps.shape != current.shape:
        raise MeasureError("temperature and current differ in length")
    hits = np.flatnonzero(np.abs(temps - reference) < 1e-6)
    if hits.size == 0:
        raise MeasureError(f"{reference} C is not a sweep point")
    base = current[hits[0]]
    if base <= 0:
        raise MeasureError("current at the reference temperature is not positive")
    return float(np.max(np.abs(current / base - 1.0)) * 100.0)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def settling_time(time, signal, start, tolerance=0.01, flat_fraction=0.2):
    """Time from start until the signal stays within tolerance of its final value.

    The final value is the last sample.  The last flat_fraction of the record
    must already sit inside the band, otherwise the record is too short.
    """
    time = _finite(time, "time").astype(float)
    signal = _finite(signal, "signal").astype(float)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    final = signal[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.abs(signal - final) > tolerance * abs(final)
    tail = time >= time[-1] - flat_fraction * (time[-1] - start)
    if np.any(outside & tail):
        raise MeasureError("not settled within the record")
    late = np.flatnonzero(outside & (time >= start))
    if late.size == 0:
        return 0.0
    last = late[-1]
    # interpolate the re-entry into the band between the last outside sample and the next
    t0, t1 = time[last], time[last + 1]
    e0 = abs(signal[last] - final) - tolerance * abs(final)
    e1 = abs(signal[last + 1] - final) - tolerance * abs(final)
    crossing = t0 if e0 == e1 else t0 + (t1 - t0) * e0 / (e0 - e1)
    return float(crossing - start)


def settled_value(time, signal, band, share=0.2):
    """Mean of the last share of a record whose samples there stay within band of it."""
    time = _finite(time, "time").astype(float)
    signal = _finite(signal, "signal").astype(float)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    tail = time >= time[-1] - share * (time[-1] - time[0])
    if np.count_nonzero(tail) < 2:
        raise MeasureError("fewer than two samples at the end of the record")
    t, y = time[tail], signal[tail]
    mean = float(np.trapezoid(y, t) / (t[-1] - t[0]))
    if np.max(np.abs(y - mean)) > band:
        raise MeasureError("not settled at the end of the record")
    return mean


def check_outputs(finals, settled, tolerance, what="final"):
    """Raise unless every output lies in the output range and agrees with its settled value.

    The worst output is named: the one farthest outside the range, else the one
    with the largest relative gap to its settled value.
    """
    finals = _finite(finals, "output currents").astype(float)
    settled = _finite(settled, "settled currents").astype(float)
    if finals.shape != settled.shape:
        raise MeasureError("output and settled currents differ in number")
    low, high = OUTPUT_RANGE_A
    outside = np.maximum(low - finals, finals - high)
    if np.any(outside > 0):
        k = int(np.argmax(outside))
        raise MeasureError(f"IOUT{k}: {what} {finals[k] * 1e6:.4g} uA, outside "
                           f"{low * 1e6:g} to {high * 1e6:g} uA")
    if np.any(settled <= 0):
        k = int(np.argmin(settled))
        raise MeasureError(f"IOUT{k}: settled power-up current {settled[k] * 1e6:.4g} uA "
                           "is not positive")
    gap = np.abs(finals / settled - 1.0)
    if np.any(gap > tolerance):
        k = int(np.argmax(gap))
        raise MeasureError(f"IOUT{k}: {what} {finals[k] * 1e6:.4f} uA, settled power-up "
                           f"{settled[k] * 1e6:.4f} uA, apart by more than {tolerance:.1%}")


def pulse_edges(time, signal, level):
    """Rising and falling crossings of level, paired, in a record that starts low."""
    time = _finite(time, "time").astype(float)
    signal = _finite(signal, "signal").astype(float)
    above = signal >= level
    if above[0] or above[-1]:
        raise MeasureError("the record must start and end below the level")
    rises = time[np.flatnonzero(~above[:-1] & above[1:]) + 1]
    falls = time[np.flatnonzero(above[:-1] & ~above[1:]) + 1]
    if rises.size == 0:
        raise MeasureError("no pulse in the record")
    return rises, falls


def crossing_time(time, signal, level, rising=True):
    """First time the signal crosses level in the given direction."""
    time = _finite(time, "time").astype(float)
    signal = _finite(signal, "signal").astype(float)
    above = signal >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else \
        np.flatnonzero(above[:-1] & ~above[1:])
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    k = edges[0]
    v0, v1 = signal[k], signal[k + 1]
    return float(time[k] + (time[k + 1] - time[k]) * (level - v0) / (v1 - v0))


# -----------------------------------------------------------------------------
# Equilibria
# -----------------------------------------------------------------------------

def check_sweep(scale, falling, what="sweep"):
    """Raise unless the scale has two or more finite points, all in one direction."""
    scale = _finite(scale, what).astype(float)
    if scale.size < 2:
        raise MeasureError(f"{what}: fewer than two points")
    steps = np.diff(scale)
    if not np.all(steps < 0 if falling else steps > 0):
        raise MeasureError(f"{what}: scale is not {'falling' if falling else 'rising'} "
                           "at every step")


def zeros(scale, signal, other):
    """Zeros of signal along scale, each as (scale, other) interpolated there.

    A zero is a sign change between neighbouring samples.  A run of samples
    exactly at zero is one zero, placed at the middle of the run.
    """
    scale = _finite(scale, "scale").astype(float)
    signal = _finite(signal, "signal").astype(float)
    other = _finite(other, "second signal").astype(float)
    if not scale.shape == signal.shape == other.shape:
        raise MeasureError("scale and signals differ in length")
    sign = np.sign(signal)
    found = []
    k = 0
    while k < sign.size:
        if sign[k] == 0:
            end = k
            while end + 1 < sign.size and sign[end + 1] == 0:
                end += 1
            found.append(((scale[k] + scale[end]) / 2, (other[k] + other[end]) / 2))
            k = end + 1
            continue
        if k > 0 and sign[k - 1] * sign[k] < 0:
            share = signal[k - 1] / (signal[k - 1] - signal[k])
            found.append((scale[k - 1] + share * (scale[k] - scale[k - 1]),
                          other[k - 1] + share * (other[k] - other[k - 1])))
        k += 1
    return [(float(x), float(y)) for x, y in found]


# -----------------------------------------------------------------------------
# Noise by device
# -----------------------------------------------------------------------------

# part suffixes that ngspice appends to a device's own noise vector
NOISE_PARTS = frozenset({
    "id", "1overf", "thermal", "rd", "rs", "rg", "igs", "igd", "igb", "ibd", "ibs", "corl",
    "rbps", "rbpd", "rbpb", "rbdb", "rbsb", "ic", "ib", "rb", "rc", "re"})


def _noise_owner(name, names):
    for separator in ".", "_":
        base, found, part = name.rpartition(separator)
        if not found or not re.fullmatch(r"[a-z0-9]+", part):
            continue
        if part in NOISE_PARTS or (separator == "." and base in names):
            return base
    return None


def noise_by_device(sources, total, tolerance=1e-3):
    """Output noise density of each device from ngspice's onoise vectors.

    sources maps each vector name to its density.  A MOS device's own vector is
    onoise.<instance> and its parts add .id, .1overf and others; bipolars and
    resistors use onoise_<instance> with _ic, _thermal and others.  A device's
    total is taken where written, and must equal its parts added in power.
    The devices together must give the total output noise.
    """
    names = set(sources)
    owners = {name: _noise_owner(name, names) for name in names}
    parents = {owner for owner in owners.values() if owner}
    totals, parts = {}, {}
    for name, value in sources.items():
        value = float(value)
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{name}: density {value} is negative or not finite")
        owner = owners[name]
        if owner is None or name in parents:
            totals[name] = value
        else:
            parts.setdefault(owner, []).append(value)
    if not totals and not parts:
        raise MeasureError("no noise vector by device")

    devices = {}
    for name in set(totals) | set(parts):
        from_parts = float(np.sqrt(np.sum(np.square(parts.get(name, [])))))
        if name in totals and name in parts and \
                abs(totals[name] - from_parts) > tolerance * max(totals[name], total):
            raise MeasureError(f"{name}: total {totals[name]:.4g} but parts add to "
                               f"{from_parts:.4g}")
        devices[name[len("onoise."):]] = totals.get(name, from_parts)

    combined = float(np.sqrt(np.sum(np.square(list(devices.values())))))
    if abs(combined - total) > tolerance * total:
        raise MeasureError(f"devices add to {combined:.4g}, total output noise is {total:.4g}")
    return devices


# -----------------------------------------------------------------------------
# Supply sensitivity
# -----------------------------------------------------------------------------

def sensitivity_db(delta_current, current, supply):
    """(dI/I)/(dV/V) in dB, for a unit AC supply source."""
    delta_current = _finite(delta_current, "AC current")
    if current <= 0 or supply <= 0:
        raise MeasureError("operating current and supply must be positive")
    magnitude = np.abs(delta_current) * supply / current
    return 20.0 * np.log10(np.maximum(magnitude, 1e-30))


def worst_in_band(freq, values, fmax, fmin=0.0):
    """Largest value at frequencies from fmin to fmax, both included."""
    freq = _finite(freq, "frequency").astype(float)
    values = _finite(values, "values").astype(float)
    band = (freq >= fmin * (1 - 1e-9)) & (freq <= fmax * (1 + 1e-9))
    if not np.any(band):
        raise MeasureError(f"no point from {fmin:g} to {fmax:g} Hz")
    if freq.max() < fmax * (1 - 1e-9):
        raise MeasureError(f"sweep stops at {freq.max():g} Hz, short of {fmax:g} Hz")
    return float(values[band].max())


# -----------------------------------------------------------------------------
# Loop gain by double injection
# -----------------------------------------------------------------------------

def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's combination T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = _finite(voltage_ratio, "voltage ratio").astype(complex)
    ti = _finite(current_ratio, "current ratio").astype(complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, gain):
    """Phase margin in degrees and crossover in Hz of a loop gain T.

    T is positive at low frequency for negative feedback.  The crossover is the
    first fall of |T| through one.  The phase is followed from the lowest
    frequency.  A phase lead at a falling crossover cannot come from a loop
    whose gain has only left-half-plane poles and zeros, so a phase above zero
    there is read as a lag of 360 degrees less that lead, and the margin is
    negative.
    """
    freq = _finite(freq, "frequency").astype(float)
    gain = _finite(gain, "loop gain").astype(complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is under one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop phase is {phase[0]:.0f} degrees at the lowest frequency, "
                           "so the loop is not negative feedback there")
    falls = np.flatnonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))
    if falls.size == 0:
        raise MeasureError("loop gain never falls through one")
    k = falls[0]
    x0, x1 = np.log10(freq[k]), np.log10(freq[k + 1])
    y0, y1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    share = y0 / (y0 - y1)
    crossover = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    if phase_at > 0.0:
        phase_at -= 360.0
    return float(180.0 + phase_at), float(crossover)


# -----------------------------------------------------------------------------
# Compliance guard
# -----------------------------------------------------------------------------

def check_pins(voltages, floor=COMPLIANCE_V):
    """Raise when an output pin's operating voltage is under the compliance floor."""
    voltages = _finite(voltages, "pin voltages").astype(float)
    low = np.flatnonzero(voltages < floor)
    if low.size:
        worst = low[np.argmin(voltages[low])]
        raise MeasureError(
            f"pin IOUT{worst} at {voltages[worst]:.3f} V, under the {floor} V compliance floor")
