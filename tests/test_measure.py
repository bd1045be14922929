import math

import numpy as np
import pytest
from scipy.optimize import brentq

from coupledecap.measure import (
    NoEvent,
    ceff_curve,
    ceff_from_impedance,
    ceff_from_ripple,
    crossing_time,
    crossing_times,
    damping_ratio,
    first_droop,
    first_inductive,
    impedance,
    least_conductance,
    peak_impedance,
    phase_margin,
    phasor,
    reduction_db,
    reduction_pct,
    response_at,
    settle_time,
    worst,
)

F_RING = 145e6
ZETA = 0.022


def uneven_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(1.2 * stop / step) + 10) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def log_grid(start, stop, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def capacitor(freq, farads):
    return 1 / (2j * math.pi * freq * farads)


def ring(t, t_step, polarity, zeta=ZETA, f_ring=F_RING, offset=1.6e-3, amplitude=8e-3, v0=1.2):
    """Second-order load-step response: a droop (polarity +1) or a bump (-1) that settles offset away from v0."""
    tau = np.clip(t - t_step, 0, None)
    damped = 2 * math.pi * f_ring
    sigma = zeta * damped / math.sqrt(1 - zeta**2)
    decay = np.exp(-sigma * tau)
    step = 1 - decay * (np.cos(damped * tau) + sigma / damped * np.sin(damped * tau))
    return v0 - polarity * (offset * step + amplitude * decay * np.sin(damped * tau))


# IMPEDANCE

def test_impedance_divides_voltage_by_current():
    v = np.array([1 + 1j, 2.0])
    i = np.array([1j, 4.0])
    assert np.allclose(impedance(v, i), [1 - 1j, 0.5])


@pytest.mark.parametrize("v, i", [([], []), ([1, 2], [1]), ([1, np.nan], [1, 1]), ([1, 2], [1, 0])])
def test_impedance_rejects_bad_input(v, i):
    with pytest.raises(ValueError):
        impedance(v, i)


@pytest.mark.parametrize("farads", [20e-12, 40e-12])
def test_ceff_of_ideal_capacitor(farads):
    freq = log_grid(1e6, 1e9)
    z = capacitor(freq, farads)
    assert ceff_from_impedance(freq, z, freq[17]) == pytest.approx(farads, rel=1e-9)
    assert ceff_from_impedance(freq, z, 123e6) == pytest.approx(farads, rel=5e-3)


def test_ceff_ignores_series_resistance():
    freq = log_grid(1e6, 1e9)
    z = 5.0 + capacitor(freq, 20e-12)
    assert ceff_from_impedance(freq, z, 100e6) == pytest.approx(20e-12, rel=1e-9)


def test_ceff_interpolates_in_log_frequency():
    freq = np.array([1e6, 1e8])
    z = -1j * np.array([1000.0, 1200.0])
    expected = 1 / (2 * math.pi * 1e7 * 1100.0)
    assert ceff_from_impedance(freq, z, 1e7) == pytest.approx(expected, rel=1e-12)


def test_ceff_of_inductor_is_negative():
    freq = log_grid(1e6, 1e9)
    z = 2j * math.pi * freq * 1e-9
    assert ceff_from_impedance(freq, z, 100e6) < 0


@pytest.mark.parametrize(
    "freq, z, f_hz",
    [
        ([], [], 1e6),
        ([1e6, 1e7], [-1j], 2e6),
        ([1e6, 1e7], [-1j, np.nan], 2e6),
        ([1e6, 1e7], [-1j, -2j], 5e5),
        ([1e6, 1e7], [-1j, -2j], 2e7),
        ([1e7, 1e6], [-1j, -2j], 2e6),
        ([1e6, 1e7], [-1j, -2j], np.nan),
        ([1e6, 1e7], [1.0, 2.0], 2e6),
    ],
)
def test_ceff_rejects_bad_input(freq, z, f_hz):
    with pytest.raises(ValueError):
        ceff_from_impedance(freq, z, f_hz)


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], (3.0, 2e6)), ([2.0, 1.0, 3.0], (3.0, 3e6))])
def test_peak_impedance_picks_largest(values, expected):
    assert peak_impedance([1e6, 2e6, 3e6], values) == expected


