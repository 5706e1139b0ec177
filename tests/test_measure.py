import numpy as np
import pytest

from caddis import measure
from caddis.measure import MeasureError

LSB = measure.LSB_A
CODES = np.arange(256)


# STATIC LINEARITY

def test_ideal_ramp_has_no_error():
    dnl, inl = measure.worst_linearity(CODES * LSB, (259 - CODES) * LSB)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


def test_one_wide_step_gives_known_dnl_and_inl():
    current = CODES * LSB
    current[128:] += 0.4 * LSB      # one step of 1.4 LSB
    dnl, inl = measure.endpoint_linearity(current)
    lsb = (current[-1] - current[0]) / 255
    assert dnl[127] == pytest.approx(1.4 * LSB / lsb - 1, rel=1e-9)
    assert np.argmax(np.abs(dnl)) == 127
    # endpoint line takes 0.4 LSB over 255 codes, INL peaks at code 128
    assert np.max(np.abs(inl)) == pytest.approx(0.4 * 127 / 255 * LSB / lsb + 0, rel=1e-2)


def test_worst_is_taken_from_either_output():
    good = CODES * LSB
    bad = CODES * LSB
    bad[100:] += 0.3 * LSB
    first = measure.worst_linearity(good, (259 - CODES) * LSB - (bad - good))
    second = measure.worst_linearity(bad, (259 - CODES) * LSB)
    assert first[0] == pytest.approx(second[0], rel=1e-6)
    assert first[0] > 0.25


def test_swapped_output_is_refused():
    with pytest.raises(MeasureError):
        measure.endpoint_linearity((255 - CODES) * LSB)
    with pytest.raises(MeasureError):
        measure.worst_linearity((259 - CODES) * LSB, CODES * LSB)


@pytest.mark.parametrize("bad", [CODES[:200] * LSB, np.append(CODES[:-1] * LSB, np.nan), []])
def test_short_or_garbled_ramp_is_refused(bad):
    with pytest.raises(MeasureError):
        measure.endpoint_linearity(bad)


def test_full_scale_is_signed():
    assert measure.full_scale(CODES * LSB) == pytest.approx(255 * LSB)
    assert measure.full_scale((255 - CODES) * LSB) == pytest.approx(-255 * LSB)


# SETTLING

def _exponential(tau, delay=0.0, rise=True):
    time = np.linspace(0, 20e-9, 20001)
    start = 1e-9 + delay
    level = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    return time, level if rise else 1 - level


def test_settling_of_one_pole_matches_theory():
    time, signal = _exponential(0.5e-9)
    expected = 1e-9 + 0.5e-9 * np.log(1 / 2e-3) - 1e-9
    assert measure.settling_time(time, signal, 1e-9, 1.0, 2e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_the_given_edge():
    time, signal = _exponential(0.5e-9, delay=1e-9)
    late = measure.settling_time(time, signal, 1e-9, 1.0, 2e-3)
    early = measure.settling_time(time, signal, 0.5e-9, 1.0, 2e-3)
    assert late == pytest.approx(1e-9 + 0.5e-9 * np.log(500), rel=1e-3)
    assert early - late == pytest.approx(0.5e-9, rel=1e-6)


def test_falling_edge_settles_the_same():
    time, signal = _exponential(0.5e-9, rise=False)
    assert measure.settling_time(time, signal, 1e-9, 0.0, 2e-3) == pytest.approx(0.5e-9 * np.log(500), rel=1e-3)


def test_wrong_final_value_is_not_settled():
    time, signal = _exponential(0.5e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(time, signal, 1e-9, 1.01, 2e-3)


def test_settling_input_checks():
    time, signal = _exponential(0.5e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(time, signal[:-5], 1e-9, 1.0, 2e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time, signal, 30e-9, 1.0, 2e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time[::-1], signal, 1e-9, 1.0, 2e-3)


# NOISE

def test_noise_current_divides_by_impedance():
    assert measure.noise_current(1e-9, 50.0) == pytest.approx(20e-12)
    with pytest.raises(MeasureError):
        measure.noise_current(1e-9, 0.0)
    with pytest.raises(MeasureError):
        measure.noise_current(float("nan"), 50.0)


# SINE AND POWER

def test_best_fit_error_of_one_outlier():
    codes = np.array([10, 60, 120, 200, 250, 128, 30, 90], dtype=float)
    current = codes * LSB + 3e-6
    current[3] += 0.8 * LSB
    error = measure.best_fit_error(codes, current)
    assert 0.5 < error < 0.8
    assert measure.best_fit_error(codes, codes * LSB) == pytest.approx(0, abs=1e-9)


def test_best_fit_refuses_inverted_output():
    codes = np.arange(0, 256, 16, dtype=float)
    with pytest.raises(MeasureError):
        measure.best_fit_error(codes, (255 - codes) * LSB)


def test_average_power_of_known_waveform():
    time = np.linspace(0, 40e-9, 4001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / 10e-9)
    voltage = np.full_like(time, 1.8)
    power = measure.average_power(time, [(voltage, current)], 5e-9, 10e-9, 3)
    assert power == pytest.approx(1.8e-3, rel=1e-4)
    two = measure.average_power(time, [(voltage, current), (voltage, current)], 5e-9, 10e-9, 3)
    assert two == pytest.approx(2 * power, rel=1e-9)


def test_average_power_refuses_cycles_outside_record():
    time = np.linspace(0, 40e-9, 401)
    ones = np.ones_like(time)
    with pytest.raises(MeasureError):
        measure.average_power(time, [(ones, ones)], 5e-9, 10e-9, 4)


def test_crossings_by_direction():
    time = np.linspace(0, 30e-9, 3001)
    clock = np.where((time % 10e-9) < 5e-9, 0.0, 1.8)
    rising = measure.crossings(time, clock, 0.9)
    falling = measure.crossings(time, clock, 0.9, rising=False)
    assert np.allclose(rising, [5e-9, 15e-9, 25e-9], atol=1e-11)
    assert np.allclose(falling, [10e-9, 20e-9], atol=1e-11)
