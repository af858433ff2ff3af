"""OTA slewing and two-pole settling"""

import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from .reference import full_scale

TABLE_POINTS = 129


def poles(p):
    """Loop unity-gain frequency of the dominant pole and the second pole, in rad/s.

    The loop gain is omega_u / (s (1 + s / omega_2)). Its magnitude is one at the crossover and its
    phase there is -180 degrees plus the phase margin. At 90 degrees or more there is no second pole.
    """
    crossover = 2 * math.pi * p.ota.crossover_hz
    margin = math.radians(p.ota.phase_margin_deg)
    if p.ota.phase_margin_deg >= 90:
        return crossover, math.inf
    return crossover / math.sin(margin), crossover * math.tan(margin)


def damping(p):
    """Natural frequency (rad/s) and damping ratio of the closed loop."""
    omega_u, omega_2 = poles(p)
    if math.isinf(omega_2):
        return math.inf, math.inf
    natural = math.sqrt(omega_u * omega_2)
    return natural, omega_2 / (2 * natural)


def settling_window(p):
    """Time from the switches closing to the residue being taken: the amplification phase less one edge."""
    return p.timing.phase - p.timing.edge


def slew_end(p, target):
    """Time at which slewing ends and the output there, for a step from zero to target > 0."""
    omega_u, omega_2 = poles(p)
    rate = p.ota.slew_v_per_s
    if omega_u * target <= rate:
        return 0.0, 0.0, 0.0
    linear_from = target - rate / omega_u
    if math.isinf(omega_2):
        t = linear_from / rate
        return t, rate * t, rate * t

    # Ramp the first pole at the slew rate; the output lags it through the second pole
    def output(t):
        return rate * (t - (1 - math.exp(-omega_2 * t)) / omega_2)

    t = brentq(lambda time: output(time) - linear_from, 0.0, target / rate + 10 / omega_2, xtol=1e-15)
    return t, rate * t, output(t)


def output_at(p, target, time):
    """Differential output at time (s, scalar or array) after the start of amplification, for a residue step to target."""
    times = np.asarray(time, dtype=float)
    size = abs(target)
    if size == 0:
        return np.zeros_like(times)[()]
    omega_u, omega_2 = poles(p)
    rate = p.ota.slew_v_per_s
    t1, first, out = slew_end(p, size)
    result = np.empty_like(times, dtype=float)
    slewing = times <= t1
    later = times[~slewing] - t1

    # Use the slewing ramp before its end
    if math.isinf(omega_2):
        result[slewing] = rate * times[slewing]
    else:
        result[slewing] = rate * (times[slewing] - (1 - np.exp(-omega_2 * times[slewing])) / omega_2)

    # Settle linearly from the state at the end of slewing
    if math.isinf(omega_2):
        result[~slewing] = size - (size - out) * np.exp(-omega_u * later)
    else:
        system = np.array([[0.0, -omega_u], [omega_2, -omega_2]])
        state = np.array([first - size, out - size])
        result[~slewing] = size + (expm(system * later[:, None, None]) @ state)[:, 1]
    return math.copysign(1, target) * result[()]


def error(p, step):
    """Fraction of full scale (1.6 V at a 0.8 V reference) left at the end of amplification for a
    differential output step; positive when the output falls short. Accepts an array of steps."""
    steps = np.asarray(step, dtype=float)
    window = settling_window(p)
    left = np.vectorize(lambda value: value - float(output_at(p, value, window)), otypes=[float])(steps)
    result = left / full_scale(p)
    return float(result) if result.ndim == 0 else result


def error_table(p, points=TABLE_POINTS):
    """Settling error on a grid of steps from minus to plus the full scale, for interpolation."""
    steps = np.linspace(-full_scale(p), full_scale(p), points)
    return steps, error(p, steps)


def settling_time(p, step, tolerance, points=2001):
    """Time after which the output stays within tolerance (a fraction of the step) of its final value."""
    size = abs(step)
    times = np.linspace(0, 20 * settling_window(p), points)
    outside = np.nonzero(np.abs(output_at(p, size, times) - size) > tolerance * size)[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    if index == len(times) - 1:
        return math.inf
    return float(brentq(lambda time: abs(output_at(p, size, time) - size) - tolerance * size,
                        times[index], times[index + 1], xtol=1e-15))