def test_peak_impedance_of_resonance():
    freq = log_grid(1e6, 1e10, 200)
    s = 2j * math.pi * freq
    z = 1 / (1 / 0.8 + 1 / (s * 1e-9) + s * 100e-12)
    peak, f_peak = peak_impedance(freq, np.abs(z))
    assert peak == pytest.approx(0.8, rel=1e-3)
    assert f_peak == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 100e-12)), rel=0.01)


@pytest.mark.parametrize(
    "freq, zmag",
    [([], []), ([1e6, 2e6], [1.0]), ([1e6, 2e6], [1.0, np.inf]), ([1e6, 2e6], [1.0, -1.0]), ([1e6, 2e6], [1j, 1.0])],
)
def test_peak_impedance_rejects_bad_input(freq, zmag):
    with pytest.raises(ValueError):
        peak_impedance(freq, zmag)


def test_reduction_db():
    assert reduction_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert reduction_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    for bad in [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (np.nan, 1.0)]:
        with pytest.raises(ValueError):
            reduction_db(*bad)


# RIPPLE

def test_phasor_of_cosine():
    t = uneven_grid(50e-9, 40e-12)
    f = 100e6
    x = 0.7 + 0.3 * np.cos(2 * math.pi * f * t + 0.7) + 0.05 * np.cos(2 * math.pi * 3 * f * t)
    assert phasor(t, x, f, 3e-9) == pytest.approx(0.3 * np.exp(0.7j), abs=1e-4)


def test_phasor_of_sine_lags():
    t = uneven_grid(50e-9, 40e-12)
    f = 100e6
    x = 0.3 * np.sin(2 * math.pi * f * t)
    assert phasor(t, x, f, 0.0) == pytest.approx(-0.3j, abs=1e-4)


def test_phasor_needs_one_period():
    t = np.linspace(0, 50e-9, 2001)
    x = np.cos(2 * math.pi * 100e6 * t)
    assert abs(phasor(t, x, 100e6, 40e-9)) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(ValueError, match="less than one period"):
        phasor(t, x, 100e6, 40.5e-9)


@pytest.mark.parametrize(
    "t, x, f_hz, t_start",
    [
        ([], [], 1e6, 0.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 1.0, 0.0),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 1.0, 0.0),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 1.0, 0.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 0.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, -1.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, 2.0),
    ],
)
def test_phasor_rejects_bad_input(t, x, f_hz, t_start):
    with pytest.raises(ValueError):
        phasor(t, x, f_hz, t_start)


def capacitor_ripple(farads, sign=1.0):
    t = uneven_grid(60e-9, 30e-12)
    w = 2 * math.pi * 100e6
    v = 1.2 + 0.01 * np.cos(w * t)
    i_in = sign * farads * -0.01 * w * np.sin(w * t) + 2e-3
    return t, v, i_in


@pytest.mark.parametrize("farads", [20e-12, 40e-12])
def test_ceff_from_ripple_of_ideal_capacitor(farads):
    t, v, i_in = capacitor_ripple(farads)
    assert ceff_from_ripple(t, v, i_in, 100e6, 10e-9) == pytest.approx(farads, rel=1e-3)


def test_ceff_from_ripple_rejects_swapped_current():
    t, v, i_in = capacitor_ripple(20e-12, sign=-1.0)
    assert ceff_from_ripple(t, v, i_in, 100e6, 10e-9) == pytest.approx(-20e-12, rel=1e-3)


def test_ceff_from_ripple_rejects_bad_input():
    t, v, i_in = capacitor_ripple(20e-12)
    with pytest.raises(ValueError):
        ceff_from_ripple(t, v, i_in[:-1], 100e6, 10e-9)
    with pytest.raises(ValueError):
        ceff_from_ripple(t, v, np.zeros_like(t), 100e6, 10e-9)
    with pytest.raises(ValueError):
        ceff_from_ripple(t, v, i_in, 100e6, 55e-9)


