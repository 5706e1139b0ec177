import numpy as np
import pytest

from caddis import tester
from caddis.measure import LSB_A, MeasureError


def _readings(elements):
    readings = {}
    for p in tester.POINTERS:
        for code in tester.CODE_SET:
            readings[(p, code)] = float(np.dot(tester.frozen_controls(code, p), elements))
    return readings


def test_frozen_controls_follow_the_code():
    for p in tester.POINTERS:
        for code in range(256):
            on = tester.frozen_controls(code, p)
            assert 4 * on[:64].sum() + 2 * on[65] + on[64] == code
            assert on[8 * p + 7] == 0


def test_frozen_msb_turns_on_subarrays_after_the_pointer():
    on = tester.frozen_controls(64, 6)
    assert on[56:64].sum() == 8 and on[0:8].sum() == 8
    assert on.sum() == 16


def test_recovery_is_exact_on_a_linear_array():
    rng = np.random.default_rng(7)
    elements = np.concatenate((4 * LSB_A * (1 + 0.01 * rng.standard_normal(64)), [LSB_A * 1.02, 2 * LSB_A * 0.97]))
    recovered = tester.recover(_readings(elements))
    assert np.max(np.abs(recovered - elements)) < 1e-15
    assert tester.worst_error(recovered, elements, LSB_A) < 1e-9


def test_unit_seven_is_recovered_and_errors_are_signed_both_ways():
    elements = np.concatenate((np.full(64, 4 * LSB_A), [LSB_A, 2 * LSB_A]))
    elements[8 * 3 + 7] *= 1.05
    recovered = tester.recover(_readings(elements))
    assert recovered[31] == pytest.approx(elements[31], rel=1e-12)
    low = elements.copy()
    low[5] -= 0.2 * LSB_A
    high = elements.copy()
    high[5] += 0.1 * LSB_A
    assert tester.worst_error(low, high, LSB_A) == pytest.approx(0.3)
    assert tester.worst_error(high, low, LSB_A) == pytest.approx(0.3)


def test_missing_or_garbled_readings_fail():
    elements = np.concatenate((np.full(64, 4 * LSB_A), [LSB_A, 2 * LSB_A]))
    readings = _readings(elements)
    del readings[(5, 96)]
    with pytest.raises(MeasureError):
        tester.recover(readings)
    readings = _readings(elements)
    readings[(2, 8)] = float("nan")
    with pytest.raises(MeasureError):
        tester.recover(readings)
    with pytest.raises(MeasureError):
        tester.worst_error(elements[:65], elements[:65], LSB_A)


def _sweep(elements, slope=1e-8):
    selected, hold, current = [], [], []
    for level in (0.0, 0.1):
        for sel in range(67):
            on = elements[sel] if sel < 66 else 0.0
            selected.append(sel)
            hold.append(level)
            current.append(on * (1 - slope * level / on if on else 1) + 1e-9)
    return selected, hold, current


def test_element_currents_interpolate_to_the_hold_voltage():
    elements = np.concatenate((np.full(64, 4 * LSB_A), [LSB_A, 2 * LSB_A]))
    selected, hold, current = _sweep(elements, slope=1e-6)
    holds = np.full(66, 0.05)
    result = tester.element_currents(selected, hold, current, holds)
    assert np.allclose(result, elements - 1e-6 * 0.05, rtol=0, atol=1e-12)
    holds[3] = 0.1
    assert tester.element_currents(selected, hold, current, holds)[3] == pytest.approx(elements[3] - 1e-7)


def test_element_sweep_must_cover_the_hold_voltage():
    elements = np.concatenate((np.full(64, 4 * LSB_A), [LSB_A, 2 * LSB_A]))
    selected, hold, current = _sweep(elements)
    with pytest.raises(MeasureError):
        tester.element_currents(selected, hold, current, np.full(66, 0.2))
    with pytest.raises(MeasureError):
        tester.element_currents(selected[:-1], hold[:-1], current[:-1], np.full(66, 0.05))


def test_hold_voltages_take_the_recovering_readings():
    voltages = {(p, c): 50 * c * LSB_A for p in tester.POINTERS for c in tester.CODE_SET}
    holds = tester.hold_voltages(voltages)
    assert holds[8 * 2 + 3] == pytest.approx(50 * 14 * LSB_A)
    assert holds[8 * 5 + 7] == pytest.approx(50 * 16 * LSB_A)
    assert holds[64] == pytest.approx(50 * 0.5 * LSB_A)
    assert holds[65] == pytest.approx(50 * 1.0 * LSB_A)


