import math

import numpy as np


class NoEvent(ValueError):
    """The waveform holds no instance of the measured event."""


# INPUT CHECKS

def _array(name, values, minimum=2, kind=float):
    array = np.asarray(values)
    if kind is float and np.iscomplexobj(array):
        raise ValueError(f"{name} must be real")
    try:
        array = array.astype(kind)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _real(name, values, minimum=2):
    return _array(name, values, minimum)


def _complex(name, values, minimum=2):
    return _array(name, values, minimum, complex)


def _scale(name, values, minimum=2):
    array = _real(name, values, minimum)
    if not np.all(np.diff(array) > 0):
        raise ValueError(f"{name} must increase strictly")
    return array


def _frequencies(name, values, minimum=2):
    array = _scale(name, values, minimum)
    if array[0] <= 0:
        raise ValueError(f"{name} must be positive")
    return array


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        raise ValueError(f"unequal lengths: {lengths}")


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a real number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _inside(name, value, scale, end_allowed=True):
    value = _number(name, value)
    if not scale[0] <= value <= scale[-1] or (value == scale[-1] and not end_allowed):
        raise ValueError(f"{name} = {value:g} lies outside the data ({scale[0]:g} to {scale[-1]:g})")
    return value


# IMPEDANCE

def impedance(v, i):
    """Complex impedance v / i of two complex arrays on one frequency grid."""
    v = _complex("v", v, 1)
    i = _complex("i", i, 1)
    _same_length(v=v, i=i)
    if np.any(i == 0):
        raise ValueError("i is zero at some frequency")
    return v / i


def response_at(freq_hz, values, f_hz):
    """A complex response at f_hz, interpolated linearly in log frequency."""
    freq_hz = _frequencies("freq_hz", freq_hz)
    values = _complex("values", values)
    _same_length(freq_hz=freq_hz, values=values)
    position = math.log(_inside("f_hz", f_hz, freq_hz))
    grid = np.log(freq_hz)
    return complex(np.interp(position, grid, values.real), np.interp(position, grid, values.imag))


def ceff_from_impedance(freq_hz, z, f_hz):
    """Effective capacitance -1/(2 pi f Im Z) in farads at f_hz.

    Z is interpolated linearly in log frequency. An inductive port gives a
    negative value.
    """
    reactance = response_at(freq_hz, z, f_hz).imag
    if reactance == 0:
        raise ValueError(f"Im Z is zero at {f_hz:g} Hz")
    return -1.0 / (2 * math.pi * f_hz * reactance)


def ceff_curve(freq_hz, z):
    """Effective capacitance -1/(2 pi f Im Z) in farads at every point of a sweep."""
    freq_hz = _frequencies("freq_hz", freq_hz)
    z = _complex("z", z)
    _same_length(freq_hz=freq_hz, z=z)
    if np.any(z.imag == 0):
        raise ValueError("Im Z is zero at some frequency")
    return -1.0 / (2 * math.pi * freq_hz * z.imag)


def least_conductance(freq_hz, z):
    """Smallest port conductance Re(1/Z) in siemens and its frequency, as (g_s, f_hz)."""
    freq_hz = _frequencies("freq_hz", freq_hz)
    z = _complex("z", z)
    _same_length(freq_hz=freq_hz, z=z)
    if np.any(z == 0):
        raise ValueError("z is zero at some frequency")
    conductance = (1 / z).real
    index = int(np.argmin(conductance))
    return float(conductance[index]), float(freq_hz[index])


def first_inductive(freq_hz, z):
    """First frequency at which Im Z turns from negative to zero or above, interpolated in log frequency.

    Raises NoEvent when the port stays capacitive over the whole sweep.
    """
    freq_hz = _frequencies("freq_hz", freq_hz)
    z = _complex("z", z)
    _same_length(freq_hz=freq_hz, z=z)
    if z.imag[0] >= 0:
        raise ValueError("the port is not capacitive at the lowest frequency")
    turns = np.flatnonzero((z.imag[:-1] < 0) & (z.imag[1:] >= 0))
    if turns.size == 0:
        raise NoEvent("the port stays capacitive over the whole sweep")
    index = int(turns[0])
    fraction = -z.imag[index] / (z.imag[index + 1] - z.imag[index])
    grid = np.log(freq_hz)
    return float(math.exp(grid[index] + fraction * (grid[index + 1] - grid[index])))


