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


@pytest.mark.parametrize("step_on", ["p", "n"])
def test_worst_linearity_of_known_errors_on_both_outputs(step_on):
    # a 1.6 LSB step at code 128 on one output, a 0.45 LSB bow on the other
    step = CODES + 0.6 * (CODES >= 128)
    bow = CODES + 0.45 * 4 * CODES * (255 - CODES) / 255 ** 2
    rising_p, rising_n = (step, bow) if step_on == "p" else (bow, step)
    dnl, inl = measure.worst_linearity(rising_p * LSB, (259 - rising_n) * LSB)
    assert dnl == pytest.approx(255 * 1.6 / 255.6 - 1, rel=1e-9)
    assert inl == pytest.approx(0.45 * 4 * 127 * 128 / 255 ** 2, rel=1e-9)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_worst_linearity_of_one_figure_in_both_orders(larger):
    small = CODES + 0.2 * (CODES >= 100)
    large = CODES + 0.5 * (CODES >= 100)
    rising_p, rising_n = (large, small) if larger == "p" else (small, large)
    dnl, inl = measure.worst_linearity(rising_p * LSB, (259 - rising_n) * LSB)
    assert dnl == pytest.approx(255 * 1.5 / 255.5 - 1, rel=1e-9)
    assert inl == pytest.approx(100.5 * 255 / 255.5 - 100, rel=1e-9)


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


# EXCURSION

def _kicks(heights):
    """0.3 V with triangular kicks of 0.2 ns half width, keyed by their peak time in ns."""
    time = np.linspace(0, 20e-9, 20001)
    signal = np.full_like(time, 0.3)
    for peak, height in heights.items():
        signal += height * np.clip(1 - np.abs(time - peak * 1e-9) / 0.2e-9, 0, None)
    return time, signal


@pytest.mark.parametrize("height", [2e-3, -2e-3])
def test_excursion_of_one_kick_inside_the_window(height):
    # larger kicks just before and just after the window must not count
    time, signal = _kicks({3.7: 5e-3, 6.0: height, 10.4: -7e-3})
    assert measure.excursion(time, signal, 4e-9, 10e-9, 0.3) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("heights", [{5.0: 1e-3, 8.0: -3e-3}, {5.0: -3e-3, 8.0: 1e-3},
                                     {5.0: 3e-3, 8.0: -1e-3}, {5.0: -1e-3, 8.0: 3e-3}])
def test_excursion_takes_the_larger_kick_in_either_order(heights):
    time, signal = _kicks(heights)
    assert measure.excursion(time, signal, 4e-9, 10e-9, 0.3) == pytest.approx(3e-3, rel=1e-9)


def test_excursion_is_measured_from_the_reference():
    time, signal = _kicks({6.0: 2e-3})
    assert measure.excursion(time, signal, 4e-9, 10e-9, 0.299) == pytest.approx(3e-3, rel=1e-9)


def test_excursion_input_checks():
    time, signal = _kicks({6.0: 2e-3})
    with pytest.raises(MeasureError):
        measure.excursion(time, signal, 30e-9, 40e-9, 0.3)
    with pytest.raises(MeasureError):
        measure.excursion(time, signal[:-1], 4e-9, 10e-9, 0.3)
    signal[7000] = np.nan
    with pytest.raises(MeasureError):
        measure.excursion(time, signal, 4e-9, 10e-9, 0.3)


# NOISE

def test_best_fit_error_of_one_outlier():
    codes = np.array([10, 60, 120, 200, 250, 128, 30, 90], dtype=float)
    current = codes * LSB + 3e-6
    current[3] += 0.8 * LSB
    error = measure.best_fit_error(codes, current)
    assert 0.5 < error < 0.8
    assert measure.best_fit_error(codes, codes * LSB) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gain, sign", [(1.0, 1), (1.0, -1), (1.25, 1), (1.25, -1)])
def test_best_fit_error_in_fitted_lsb(gain, sign):
    # the pattern has no mean and no slope, so the fitted line is the ideal one
    codes = np.array([0, 1, 2, 3, 4], dtype=float) * 50
    pattern = sign * np.array([0.2, -0.3, 0.0, 0.1, 0.0])
    current = gain * LSB * (codes + pattern) + 5e-6
    assert measure.best_fit_error(codes, current) == pytest.approx(0.3, rel=1e-9)
    assert measure.best_fit_error(codes[::-1], current[::-1]) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("codes, current", [([0, 1], [0, 1]), ([0, 1, 2, 3], [0, np.nan, 2, 3]),
                                            ([7, 7, 7], [5, 5, 5]), ([0, 1, 2], [0, 1])])
def test_best_fit_refuses_too_few_or_garbled_samples(codes, current):
    with pytest.raises(MeasureError):
        measure.best_fit_error(np.asarray(codes, dtype=float), np.asarray(current, dtype=float) * LSB)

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