# LOAD STEP

def droop(t, t_step, depth, tau=2e-9, level=1.2):
    tau_after = np.clip(t - t_step, 0, None)
    return level - depth * (tau_after / tau) * np.exp(1 - tau_after / tau)


def test_first_droop_depth_and_time():
    t = uneven_grid(40e-9, 20e-12)
    v = droop(t, 10e-9, 0.05)
    v[t < 10e-9] += 1e-3 * np.sin(2 * math.pi * 1e9 * t[t < 10e-9])
    depth, t_min = first_droop(t, v, 10e-9)
    assert depth == pytest.approx(0.05, rel=2e-3)
    assert t_min == pytest.approx(12e-9, abs=0.1e-9)


def test_first_droop_level_is_mean_before_step():
    t = np.linspace(0, 40e-9, 4001)
    v = droop(t, 10e-9, 0.05)
    v[t < 5e-9] = 1.0
    depth, _ = first_droop(t, v, 10e-9)
    assert depth == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.02, 0.06), (0.06, 0.02)])
def test_first_droop_takes_first_minimum(first, second):
    t = np.linspace(0, 100e-9, 10001)
    v = droop(t, 10e-9, first) + droop(t, 40e-9, second, tau=5e-9) - 1.2
    depth, t_min = first_droop(t, v, 10e-9)
    assert depth == pytest.approx(first, rel=5e-3)
    assert t_min == pytest.approx(12e-9, abs=0.1e-9)


def test_first_droop_needs_a_droop():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(NoEvent):
        first_droop(t, droop(t, 10e-9, 0.001), 10e-9)
    with pytest.raises(NoEvent):
        first_droop(t, 2.4 - droop(t, 10e-9, 0.05), 10e-9)
    with pytest.raises(NoEvent):
        first_droop(t, np.where(t > 10e-9, 1.2 - (t - 10e-9) * 1e6, 1.2), 10e-9)


def test_first_droop_rejects_bad_input():
    t = np.linspace(0, 40e-9, 4001)
    v = droop(t, 10e-9, 0.05)
    garbled = np.where(t > 20e-9, np.nan, v)
    for args in [(t, v, 0.5e-9), (t, v, 50e-9), (t, v[:-1], 10e-9), (t[:0], v[:0], 10e-9), (t, garbled, 10e-9)]:
        with pytest.raises(ValueError):
            first_droop(*args)


def test_reduction_pct():
    assert reduction_pct(100.0, 60.0) == pytest.approx(40.0)
    assert reduction_pct(60.0, 100.0) == pytest.approx(-66.667, abs=1e-3)
    for bad in [(0.0, 1.0), (1.0, np.nan)]:
        with pytest.raises(ValueError):
            reduction_pct(*bad)


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("hint", [None, F_RING])
def test_damping_ratio_of_second_order_ring(polarity, hint):
    t = uneven_grid(160e-9, 25e-12, seed=polarity + 2)
    v = ring(t, 10e-9, polarity)
    assert damping_ratio(t, v, 10e-9, f_ring_hint=hint) == pytest.approx(ZETA, abs=0.002)


@pytest.mark.parametrize("zeta", [0.011, 0.044])
def test_damping_ratio_scales(zeta):
    t = uneven_grid(160e-9, 25e-12)
    assert damping_ratio(t, ring(t, 10e-9, 1, zeta=zeta), 10e-9) == pytest.approx(zeta, rel=0.1)


def test_half_cycle_against_level_before_step_reads_high():
    t = uneven_grid(160e-9, 25e-12)
    v = ring(t, 10e-9, 1)
    after = t > 10e-9
    first = np.argmin(np.where(after, v, np.inf))
    next_half = (t > t[first]) & (t < t[first] + 1 / F_RING)
    overshoot = np.max(v[next_half])
    decrement = math.log((1.2 - v[first]) / (overshoot - 1.2))
    half_cycle = decrement / math.sqrt(math.pi**2 + decrement**2)
    assert half_cycle > 0.03
    assert damping_ratio(t, v, 10e-9) < 0.024