def peak_impedance(freq_hz, zmag):
    """Largest |Z| in ohms and the frequency of that sample, as (peak_ohm, f_peak_hz)."""
    freq_hz = _frequencies("freq_hz", freq_hz)
    zmag = _real("zmag", zmag)
    _same_length(freq_hz=freq_hz, zmag=zmag)
    if np.any(zmag < 0):
        raise ValueError("zmag must be a magnitude (not negative)")
    index = int(np.argmax(zmag))
    return float(zmag[index]), float(freq_hz[index])


def reduction_db(reference, reduced):
    """Reduction from reference to reduced in dB, 20 log10(reference / reduced)."""
    reference = _number("reference", reference, positive=True)
    reduced = _number("reduced", reduced, positive=True)
    return 20 * math.log10(reference / reduced)


# RIPPLE

def phasor(t, x, f_hz, t_start):
    """Complex amplitude of the fundamental at f_hz, so A cos(2 pi f t + p) gives A e^(jp).

    The largest whole number of periods from t_start to the end of the data is
    resampled uniformly (at least 64 points per period) and a single-bin DFT
    is taken. Time zero is the phase reference.
    """
    t = _scale("t", t)
    x = _real("x", x)
    _same_length(t=t, x=x)
    f_hz = _number("f_hz", f_hz, positive=True)
    t_start = _inside("t_start", t_start, t, end_allowed=False)

    period = 1.0 / f_hz
    periods = math.floor((t[-1] - t_start) / period + 1e-9)
    if periods < 1:
        raise ValueError(
            f"less than one period of {f_hz:g} Hz between t_start = {t_start:g} s and the end of the data"
        )
    t_stop = t_start + periods * period
    native = np.count_nonzero((t >= t_start) & (t <= t_stop))
    per_period = max(64, math.ceil(native / periods))
    count = periods * per_period

    grid = t_start + np.arange(count) * (period / per_period)
    samples = np.interp(grid, t, x)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * math.pi * f_hz * grid)))


def ceff_from_ripple(t, v, i_in, f_hz, t_start):
    """Effective capacitance -1/(w Im(V1/I1)) in farads from a transient ripple at f_hz.

    i_in is the current flowing into the port, so an ideal capacitor gives +C.
    An ngspice source current i(vsource) flows into the source's plus terminal,
    so a port fed by that source takes i_in = -i(vsource).
    """
    t = _scale("t", t)
    v = _real("v", v)
    i_in = _real("i_in", i_in)
    _same_length(t=t, v=v, i_in=i_in)

    voltage = phasor(t, v, f_hz, t_start)
    current = phasor(t, i_in, f_hz, t_start)
    if current == 0:
        raise ValueError(f"no current at {f_hz:g} Hz")
    reactance = (voltage / current).imag
    if reactance == 0:
        raise ValueError(f"Im Z is zero at {f_hz:g} Hz")
    return -1.0 / (2 * math.pi * float(f_hz) * reactance)


# LOAD STEP

def _mean(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / (2 * (stop - start)))


def _vertex(t, v, index):
    if index == 0 or index == len(t) - 1:
        return float(t[index]), float(v[index])
    span = t[index + 1] - t[index - 1]
    offsets = (t[index - 1:index + 2] - t[index]) / span
    a, b, c = np.polyfit(offsets, v[index - 1:index + 2], 2)
    if a == 0 or not offsets[0] <= -b / (2 * a) <= offsets[2]:
        return float(t[index]), float(v[index])
    return float(t[index] - b / (2 * a) * span), float(c - b * b / (4 * a))


def _turning_points(v, hysteresis):
    points = []
    trend = 0
    extreme = 0
    for index in range(1, len(v)):
        if trend == 0:
            if abs(v[index] - v[0]) > hysteresis:
                trend = 1 if v[index] > v[0] else -1
                extreme = index
        elif trend * (v[index] - v[extreme]) >= 0:
            extreme = index
        elif trend * (v[extreme] - v[index]) > hysteresis:
            points.append((extreme, trend))
            trend = -trend
            extreme = index
    return points


