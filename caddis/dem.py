"""Redraw noise of the nested-segment DEM encoder.

Each clock the encoder draws a pointer p (3 LFSR bits, uniform) and a rotation
r = floor(7 v / 4096) of a 12-bit field v, from bits that no earlier draw used,
so the drawn sequence is white. A steady code then puts a white sequence on
the output whose variance is that of the output current over the (p, r)
pairs. The output holds each sample for a whole period, so the one-sided
density at f is sqrt(2 var / fs) |sinc(f / fs)|.
"""
import numpy as np

from .measure import MeasureError

FS_HZ = 100e6
NOISE_HZ = 10e6
SUBARRAYS = 8
RING = 7

LFSR_SEED = 0x5A3C96E1
LFSR_LEAP = 15


def rotation_weights():
    """Probability of each rotation 0..6 (bin 0 holds 586 of 4096 values, the others 585)."""
    counts = np.bincount((np.arange(4096) * 7) >> 12, minlength=RING)
    return counts / 4096.0


def pair_weights():
    """Probability of every (pointer, rotation) pair, shape (8, 7)."""
    return np.outer(np.full(SUBARRAYS, 1.0 / SUBARRAYS), rotation_weights())


def msb_subarrays(msb, pointer, rotation):
    """Subarrays on IOUTP for MSB count msb: ring positions rotation to rotation + msb - 1."""
    return [(pointer + 1 + (rotation + j) % RING) % SUBARRAYS for j in range(msb)]


def _selection(code):
    """0/1 matrix (56, 8): which subarray sums reach IOUTP for each (pointer, rotation)."""
    msb = code >> 5
    select = np.zeros((SUBARRAYS, RING, SUBARRAYS))
    for pointer in range(SUBARRAYS):
        for rotation in range(RING):
            select[pointer, rotation, msb_subarrays(msb, pointer, rotation)] = 1.0
    return select.reshape(SUBARRAYS * RING, SUBARRAYS)


def _check_code(code):
    if not 0 <= code < 256:
        raise MeasureError(f"code {code} out of range")
    if (code >> 2) & 7:
        raise MeasureError("redraw noise is computed for codes whose ULSB bits are zero")


def draw_table(subarray_currents, code=128):
    """IOUTP current of the MSB segment for every (pointer, rotation), shape (8, 7)."""
    _check_code(code)
    currents = np.asarray(subarray_currents, dtype=float)
    if currents.shape != (SUBARRAYS,) or not np.all(np.isfinite(currents)):
        raise MeasureError("expected eight finite subarray currents")
    return (_selection(code) @ currents).reshape(SUBARRAYS, RING)


def _density(variance, fs, frequency):
    return np.sqrt(2.0 * variance / fs) * abs(np.sinc(frequency / fs))


def redraw_noise(subarray_currents, code=128, fs=FS_HZ, frequency=NOISE_HZ):
    """One-sided redraw noise density in A/rtHz at a steady code."""
    table = draw_table(subarray_currents, code)
    weights = pair_weights()
    mean = np.sum(weights * table)
    variance = np.sum(weights * (table - mean) ** 2)
    return float(_density(variance, fs, frequency))


def redraw_noise_parts(subarray_currents, code=128, fs=FS_HZ, frequency=NOISE_HZ):
    """redraw_noise for many parts at once: subarray_currents of shape (parts, 8)."""
    _check_code(code)
    currents = np.asarray(subarray_currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != SUBARRAYS:
        raise MeasureError("expected subarray currents of shape (parts, 8)")
    outputs = currents @ _selection(code).T
    weights = pair_weights().reshape(-1)
    mean = outputs @ weights
    variance = ((outputs - mean[:, None]) ** 2) @ weights
    return _density(variance, fs, frequency)


def unit_sigma(unit_currents):
    """Relative standard deviation of the 64 unit currents."""
    units = np.asarray(unit_currents, dtype=float)
    if units.shape != (64,) or not np.all(np.isfinite(units)) or not np.all(units > 0):
        raise MeasureError("expected 64 positive unit currents")
    return float(np.std(units, ddof=1) / np.mean(units))


def subarray_sums(element_currents):
    """Sums of the eight subarrays from the 66 element currents in control order."""
    elements = np.asarray(element_currents, dtype=float)
    if elements.shape != (66,) or not np.all(np.isfinite(elements)):
        raise MeasureError("expected 66 finite element currents")
    return elements[:64].reshape(SUBARRAYS, 8).sum(axis=1)


def percentile_noise(sigma, unit_current, quantile=0.99, parts=20000, seed=20261222, code=128):
    """Redraw noise that a share quantile of parts stays under, for a unit sigma.

    Parts are drawn with a fixed seed, each with 64 independent unit currents.
    """
    if not (np.isfinite(sigma) and sigma >= 0 and unit_current > 0 and 0 < quantile < 1):
        raise MeasureError("sigma, unit current or quantile out of range")
    generator = np.random.default_rng(seed)
    units = unit_current * (1.0 + sigma * generator.standard_normal((parts, SUBARRAYS, 8)))
    return float(np.quantile(redraw_noise_parts(units.sum(axis=2), code), quantile))


# ENCODER SEQUENCE

def lfsr_draws(count, seed=LFSR_SEED):
    """Pointer and rotation of count clocks, as the encoder's LFSR gives them after reset."""
    state = seed & 0x7FFFFFFF
    pointers = np.empty(count, dtype=int)
    rotations = np.empty(count, dtype=int)
    for n in range(count):
        pointers[n] = (state >> 12) & 7
        rotations[n] = ((state & 0xFFF) * 7) >> 12
        for _ in range(LFSR_LEAP):
            feedback = ((state >> 30) ^ (state >> 27)) & 1
            state = ((state << 1) & 0x7FFFFFFF) | feedback
    return pointers, rotations


# ELEMENT CURRENTS

def element_currents(currents):
    """The 66 element currents of a bench in control order, checked."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (66,) or not np.all(np.isfinite(currents)):
        raise MeasureError("expected 66 finite element currents")
    if not np.all(currents > 0):
        raise MeasureError("an element carries no current")
    if not np.all(np.abs(currents[:64] / np.median(currents[:64]) - 1) < 0.2):
        raise MeasureError("a unit current is more than 20 % from the median")
    return currents