def test_damping_ratio_below_noise_floor():
    t = uneven_grid(160e-9, 25e-12)
    v = ring(t, 10e-9, 1, zeta=0.645, offset=0.0, amplitude=1e-3)
    with pytest.raises(NoEvent, match="noise floor"):
        damping_ratio(t, v, 10e-9, f_ring_hint=F_RING)
    with pytest.raises(NoEvent):
        damping_ratio(t, v, 10e-9)
    assert damping_ratio(t, v, 10e-9, noise_floor=1e-6) == pytest.approx(0.645, abs=0.02)
    quiet = ring(t, 10e-9, 1, offset=0.0, amplitude=5e-6)
    with pytest.raises(NoEvent):
        damping_ratio(t, quiet, 10e-9)
    assert damping_ratio(t, quiet, 10e-9, noise_floor=1e-7) == pytest.approx(ZETA, abs=0.002)


def test_damping_ratio_without_ring():
    t = uneven_grid(160e-9, 25e-12)
    v = 1.2 - 0.01 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / 5e-9))
    with pytest.raises(NoEvent):
        damping_ratio(t, v, 10e-9)
    with pytest.raises(NoEvent):
        damping_ratio(t, np.full_like(t, 1.2), 10e-9)


def test_damping_ratio_rejects_bad_input():
    t = uneven_grid(160e-9, 25e-12)
    v = ring(t, 10e-9, 1)
    with pytest.raises(ValueError):
        damping_ratio(t, v[:-1], 10e-9)
    with pytest.raises(ValueError):
        damping_ratio(t, v, 170e-9)
    with pytest.raises(ValueError):
        damping_ratio(t, v, 150e-9)
    with pytest.raises(ValueError):
        damping_ratio(t, v, 10e-9, f_ring_hint=0.0)
    with pytest.raises(ValueError):
        damping_ratio(t, np.where(t > 50e-9, np.nan, v), 10e-9)


# TIMING

