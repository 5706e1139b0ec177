"""Figures computed from simulation results.

Every function checks its input and raises MeasureError on anything it cannot
judge, so that a missing or garbled result never reads as a pass.
"""
import re

import numpy as np
from scipy import stats

LSB_A = 2e-3 / 256     # nominal LSB current, 7.8125 uA
CODES = 256


class MeasureError(ValueError):
    pass


def _finite(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty 1-D sequence")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: expected {length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


# STATIC LINEARITY

def endpoint_linearity(current):
    """DNL and INL in LSB of one output against its endpoint line.

    The output must rise with the code: a falling or flat transfer means a
    swapped output or a dead array, and is refused.
    """
    current = _finite("current", current, CODES)
    span = current[-1] - current[0]
    if span <= 0:
        raise MeasureError("output does not rise from code 0 to code 255")
    lsb = span / (CODES - 1)
    dnl = np.diff(current) / lsb - 1.0
    inl = (current - current[0]) / lsb - np.arange(CODES)
    return dnl, inl


def worst_linearity(current_p, current_n):
    """Worst |DNL| and |INL| over both outputs (IOUTN falls with the code)."""
    dnl_p, inl_p = endpoint_linearity(current_p)
    dnl_n, inl_n = endpoint_linearity(-_finite("current_n", current_n, CODES))
    dnl = max(np.max(np.abs(dnl_p)), np.max(np.abs(dnl_n)))
    inl = max(np.max(np.abs(inl_p)), np.max(np.abs(inl_n)))
    return float(dnl), float(inl)


def full_scale(current_p):
    """Signed IOUTP current at code 255 less code 0, in amperes."""
    current_p = _finite("current_p", current_p, CODES)
    return float(current_p[-1] - current_p[0])


# SETTLING

def settling_time(time, signal, edge, final, band):
    """Time from edge until signal stays within band of final.

    final is the DC value of the new code, so a slow drift (a bias kick still
    recovering) counts as unsettled. Raises if the signal is outside the band
    at the end of the record or the record does not cover the edge.
    """
    time = _finite("time", time)
    signal = _finite("signal", signal, time.size)
    if band <= 0:
        raise MeasureError("band must be positive")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time is not increasing")
    if not time[0] <= edge < time[-1]:
        raise MeasureError("edge lies outside the record")
    after = time >= edge
    outside = np.abs(signal[after] - final) > band
    if outside[-1]:
        raise MeasureError("signal has not settled by the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t_after = time[after]
    e_after = np.abs(signal[after] - final) - band
    # interpolate the last crossing into the band
    t0, t1 = t_after[last], t_after[last + 1]
    e0, e1 = e_after[last], e_after[last + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return float(crossing - edge)


def excursion(time, signal, start, stop, reference):
    """Largest |signal - reference| inside [start, stop]."""
    time = _finite("time", time)
    signal = _finite("signal", signal, time.size)
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasureError("window holds no sample")
    return float(np.max(np.abs(signal[window] - reference)))


# SINE AND POWER

def best_fit_error(codes, current):
    """Worst distance of settled samples from their best-fit line, in LSB.

    The LSB is the fitted slope, which must be positive.
    """
    codes = _finite("codes", codes)
    current = _finite("current", current, codes.size)
    if codes.size < 3 or np.ptp(codes) == 0:
        raise MeasureError("need at least three samples over more than one code")
    fit = stats.linregress(codes, current)
    slope, offset = fit.slope, fit.intercept
    if slope <= 0:
        raise MeasureError("output falls with the code")
    residual = current - (slope * codes + offset)
    return float(np.max(np.abs(residual)) / slope)


def average_power(time, supplies, start, period, cycles):
    """Mean power over whole clock cycles from (voltage, current) pairs.

    Currents are those flowing out of each supply into the circuit.
    """
    time = _finite("time", time)
    stop = start + period * cycles
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise MeasureError("the cycles asked for are not inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.zeros_like(grid)
    for voltage, current in supplies:
        voltage = _finite("voltage", voltage, time.size)
        current = _finite("current", current, time.size)
        power += np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))


def crossings(time, signal, level, rising=True):
    """Interpolated times where signal crosses level in one direction."""
    time = _finite("time", time)
    signal = _finite("signal", signal, time.size)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (t1 - t0) * (level - s0) / (s1 - s0)


# SWITCHING SKEW

def switching_time(time, gate_p, gate_n, start, stop, to_ioutp):
    """Time at which a switch pair's gates cross inside [start, stop].

    The pair steers to IOUTP when its GP falls below GN (to_ioutp) and to IOUTN
    otherwise. It must start on the other side and cross exactly once.
    """
    time = _finite("time", time)
    difference = _finite("gate_p", gate_p, time.size) - _finite("gate_n", gate_n, time.size)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("switching window holds fewer than two samples")
    sign = -1.0 if to_ioutp else 1.0
    wanted = sign * difference[window]
    if wanted[0] >= 0 or wanted[-1] <= 0:
        raise MeasureError("pair does not switch the expected way inside the window")
    found = crossings(time[window], wanted, 0.0)
    if found.size != 1:
        raise MeasureError(f"pair crosses {found.size} times inside the window")
    return float(found[0])


def spread_of_means(values, groups):
    """Largest less smallest of the group means of values."""
    values = _finite("values", values)
    groups = np.asarray(groups)
    if groups.shape != values.shape:
        raise MeasureError("one group is needed for every value")
    means = [np.mean(values[groups == group]) for group in np.unique(groups)]
    if len(means) < 2:
        raise MeasureError("need at least two groups")
    return float(max(means) - min(means))


# GLITCH

def level(time, signal, start, stop):
    """Mean of signal over the samples inside [start, stop]."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("too few time points to take a level")
    return float(np.mean(signal[window]))


def step_levels(time, current, edge, period):
    """Output current before a clock edge and at the end of the period that follows it."""
    time = _finite("time", time)
    current = _finite("current", current, time.size)
    if edge - 1e-9 < time[0] or edge + period > time[-1]:
        raise MeasureError("the record does not cover the period around the edge")
    return (level(time, current, edge - 1e-9, edge - 0.1e-9),
            level(time, current, edge + period - 1e-9, edge + period))


def step_delay(time, current, edge, period):
    """Time from the edge to the first halfway crossing of the output's step."""
    before, after = step_levels(time, current, edge, period)
    if after == before:
        raise MeasureError("the output does not step")
    window = (time >= edge) & (time <= edge + period)
    found = crossings(time[window], current[window], (before + after) / 2, rising=after > before)
    if found.size == 0:
        raise MeasureError("the output never crosses halfway")
    return float(found[0] - edge)


def glitch_area(time, current, edge, reference, period):
    """Net area in A s of one output over the period after edge, less an ideal step from its
    level before the edge to its level at the end of the period, placed at reference."""
    before, after = step_levels(time, current, edge, period)
    if not edge < reference < edge + period:
        raise MeasureError("the ideal step lies outside the period")
    inside = (time > edge) & (time < edge + period)
    grid = np.concatenate(([edge], time[inside], [edge + period]))
    total = np.trapezoid(np.interp(grid, time, current), grid)
    return float(total - before * (reference - edge) - after * (edge + period - reference))


# CONVERGENCE

_AIDS = re.compile(r"Starting (dynamic |true |spice3 )?gmin stepping|Starting source stepping|Transient op started",
                   re.IGNORECASE)


def convergence_aids(log_text):
    """Number of times an operating point needed gmin or source stepping or a transient.

    The log must come from a finished ngspice run, so an empty or cut log is refused.
    """
    if "Simulation executed from .control section" not in log_text and "Total analysis time" not in log_text:
        raise MeasureError("ngspice log is empty or the run did not finish")
    return sum(1 for line in log_text.splitlines() if _AIDS.search(line))
