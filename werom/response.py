"""Step, ramp and frequency responses of a reduced model in closed form, with delay and slew."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from werom.errors import WeromError

DELAY_LEVEL = 0.5
SLEW_LEVELS = (0.2, 0.8)

# the response has settled once every pole has decayed this far
SETTLED = 1e-4
GRID_POINTS = 4000
SMALL_ARGUMENT = 1e-4


@dataclass
class Edge:
    """Delay and slew of one response, ps, and the thresholds crossed more than once."""

    delay: float
    slew: float
    t20: float
    t50: float
    t80: float
    final: float
    repeated: list = field(default_factory=list)


def _terms(model):
    poles = np.asarray(model.poles, dtype=complex)
    residues = np.asarray(model.residues, dtype=complex)
    return poles, residues, float(model.direct)


def final_value(model):
    """H(0), the settled value of a unit step."""
    poles, residues, direct = _terms(model)
    if np.any(poles == 0):
        raise WeromError("the model has a pole at s = 0, so its step response never settles")
    return float(np.real(direct - np.sum(residues / poles)))


def frequency(model, omega):
    """H(j omega), omega in rad/ps."""
    poles, residues, direct = _terms(model)
    s = 1j * np.atleast_1d(np.asarray(omega, dtype=float))
    return direct + (residues[None, :] / (s[:, None] - poles[None, :])).sum(axis=1)


def _expm1_minus(x):
    """exp(x) - 1 - x without cancellation for small x."""
    x = np.asarray(x, dtype=complex)
    small = np.abs(x) < SMALL_ARGUMENT
    result = np.empty_like(x)
    result[~small] = np.exp(x[~small]) - 1.0 - x[~small]
    tiny = x[small]
    result[small] = tiny * tiny * (0.5 + tiny * (1.0 / 6.0 + tiny / 24.0))
    return result


def step(model, t):
    """Response to a unit step at t = 0."""
    poles, residues, direct = _terms(model)
    t = np.atleast_1d(np.asarray(t, dtype=float))
    value = np.full(t.shape, direct, dtype=complex)
    for pole, residue in zip(poles, residues):
        value += residue * np.expm1(pole * t) / pole
    return np.where(t >= 0, np.real(value), 0.0)


def _unit_ramp(model, t):
    """Response to t for t >= 0 (slope 1/ps)."""
    poles, residues, direct = _terms(model)
    t = np.atleast_1d(np.asarray(t, dtype=float))
    clipped = np.maximum(t, 0.0)
    value = np.full(t.shape, 0.0, dtype=complex) + direct * clipped
    for pole, residue in zip(poles, residues):
        value += residue * _expm1_minus(pole * clipped) / pole**2
    return np.real(value)


def ramp(model, t, rise):
    """Response to a ramp from 0 to 1 over rise ps, starting at t = 0; a step when rise is 0."""
    if rise < 0:
        raise WeromError(f"ramp time {rise} ps is negative")
    if rise == 0:
        return step(model, t)
    t = np.atleast_1d(np.asarray(t, dtype=float))
    return (_unit_ramp(model, t) - _unit_ramp(model, t - rise)) / rise


def ramp_for_slew(slew, levels=SLEW_LEVELS):
    """0 to 100% time of a straight ramp whose levels[0] to levels[1] time is slew."""
    return slew / (levels[1] - levels[0])


def horizon(model, rise):
    """A time by which the response has settled, ps."""
    poles, _, _ = _terms(model)
    decaying = -np.real(poles)
    if len(poles) == 0:
        return max(rise, 1.0) * 2.0
    if np.any(decaying <= 0):
        raise WeromError("the model has a pole with Re p >= 0, so its response does not settle")
    return rise + np.log(1.0 / SETTLED) / decaying.min()


def crossings(t, y, level):
    """Times where y crosses level, by linear interpolation between samples."""
    above = y >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _refine(function, level, guess, t):
    """The crossing near guess, solved on the closed form within the grid interval around it."""
    at = np.searchsorted(t, guess)
    low, high = t[max(at - 1, 0)], t[min(at, len(t) - 1)]
    if low == high:
        return guess
    g_low, g_high = function(low) - level, function(high) - level
    if g_low == 0:
        return low
    if g_low * g_high > 0:
        return guess
    return brentq(lambda x: function(x) - level, low, high, xtol=1e-9, rtol=1e-12)


def measure(model, rise, input_start=0.0, points=GRID_POINTS):
    """Delay and slew of the response to a ramp of rise ps that starts at input_start.

    Delay runs from the input's 50% point to the first 50% crossing of the response,
    slew from its first 20% to its first 80% crossing, both relative to the settled value.
    """
    final = final_value(model)
    if final == 0:
        raise WeromError("the model settles at zero, so it has no delay")
    end = horizon(model, rise)
    t = np.linspace(0.0, end, points)
    y = ramp(model, t, rise) / final

    def response(x):
        return float(ramp(model, np.array([x]), rise)[0] / final)

    times = {}
    repeated = []
    for level in (SLEW_LEVELS[0], DELAY_LEVEL, SLEW_LEVELS[1]):
        found = crossings(t, y, level)
        if len(found) == 0:
            raise WeromError(f"the response never crosses {100 * level:g}% within {end:.4g} ps")
        if len(found) > 1:
            repeated.append(level)
        times[level] = _refine(response, level, found[0], t)

    t20, t50, t80 = times[SLEW_LEVELS[0]], times[DELAY_LEVEL], times[SLEW_LEVELS[1]]
    return Edge(
        delay=t50 - rise * DELAY_LEVEL,
        slew=t80 - t20,
        t20=t20 + input_start,
        t50=t50 + input_start,
        t80=t80 + input_start,
        final=final,
        repeated=repeated,
    )