def test_settle_time_of_exponential():
    t = uneven_grid(100e-9, 20e-12)
    tau = 5e-9
    v = np.where(t < 20e-9, 0.0, 1 - np.exp(-(t - 20e-9) / tau))
    assert settle_time(t, v, 20e-9, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert settle_time(t, 2 - v, 20e-9, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_last_exit():
    t = np.linspace(0, 100e-9, 10001)
    v = 1 + 0.1 * np.exp(-t / 10e-9) * np.cos(2 * math.pi * 100e6 * t)
    settled = settle_time(t, v, 0.0, 1.0, 0.01)
    after = t > settled + 1e-12
    assert np.all(np.abs(v[after] - 1) <= 0.01)
    assert 15e-9 < settled < 23e-9


def test_settle_time_already_settled():
    t = np.linspace(0, 10e-9, 101)
    assert settle_time(t, np.full_like(t, 1.0), 2e-9, 1.0, 0.01) == 0.0


def test_settle_time_never_settles():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(NoEvent):
        settle_time(t, 1 - np.exp(-t / 50e-9), 0.0, 1.0, 0.01)


def test_settle_time_rejects_bad_input():
    t = np.linspace(0, 10e-9, 101)
    v = np.ones_like(t)
    cases = [(t, v, 20e-9, 1.0, 0.01), (t, v, 0.0, 1.0, 0.0), (t, v[:-1], 0.0, 1.0, 0.01), (t, v, 0.0, np.nan, 0.01)]
    for args in cases:
        with pytest.raises(ValueError):
            settle_time(*args)


def test_crossing_time_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert crossing_time(t, v, 0.5, "rise") == pytest.approx(0.5)
    assert crossing_time(t, v, 0.5, "fall") == pytest.approx(2.5)
    assert crossing_time(t, v, 0.5, "rise", after=1.0) == pytest.approx(3.5)
    assert crossing_time(t, v, 0.25, "fall") == pytest.approx(2.75)


def test_crossing_time_without_crossing():
    t = np.linspace(0, 1, 11)
    with pytest.raises(NoEvent):
        crossing_time(t, 1 - t, 0.5, "rise")
    with pytest.raises(NoEvent):
        crossing_time(t, t, 0.5, "fall")
    with pytest.raises(NoEvent):
        crossing_time(t, t, 0.5, "rise", after=0.6)


def test_crossing_time_rejects_bad_input():
    t = np.linspace(0, 1, 11)
    cases = [((t, t, 0.5), {"edge": "up"}), ((t, t[:-1], 0.5), {}), ((t, t, 0.5), {"after": 1.0}), ((t, t, np.nan), {})]
    for args, kwargs in cases:
        with pytest.raises(ValueError):
            crossing_time(*args, **kwargs)


# LOOP

def pole_loop(freq, dc_gain, poles):
    s = 1j * np.asarray(freq)
    loop = dc_gain * np.ones_like(s)
    for pole in poles:
        loop = loop / (1 + s / pole)
    return loop


def exact_margin(dc_gain, poles):
    def log_gain(log_freq):
        return math.log(abs(pole_loop([math.exp(log_freq)], dc_gain, poles)[0]))

    f_cross = math.exp(brentq(log_gain, math.log(1e3), math.log(1e10)))
    return 180 - sum(math.degrees(math.atan(f_cross / pole)) for pole in poles), f_cross


def test_phase_margin_of_two_pole_loop():
    freq = log_grid(1e3, 1e10, 40)
    pm, f_cross = phase_margin(freq, pole_loop(freq, 1000.0, (1e5, 50e6)))
    expected_pm, expected_f = exact_margin(1000.0, (1e5, 50e6))
    assert 30 < expected_pm < 60
    assert f_cross == pytest.approx(expected_f, rel=0.01)
    assert pm == pytest.approx(expected_pm, abs=0.5)


def test_phase_margin_unwraps_past_180_degrees():
    freq = log_grid(1e3, 1e10, 40)
    pm, _ = phase_margin(freq, pole_loop(freq, 1000.0, (1e5, 1e6, 2e6)))
    expected_pm, _ = exact_margin(1000.0, (1e5, 1e6, 2e6))
    assert expected_pm < -30
    assert pm == pytest.approx(expected_pm, abs=0.5)


def test_phase_margin_takes_falling_crossing():
    freq = log_grid(1e3, 1e10, 40)
    loop = 0.5 * (1 + 1j * freq / 1e5) * pole_loop(freq, 1.0, (1e7, 1e8))
    pm, f_cross = phase_margin(freq, loop)
    assert f_cross > 1e7
    assert abs(0.5 * (1 + 1j * f_cross / 1e5) * pole_loop([f_cross], 1.0, (1e7, 1e8))[0]) == pytest.approx(1, abs=0.01)


def test_phase_margin_without_crossover():
    freq = log_grid(1e3, 1e10)
    with pytest.raises(NoEvent):
        phase_margin(freq, pole_loop(freq, 0.5, (1e5,)))
    with pytest.raises(NoEvent):
        phase_margin(freq, pole_loop(freq, 1e9, (1e5,)))


def test_phase_margin_rejects_bad_input():
    freq = log_grid(1e3, 1e10)
    loop = pole_loop(freq, 1000.0, (1e5,))
    for args in [(freq[:-1], loop), (freq, np.where(freq > 1e6, np.nan, loop)), (freq[::-1], loop), ([], [])]:
        with pytest.raises(ValueError):
            phase_margin(*args)


# CORNERS

def test_worst_in_both_orders():
    assert worst([1.0, 2.0], "min") == 1.0
    assert worst([2.0, 1.0], "min") == 1.0
    assert worst([1.0, 2.0], "max") == 2.0
    assert worst([2.0, 1.0], "max") == 2.0
    assert worst([-3.0, 5.0, 0.5]) == -3.0


@pytest.mark.parametrize("values, kind", [([], "min"), ([1.0, np.nan], "max"), ([1.0], "mean"), (["a"], "min")])
def test_worst_rejects_bad_input(values, kind):
    with pytest.raises(ValueError):
        worst(values, kind)


# PORT

def test_least_conductance_of_rc_port():
    freq = np.logspace(3, 10, 141)
    w = 2 * np.pi * freq
    z = 50 + 1 / (1j * w * 20e-12)
    conductance, f_least = least_conductance(freq, z)
    assert f_least == pytest.approx(1e3)
    assert conductance == pytest.approx((1 / z).real[0], rel=1e-9)
    assert conductance > 0


def test_least_conductance_finds_negative_in_both_orders():
    freq = np.array([1e6, 1e7, 1e8, 1e9])
    for z in ([1 - 1j, -50 - 10j, 2 - 1j, 3 - 2j], [3 - 2j, 2 - 1j, -50 - 10j, 1 - 1j]):
        conductance, f_least = least_conductance(freq, np.array(z))
        assert conductance < 0
        assert f_least == freq[list(z).index(-50 - 10j)]


def test_first_inductive_of_series_lc():
    freq = np.logspace(6, 10, 401)
    w = 2 * np.pi * freq
    z = 0.1 + 1j * w * 1e-9 + 1 / (1j * w * 100e-12)
    f_turn = 1 / (2 * np.pi * np.sqrt(1e-9 * 100e-12))
    assert first_inductive(freq, z) == pytest.approx(f_turn, rel=1e-3)


def test_first_inductive_stays_capacitive():
    freq = np.logspace(6, 10, 41)
    with pytest.raises(NoEvent):
        first_inductive(freq, 1 / (1j * 2 * np.pi * freq * 1e-12))


def test_first_inductive_rejects_inductive_start():
    freq = np.logspace(6, 10, 41)
    with pytest.raises(ValueError):
        first_inductive(freq, 1j * 2 * np.pi * freq * 1e-9)


def test_crossing_times_counts_every_edge():
    t = np.linspace(0, 10, 10001)
    v = np.sin(2 * np.pi * 0.5 * t)
    assert crossing_times(t, v, 0.0, "rise") == pytest.approx([2, 4, 6, 8], abs=1e-3)
    assert crossing_times(t, v, 0.0, "fall") == pytest.approx([1, 3, 5, 7, 9], abs=1e-3)
    assert crossing_times(t, v, 2.0, "rise") == []


# RESPONSE AT A FREQUENCY

def test_response_at_interpolates_in_log_frequency():
    freq = np.logspace(6, 9, 31)
    values = np.log10(freq) * (1 + 1j)
    assert response_at(freq, values, 150e6) == pytest.approx(math.log10(150e6) * (1 + 1j), rel=1e-9)


def test_response_at_refuses_outside_the_sweep_and_a_bad_grid():
    freq = np.logspace(6, 9, 31)
    with pytest.raises(ValueError, match="outside"):
        response_at(freq, freq.astype(complex), 5e9)
    with pytest.raises(ValueError):
        response_at(freq[::-1], freq.astype(complex), 150e6)
    with pytest.raises(ValueError):
        response_at(freq, freq[:-1].astype(complex), 150e6)


def test_ceff_curve_of_a_capacitor_and_an_inductor():
    freq = np.logspace(6, 9, 31)
    capacitor = 1 / (2j * np.pi * freq * 20e-12) + 0.5
    assert ceff_curve(freq, capacitor) == pytest.approx(np.full(31, 20e-12), rel=1e-9)
    inductor = 2j * np.pi * freq * 1e-9
    assert np.all(ceff_curve(freq, inductor) < 0)


def test_ceff_curve_refuses_a_resistor_and_a_short_sweep():
    freq = np.logspace(6, 9, 31)
    with pytest.raises(ValueError, match="Im Z is zero"):
        ceff_curve(freq, np.full(31, 1.0 + 0j))
    with pytest.raises(ValueError):
        ceff_curve(freq, np.full(30, 1j))
