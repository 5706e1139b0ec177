import numpy as np
import pytest

from caddis import model
from caddis.measure import MeasureError

UNIT = 31.25e-6
CURRENTS = np.concatenate((np.full(64, UNIT), [UNIT / 4, UNIT / 2]))


def _timing(on=500e-12, off=500e-12):
    zeros = np.zeros(66)
    return {"on_delay": np.full(66, on), "off_delay": np.full(66, off), "on_charge_p": zeros.copy(),
            "on_charge_n": zeros.copy(), "off_charge_p": zeros.copy(), "off_charge_n": zeros.copy()}


def _integrated(currents, timing, start, end, step=0.01e-12, span=1e-9):
    """Glitch areas by summing the outputs on a time grid against an ideal step at the
    current-weighted mean delay, each element a step at its own delay plus its charge."""
    before, after = model.controls(start, 0, 0), model.controls(end, 0, 0)
    time = np.arange(0, span, step)
    current_p = np.zeros(time.size)
    current_n = np.zeros(time.size)
    delays, weights = [], []
    charge_p = charge_n = 0.0
    for element in range(66):
        if before[element] == after[element]:
            level = currents[element] * np.ones(time.size)
            if before[element]:
                current_p += level
            else:
                current_n += level
            continue
        kind = "on" if after[element] else "off"
        delay = timing[f"{kind}_delay"][element]
        delays.append(delay)
        weights.append(currents[element])
        high = currents[element] * (time >= delay)
        current_p += high if after[element] else currents[element] - high
        current_n += currents[element] - high if after[element] else high
        charge_p += timing[f"{kind}_charge_p"][element]
        charge_n += timing[f"{kind}_charge_n"][element]
    reference = np.dot(weights, delays) / np.sum(weights)
    final_p = currents @ after
    final_n = currents @ (1 - after)
    ideal_p = np.where(time >= reference, final_p, currents @ before)
    ideal_n = np.where(time >= reference, final_n, currents @ (1 - before))
    area_p = np.sum(current_p - ideal_p) * step + charge_p
    area_n = np.sum(current_n - ideal_n) * step + charge_n
    return 50 * area_p, 50 * area_n, 50 * (area_p - area_n)


def test_common_delay_gives_no_impulse():
    for start, end in ((127, 128), (128, 127)):
        assert np.allclose(model.glitch_impulse(CURRENTS, _timing(), start, end), 0, atol=1e-20)


def test_late_turn_on_against_grid_integration():
    timing = _timing(on=520e-12, off=500e-12)
    # every charge a different value, on the elements of both groups
    for offset, name in enumerate(("on_charge_p", "on_charge_n", "off_charge_p", "off_charge_n")):
        timing[name][:] = (offset + 1) * 0.1e-15 * (1 + np.arange(66) / 66) * (-1) ** offset
    for start, end in ((127, 128), (128, 127)):
        found = model.glitch_impulse(CURRENTS, timing, start, end)
        expected = _integrated(CURRENTS, timing, start, end)
        assert np.allclose(found, expected, rtol=1e-3, atol=1e-19)


def test_carry_signs():
    # late turn-on leaves IOUTP short and IOUTN long in both directions
    timing = _timing(on=520e-12, off=500e-12)
    up = model.glitch_impulse(CURRENTS, timing, 127, 128)
    down = model.glitch_impulse(CURRENTS, timing, 128, 127)
    for impulse in (up, down):
        assert impulse[0] < 0 < impulse[1] and impulse[2] == pytest.approx(impulse[0] - impulse[1])
    # 8 units against 7.75, 20 ps apart: each group is 20 ps x (share of the other) from the reference
    area = 20e-12 * 8 * 7.75 / 15.75 * UNIT
    assert up[0] == pytest.approx(-50 * 2 * area, rel=1e-9)
    assert down[0] == pytest.approx(-50 * 2 * area, rel=1e-9)
    # late turn-off is the mirror image
    late_off = model.glitch_impulse(CURRENTS, _timing(on=500e-12, off=520e-12), 127, 128)
    assert late_off[0] == pytest.approx(50 * 2 * area, rel=1e-9)


def test_charges_add_on_their_own_output():
    timing = _timing()
    timing["on_charge_p"][:] = 1e-15
    timing["on_charge_n"][:] = -2e-15
    impulse_p, impulse_n, impulse_diff = model.glitch_impulse(CURRENTS, timing, 127, 128)
    assert impulse_p == pytest.approx(50 * 8e-15)
    assert impulse_n == pytest.approx(-50 * 16e-15)
    assert impulse_diff == pytest.approx(50 * 24e-15)


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        model.glitch_impulse(CURRENTS, _timing(), 128, 128)
    with pytest.raises(MeasureError):
        model.glitch_impulse(CURRENTS, _timing(), 127, 256)
    timing = _timing()
    timing["on_delay"][33] = np.nan
    with pytest.raises(MeasureError):
        model.glitch_impulse(CURRENTS, timing, 127, 128)
    with pytest.raises(MeasureError):
        model.glitch_impulse(CURRENTS[:64], _timing(), 127, 128)