def first_droop(t, v, t_step):
    """Depth in volts and time of the first droop after a load step, as (depth_v, t_min).

    The level before the step is the mean of v over the 5 ns before t_step (or
    over the available time, at least 1 ns). The droop is read at the first
    local minimum once v has fallen more than 0.1 % below that level.
    """
    t = _scale("t", t)
    v = _real("v", v)
    _same_length(t=t, v=v)
    t_step = _inside("t_step", t_step, t, end_allowed=False)
    available = t_step - t[0]
    if available < 1e-9 * (1 - 1e-9):
        raise ValueError(f"need at least 1 ns before t_step, got {available:g} s")

    level = _mean(t, v, t_step - min(5e-9, available), t_step)
    after = np.flatnonzero(t > t_step)
    below = after[v[after] < level - 1e-3 * abs(level)]
    if below.size == 0:
        raise NoEvent(f"v never falls 0.1 % below its level before the step ({level:g} V)")
    index = int(below[0])
    while index + 1 < len(v) and v[index + 1] <= v[index]:
        index += 1
    if index == len(v) - 1:
        raise NoEvent("v is still falling at the end of the data")
    return float(level - v[index]), float(t[index])


def reduction_pct(reference, reduced):
    """Reduction from reference to reduced in percent, 100 (reference - reduced) / reference."""
    reference = _number("reference", reference, positive=True)
    reduced = _number("reduced", reduced)
    return 100 * (reference - reduced) / reference


def damping_ratio(t, v, t_step, f_ring_hint=None, noise_floor=10e-6):
    """Damping ratio of the ring that follows a load step at t_step.

    The first extreme after the step and the extreme of the same sign one ring
    period later are both taken as deviations x1, x2 from the settled level,
    and the logarithmic decrement d = ln(x1 / x2) gives d / sqrt(4 pi^2 + d^2).
    The step may first pull v down or push it up. The period is the spacing of
    the first two extremes of that sign (the minima of a droop), or comes from
    f_ring_hint when given. The settled level is the mean over the whole
    periods that fit in the second half of the record after the step. Swings
    smaller than noise_floor (in volts) are not taken as extremes, and NoEvent
    is raised when there is no ring or the second extreme is below noise_floor.
    """
    t = _scale("t", t)
    v = _real("v", v)
    _same_length(t=t, v=v)
    t_step = _inside("t_step", t_step, t, end_allowed=False)
    noise_floor = _number("noise_floor", noise_floor, positive=True)
    if f_ring_hint is not None:
        f_ring_hint = _number("f_ring_hint", f_ring_hint, positive=True)
    start = int(np.searchsorted(t, t_step))
    points = [(start + index, kind) for index, kind in _turning_points(v[start:], noise_floor)]
    if not points:
        raise NoEvent("no ring after the step")

    first, kind = points[0]
    t_first, v_first = _vertex(t, v, first)

    # RING PERIOD
    if f_ring_hint is None:
        same = [index for index, other in points[1:] if other == kind]
        if not same:
            raise NoEvent("no second extreme above the noise floor")
        period = t[same[0]] - t[first]
    else:
        period = 1.0 / f_ring_hint

    # SETTLED LEVEL
    periods = math.floor((t[-1] - t_step) / 2 / period)
    if periods < 1:
        raise ValueError("the record after the step is shorter than two ring periods")
    level = _mean(t, v, t[-1] - periods * period, t[-1])

    # SECOND EXTREME
    window = np.flatnonzero((t >= t_first + period / 2) & (t <= t_first + 1.5 * period))
    if window.size < 3:
        raise NoEvent("the record ends before the second extreme")
    second = int(window[np.argmax(kind * v[window])])
    if second in (window[0], window[-1]):
        raise NoEvent("no second extreme one ring period after the first")
    t_second, v_second = _vertex(t, v, second)

    x1 = kind * (v_first - level)
    x2 = kind * (v_second - level)
    if x1 <= 0:
        raise NoEvent("the first extreme does not pass the settled level")
    if x2 < noise_floor:
        raise NoEvent(f"the second extreme ({x2:.3g} V) is below the noise floor ({noise_floor:g} V)")
    decrement = math.log(x1 / x2)
    return decrement / math.sqrt(4 * math.pi**2 + decrement**2)


