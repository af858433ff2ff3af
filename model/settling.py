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
    """Differential output at time after the start of amplification, for a residue step to target."""
    size = abs(target)
    if size == 0:
        return 0.0
    omega_u, omega_2 = poles(p)
    t1, first, out = slew_end(p, size)
    if time <= t1:
        # Use the slewing ramp before its end
        if math.isinf(omega_2):
            return math.copysign(p.ota.slew_v_per_s * time, target)
        rate = p.ota.slew_v_per_s
        return math.copysign(rate * (time - (1 - math.exp(-omega_2 * time)) / omega_2), target)

    # Settle linearly from the state at the end of slewing
    if math.isinf(omega_2):
        return math.copysign(size - (size - out) * math.exp(-omega_u * (time - t1)), target)
    system = np.array([[0.0, -omega_u], [omega_2, -omega_2]])
    state = np.array([first - size, out - size])
    state = expm(system * (time - t1)) @ state
    return math.copysign(size + state[1], target)


def error(p, step):
    """Fraction of full scale (1.6 V at a 0.8 V reference) left at the end of amplification for a
    differential output step; positive when the output falls short. Accepts an array of steps."""
    steps = np.asarray(step, dtype=float)
    window = settling_window(p)
    left = np.vectorize(lambda value: value - output_at(p, value, window), otypes=[float])(steps)
    result = left / full_scale(p)
    return float(result) if result.ndim == 0 else result


def error_table(p, points=TABLE_POINTS):
    """Settling error on a grid of steps over twice the reference, for interpolation."""
    steps = np.linspace(-2 * full_scale(p) / 2, 2 * full_scale(p) / 2, points)
    return steps, error(p, steps)


def settling_time(p, step, tolerance):
    """Last time at which the output is off by more than tolerance (a fraction of the step)."""
    size = abs(step)
    window = 20 * settling_window(p)
    times = np.linspace(0, window, 20001)
    outputs = np.array([output_at(p, size, time) for time in times])
    outside = np.nonzero(np.abs(outputs - size) > tolerance * size)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(times) - 1:
        return math.inf
    index = outside[-1]
    return float(brentq(lambda time: abs(output_at(p, size, time) - size) - tolerance * size,
                        times[index], times[index + 1]))
