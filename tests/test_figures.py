# =============================================================================
# test_figures.py   Known answers for the figure functions
# =============================================================================

import numpy as np
import pytest

from measure import figures
from measure.table import MeasureError

# -----------------------------------------------------------------------------
# Matching and drift
# -----------------------------------------------------------------------------


def test_deviation_from_mean():
    currents = [10.0] * 7 + [10.8]
    deviation = figures.deviation_from_mean_pct(currents)
    assert deviation[7] == pytest.approx(100 * 0.7 / 10.1)
    assert deviation[0] == pytest.approx(-100 * 0.1 / 10.1)
    assert deviation.sum() == pytest.approx(0, abs=1e-12)


def test_deviation_needs_positive_mean():
    with pytest.raises(MeasureError):
        figures.deviation_from_mean_pct([0.0] * 8)
    with pytest.raises(MeasureError):
        figures.deviation_from_mean_pct([])


def _bowed(temps, cold, hot):
    return np.where(temps < 27, 10 * (1 - cold * (temps - 27) ** 2),
                    10 * (1 - hot * (temps - 27) ** 2))


def test_drift_is_largest_absolute_departure_either_end():
    temps = np.arange(-40.0, 106.0, 1.0)
    hot_worst = _bowed(temps, 1e-6, 1e-6)
    assert figures.drift_pct(temps, hot_worst) == pytest.approx(0.6084)
    cold_worst = _bowed(temps, 2e-6, 0.5e-6)
    assert figures.drift_pct(temps, cold_worst) == pytest.approx(0.8978)
    assert figures.drift_pct(temps, 20 - cold_worst) == pytest.approx(0.8978)


def test_drift_needs_27_on_the_grid():
    temps = np.arange(-40.0, 106.0, 5.0)
    with pytest.raises(MeasureError):
        figures.drift_pct(temps, np.ones_like(temps))


# -----------------------------------------------------------------------------
# Settling and edges
# -----------------------------------------------------------------------------


def test_settling_of_an_exponential():
    time = np.linspace(0, 40e-6, 40001)
    start = 2e-6
    wave = np.where(time < start, 0.0, 10e-6 * (1 - np.exp(-(time - start) / 1e-6)))
    settle = figures.settling_time(time, wave, start)
    assert settle == pytest.approx(np.log(100) * 1e-6, rel=2e-3)


def test_settling_takes_the_last_exit_of_a_ringing_wave():
    time = np.linspace(0, 40e-6, 40001)
    wave = 10e-6 * (1 + 0.05 * np.exp(-time / 2e-6) * np.cos(2 * np.pi * time / 1e-6))
    settle = figures.settling_time(time, wave, 0.0)
    assert 2e-6 * np.log(5) - 1e-6 < settle <= 2e-6 * np.log(5)


def test_settling_fails_on_a_record_that_has_not_settled():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        figures.settling_time(time, 1 - np.exp(-time / 5e-6), 0.0)
    with pytest.raises(MeasureError):
        figures.settling_time(time, np.ones_like(time), 20e-6)


def test_crossing_time_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([1.8, 1.8, 0.0, 0.0])
    assert figures.crossing_time(time, wave, 0.9, rising=False) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        figures.crossing_time(time, wave, 0.9, rising=True)