def test_unit_seven_takes_the_mean_of_seven_subarray_totals():
    # a reading of pointer 2 at code 96 that is high by 0.7 LSB raises the total of
    # subarray 5 and lowers that of subarray 6, each seen once among seven pointers
    rng = np.random.default_rng(3)
    elements = np.concatenate((4 * LSB_A * (1 + 0.01 * rng.standard_normal(64)), [1.01 * LSB_A, 1.98 * LSB_A]))
    readings = _readings(elements)
    readings[(2, 96)] += 0.7 * LSB_A
    recovered = tester.recover(readings)
    expected = elements.copy()
    expected[8 * 5 + 7] += 0.1 * LSB_A
    expected[8 * 6 + 7] -= 0.1 * LSB_A
    assert np.max(np.abs(recovered - expected)) < 1e-15


def test_cells_come_from_codes_one_and_two():
    elements = np.concatenate((np.full(64, 4 * LSB_A), [0.9 * LSB_A, 2.3 * LSB_A]))
    readings = _readings(elements)
    for p in tester.POINTERS:
        readings[(p, 1)] += 0.08 * LSB_A * (p + 1)
    recovered = tester.recover(readings)
    assert recovered[64] == pytest.approx(0.9 * LSB_A + 0.36 * LSB_A, rel=1e-12)
    assert recovered[65] == pytest.approx(2.3 * LSB_A, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_element_currents_take_off_the_idle_current_at_each_voltage(order):
    elements = np.concatenate((4 * LSB_A + 1e-7 * np.arange(64), [LSB_A, 2 * LSB_A]))
    selected, hold, current = [], [], []
    for level, idle in ((0.0, 2e-9), (0.1, 9e-9))[::order]:
        for sel in range(67):
            selected.append(sel)
            hold.append(level)
            current.append((elements[sel] * (1 - 0.2 * level) if sel < 66 else 0.0) + idle)
    holds = np.linspace(0.0, 0.1, 66)
    result = tester.element_currents(selected, hold, current, holds)
    assert np.allclose(result, elements * (1 - 0.2 * holds), rtol=0, atol=1e-15)


def _sloped_sweep(elements, slopes, levels=(0.0, 0.1), idle=(1e-9, 2e-9)):
    selected, hold, current = [], [], []
    for level, idle_current in zip(levels, idle):
        for element in range(67):
            own = 0.0 if element == 66 else elements[element] * (1 + slopes[element] * level)
            selected.append(element)
            hold.append(level)
            current.append(idle_current + own)
    return np.array(selected), np.array(hold), np.array(current)


@pytest.mark.parametrize("subarray", [3, 6])
def test_unit_seven_reference_repeats_its_recovery(subarray):
    # only unit 7 of one subarray moves with the output voltage; its reference is the
    # mean of the seven subarray totals, each at the mean voltage of its two readings
    rng = np.random.default_rng(3)
    elements = np.concatenate((4 * LSB_A * (1 + 0.01 * rng.standard_normal(64)), [LSB_A, 2 * LSB_A]))
    slopes = np.zeros(66)
    unit = 8 * subarray + 7
    slopes[unit] = 0.5
    voltages = {(p, code): 0.1 * code / 255 for p in tester.POINTERS for code in tester.CODE_SET}
    sweep = _sloped_sweep(elements, slopes)
    levels = [0.1 * (32 * m - 16) / 255 for m in range(1, 8)]
    expected = elements[unit] * (1 + 0.5 * np.mean(levels))
    reference = tester.reference_currents(*sweep, voltages)
    assert reference[unit] == pytest.approx(expected, rel=1e-9)
    flat = np.delete(np.arange(66), unit)
    assert reference[flat] == pytest.approx(elements[flat], rel=1e-9)
    # a single pair of readings (codes 0 and 32) puts it 0.1 * 96 / 255 V lower, 0.075 LSB
    single = tester.element_currents(*sweep, tester.hold_voltages(voltages))
    assert (reference[unit] - single[unit]) / LSB_A == pytest.approx(0.075, rel=0.05)