# TIMING

def settle_time(t, v, t_ref, target, tol):
    """Time in seconds from t_ref until |v - target| stays within tol to the end of the data."""
    t = _scale("t", t)
    v = _real("v", v)
    _same_length(t=t, v=v)
    t_ref = _inside("t_ref", t_ref, t, end_allowed=False)
    target = _number("target", target)
    tol = _number("tol", tol, positive=True)

    after = t > t_ref
    times = np.concatenate(([t_ref], t[after]))
    values = np.concatenate(([np.interp(t_ref, t, v)], v[after]))
    outside = np.flatnonzero(np.abs(values - target) > tol)
    if outside.size and outside[-1] == len(values) - 1:
        raise NoEvent(f"v is outside {target:g} +- {tol:g} at the end of the data")
    if outside.size == 0:
        return 0.0
    index = int(outside[-1])
    edge = target + math.copysign(tol, values[index] - target)
    fraction = (edge - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]) - t_ref)


def crossing_time(t, v, level, edge="rise", after=0.0):
    """Time of the first crossing of level on the given edge ('rise' or 'fall') later than after.

    The time is interpolated linearly between samples.
    """
    t = _scale("t", t)
    v = _real("v", v)
    _same_length(t=t, v=v)
    level = _number("level", level)
    after = _number("after", after)
    if after >= t[-1]:
        raise ValueError(f"after = {after:g} lies at or beyond the end of the data ({t[-1]:g})")
    after = max(after, t[0])
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    later = t > after
    times = np.concatenate(([after], t[later]))
    offsets = np.concatenate(([np.interp(after, t, v)], v[later])) - level
    if edge == "fall":
        offsets = -offsets
    hits = np.flatnonzero((offsets[:-1] < 0) & (offsets[1:] >= 0))
    if hits.size == 0:
        raise NoEvent(f"no {edge} crossing of {level:g} after {after:g} s")
    index = int(hits[0])
    fraction = -offsets[index] / (offsets[index + 1] - offsets[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def crossing_times(t, v, level, edge="rise"):
    """Times of every crossing of level on the given edge, in order, interpolated linearly."""
    t = _scale("t", t)
    v = _real("v", v)
    _same_length(t=t, v=v)
    level = _number("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    offsets = v - level if edge == "rise" else level - v
    hits = np.flatnonzero((offsets[:-1] < 0) & (offsets[1:] >= 0))
    fractions = -offsets[hits] / (offsets[hits + 1] - offsets[hits])
    return [float(x) for x in t[hits] + fractions * (t[hits + 1] - t[hits])]


# LOOP

def phase_margin(freq_hz, loop_gain):
    """Phase margin in degrees and crossover frequency, as (pm_deg, f_cross_hz).

    loop_gain is the return ratio T, with the closed loop 1 / (1 + T). The
    crossover is the first frequency where |T| falls through 1, interpolated
    in log frequency, and the phase of T is unwrapped from the lowest frequency.
    """
    freq_hz = _frequencies("freq_hz", freq_hz)
    loop_gain = _complex("loop_gain", loop_gain)
    _same_length(freq_hz=freq_hz, loop_gain=loop_gain)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop_gain is zero at some frequency")

    gain = np.log(magnitude)
    falls = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if falls.size == 0:
        raise NoEvent("|T| never falls through 1")
    index = int(falls[0])
    fraction = gain[index] / (gain[index] - gain[index + 1])
    position = np.log(freq_hz[index]) + fraction * (np.log(freq_hz[index + 1]) - np.log(freq_hz[index]))

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180 + crossing_phase), float(math.exp(position))


# CORNERS

def worst(values, kind="min"):
    """The smallest (kind='min') or largest (kind='max') of several figures."""
    if kind not in ("min", "max"):
        raise ValueError(f"kind must be 'min' or 'max', got {kind!r}")
    values = _real("values", list(values), 1)
    return float(values.min() if kind == "min" else values.max())