def test_settled_value_is_the_mean_of_a_still_tail():
    time = np.linspace(0, 60e-6, 601)
    ringing = 10e-6 + 5e-9 * (-1.0) ** np.arange(601)
    assert figures.settled_value(time, ringing, 20e-9) == pytest.approx(10e-6, rel=1e-3)
    with pytest.raises(MeasureError, match="not settled"):
        figures.settled_value(time, 10e-6 * (1 - np.exp(-time / 20e-6)), 20e-9)
    with pytest.raises(MeasureError, match="fewer than two"):
        figures.settled_value(time[:1], ringing[:1], 20e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_output_check_names_the_worst_output(order):
    settled = np.full(8, 10e-6)
    low = np.full(8, 10e-6)
    low[[2, 5]] = [6.5e-6, 3e-6][::order]
    worst = 5 if order == 1 else 2
    with pytest.raises(MeasureError, match=f"IOUT{worst}: .* outside 7 to 13 uA"):
        figures.check_outputs(low, settled, 0.01)
    high = np.full(8, 10e-6)
    high[[1, 6]] = [13.5e-6, 20e-6][::order]
    worst = 6 if order == 1 else 1
    with pytest.raises(MeasureError, match=f"IOUT{worst}: "):
        figures.check_outputs(high, settled, 0.01)
    apart = np.full(8, 10e-6)
    apart[[0, 7]] = [10.2e-6, 9.5e-6][::order]
    worst = 7 if order == 1 else 0
    with pytest.raises(MeasureError, match=f"IOUT{worst}: .* settled power-up"):
        figures.check_outputs(apart, settled, 0.01)


def test_output_check_edges():
    settled = np.full(8, 10e-6)
    figures.check_outputs(np.full(8, 10.09e-6), settled, 0.01)
    figures.check_outputs(np.full(8, 9.91e-6), settled, 0.01)
    with pytest.raises(MeasureError):
        figures.check_outputs(np.full(8, 10.11e-6), settled, 0.01)
    with pytest.raises(MeasureError):
        figures.check_outputs(np.full(8, 9.89e-6), settled, 0.01)
    with pytest.raises(MeasureError, match="not positive"):
        figures.check_outputs(np.full(8, 10e-6), -settled, 0.01)
    with pytest.raises(MeasureError, match="differ in number"):
        figures.check_outputs(np.full(7, 10e-6), settled, 0.01)


# -----------------------------------------------------------------------------
# Equilibria
# -----------------------------------------------------------------------------


def test_zeros_by_sign_change():
    scale = np.arange(7.0)
    signal = np.array([-1.0, -1.0, 3.0, 1.0, -3.0, -1.0, 4.0])
    found = figures.zeros(scale, signal, 10 * scale)
    assert [x for x, _ in found] == pytest.approx([1.25, 3.25, 5.2])
    assert [y for _, y in found] == pytest.approx([12.5, 32.5, 52.0])
    assert figures.zeros(scale, -signal, scale) == figures.zeros(scale, signal, scale)


@pytest.mark.parametrize("signal, places", [
    ([-1.0, 0.0, 1.0, 2.0], [1.0]),
    ([-1.0, 0.0, 0.0, 1.0], [1.5]),
    ([1.0, 0.0, 1.0, 2.0], [1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0]),
    ([1.0, 2.0, -2.0, 0.0], [1.5, 3.0]),
    ([1.0, 2.0, 3.0, 4.0], []),
])
def test_zeros_count_a_sample_at_zero_once(signal, places):
    scale = np.arange(4.0)
    assert [x for x, _ in figures.zeros(scale, np.array(signal), scale)] == pytest.approx(places)


def test_sweep_direction():
    figures.check_sweep([1.8, 1.0, 0.0], falling=True)
    figures.check_sweep([0.0, 1.0, 1.8], falling=False)
    for scale, falling in [([0.0, 1.0, 1.8], True), ([1.8, 1.0, 0.0], False),
                           ([1.8, 1.8, 0.0], True), ([1.8, 0.5, 1.0, 0.0], True),
                           ([1.8], True), ([], True), ([1.8, np.nan, 0.0], True)]:
        with pytest.raises(MeasureError):
            figures.check_sweep(scale, falling=falling)


# -----------------------------------------------------------------------------
# Noise by device
# -----------------------------------------------------------------------------


def test_noise_device_named_like_a_part_keeps_its_own_sources():
    sources = {"onoise_rs": 3e-12, "onoise_rs_thermal": 3e-12,
               "onoise.m1": 4e-12, "onoise.m1.id": 4e-12, "onoise.m1.unknown": 0.0}
    devices = figures.noise_by_device(sources, 5e-12)
    assert devices == pytest.approx({"rs": 3e-12, "m1": 4e-12})


def test_noise_device_without_a_total_adds_its_parts():
    sources = {"onoise_r1_thermal": 3e-12, "onoise_r1_1overf": 4e-12}
    assert figures.noise_by_device(sources, 5e-12) == pytest.approx({"r1": 5e-12})
    with pytest.raises(MeasureError, match="devices add to"):
        figures.noise_by_device(sources, 7e-12)
    with pytest.raises(MeasureError, match="no noise vector"):
        figures.noise_by_device({}, 7e-12)


# -----------------------------------------------------------------------------
# Supply sensitivity
# -----------------------------------------------------------------------------


def test_sensitivity_db():
    value = figures.sensitivity_db(np.array([1e-7 + 0j]), 10e-6, 1.8)[0]
    assert value == pytest.approx(20 * np.log10(0.018))
    assert figures.sensitivity_db(np.array([-1e-7j]), 10e-6, 1.8)[0] == pytest.approx(value)


@pytest.mark.parametrize("values", [[-40.0, -30.0, -50.0], [-30.0, -40.0, -50.0]])
def test_worst_in_band_either_order(values):
    freq = np.array([1e3, 1e5, 1e6])
    assert figures.worst_in_band(freq, values, 1e5) == -30.0


def test_worst_in_band_edges():
    freq = np.array([1e3, 1e5, 1e6])
    assert figures.worst_in_band(freq, [-60.0, -50.0, -10.0], 1e5) == -50.0
    assert figures.worst_in_band(freq, [-60.0, -50.0, -10.0], 1e6) == -10.0
    with pytest.raises(MeasureError):
        figures.worst_in_band(freq, [-60.0, -50.0, -10.0], 1e8)


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------


def test_double_injection_recovers_loaded_gain():
    gain, source, load = 100.0, 10e3, 10e3
    voltage_ratio = gain + source / load
    current_ratio = (gain + 1) * load / source
    result = figures.loop_gain(np.array([voltage_ratio]), np.array([current_ratio]))
    assert result[0] == pytest.approx(gain * load / (source + load))


def _two_pole(freq):
    return 1000.0 / (1 + 1j * freq / 1e3) / (1 + 1j * freq / 1e6)


def test_phase_margin_of_two_poles():
    freq = np.logspace(0, 9, 2001)
    margin, crossover = figures.phase_margin(freq, _two_pole(freq))
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(x * 1e6, rel=2e-3)
    expected = 180 - np.degrees(np.arctan(x * 1e3) + np.arctan(x))
    assert margin == pytest.approx(expected, abs=0.1)


def test_phase_margin_of_a_right_half_plane_pole():
    # |T| falls as for two poles, but the pole at 1 kHz lies in the right
    # half plane, so the phase climbs to nearly +90 degrees at the crossover
    freq = np.logspace(0, 9, 2001)
    s = 1j * freq
    gain = 1e3 / ((1 - s / 1e3) * (1 + s / 1e6))
    margin, crossover = figures.phase_margin(freq, gain)
    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(x * 1e6, rel=2e-3)
    lead = np.degrees(np.arctan(x * 1e3) - np.arctan(x))
    assert margin == pytest.approx(180 + lead - 360, abs=0.1)
    assert margin < 0


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(0, 9, 201)
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, -_two_pole(freq))


def test_phase_margin_needs_a_crossing():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, _two_pole(freq))
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, 0.5 * np.ones_like(freq))


# -----------------------------------------------------------------------------
# Compliance guard
# -----------------------------------------------------------------------------


def test_pin_guard():
    figures.check_pins([0.8] * 8)
    with pytest.raises(MeasureError, match="IOUT7"):
        figures.check_pins([0.8] * 7 + [0.45])
    with pytest.raises(MeasureError, match="IOUT0"):
        figures.check_pins([0.3] + [0.8] * 6 + [0.45])
