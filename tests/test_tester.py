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
