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


# TRANSISTOR BENCH

from caddis import measure, post  # noqa: E402
from caddis.measure import LSB_A  # noqa: E402

STEP_S = 1e-12
DELAY_S = 600e-12


def _smooth_step(time, at, width=20e-12):
    return 0.5 * (1 + np.tanh((time - at) / width))


def _pulse(time, at, charge, width=50e-12):
    return charge * np.exp(-0.5 * ((time - at) / width) ** 2) / (width * np.sqrt(2 * np.pi))


def _glitch_record(folder, late_up, late_down, charges, vddd=1.8):
    """Outputs of the glitch deck: 0 to 127 at 10 ns, 127 to 128 at 20 ns and back at 30 ns,
    each step DELAY_S after its clock edge plus its lateness, with glitch charges
    {(direction, output): coulomb} 300 ps after the step."""
    time = np.arange(0, 40e-9 + STEP_S / 2, STEP_S)
    clock = vddd * (1 - _smooth_step(time, 5e-9))
    for rise in (10e-9, 20e-9, 30e-9):
        clock += vddd * (_smooth_step(time, rise) - _smooth_step(time, rise + 5e-9))
    code = 127 * _smooth_step(time, 10e-9 + DELAY_S)
    code += _smooth_step(time, 20e-9 + DELAY_S + late_up) - _smooth_step(time, 30e-9 + DELAY_S + late_down)
    ioutp = code * LSB_A
    ioutn = (259 - code) * LSB_A
    for (direction, output), charge in charges.items():
        at = (20e-9 if direction == "up" else 30e-9) + DELAY_S + 300e-12
        if output == "p":
            ioutp = ioutp + _pulse(time, at, charge)
        else:
            ioutn = ioutn + _pulse(time, at, charge)
    names = ["time", "v(clk)", "v(vddd)", "i(vmp)", "i(vmn)"]
    rows = np.column_stack((time, clock, np.full(time.size, vddd), ioutp, ioutn))
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "glitch.txt").write_text("\n".join(lines) + "\n")


def _printed(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.strip().splitlines()}


CHARGES = {("up", "p"): 1.0e-15, ("up", "n"): -0.4e-15, ("down", "p"): 0.3e-15, ("down", "n"): -1.6e-15}


def test_glitch_bench_against_known_areas(tmp_path, capsys):
    late_up, late_down = 40e-12, -25e-12
    _glitch_record(tmp_path, late_up, late_down, CHARGES)
    post.glitch(tmp_path)
    figures = _printed(capsys.readouterr().out)
    assert figures["glitch_delay_ps"] == pytest.approx(600, abs=0.5)
    # a late rise of IOUTP leaves it one LSB short for that long, and IOUTN one LSB long
    expected = {
        "up_p": CHARGES[("up", "p")] - LSB_A * late_up,
        "up_n": CHARGES[("up", "n")] + LSB_A * late_up,
        "down_p": CHARGES[("down", "p")] + LSB_A * late_down,
        "down_n": CHARGES[("down", "n")] - LSB_A * late_down,
    }
    for name, area in expected.items():
        assert figures[f"glitch_{name}_pvs"] == pytest.approx(50 * area * 1e12, abs=2e-4)
    for direction in ("up", "down"):
        assert figures[f"glitch_{direction}_diff_pvs"] == pytest.approx(
            50 * (expected[f"{direction}_p"] - expected[f"{direction}_n"]) * 1e12, abs=4e-4)
    assert figures["glitch_pvs"] == pytest.approx(
        max(abs(figures[f"glitch_{d}_{o}_pvs"]) for d in ("up", "down") for o in ("p", "n", "diff")))


def test_glitch_worst_in_either_direction(tmp_path, capsys):
    # the worst by magnitude, on either output and in either direction, of either sign
    for charges in ({("up", "p"): 2e-15}, {("up", "p"): -2e-15}, {("down", "n"): 2e-15}):
        _glitch_record(tmp_path, 0.0, 0.0, charges)
        post.glitch(tmp_path)
        figures = _printed(capsys.readouterr().out)
        assert figures["glitch_pvs"] == pytest.approx(0.1, abs=5e-4)


def test_glitch_refuses_a_record_that_does_not_carry(tmp_path):
    _glitch_record(tmp_path, 0.0, 0.0, {})
    text = (tmp_path / "glitch.txt").read_text().splitlines()
    # IOUTN written into IOUTP's column: the outputs step the wrong way
    rows = [line.split() for line in text[1:]]
    swapped = [text[0]] + [" ".join([row[0], row[1], row[2], row[4], row[3]]) for row in rows]
    (tmp_path / "glitch.txt").write_text("\n".join(swapped) + "\n")
    with pytest.raises(MeasureError):
        post.glitch(tmp_path)


def test_glitch_needs_its_record_and_edges(tmp_path):
    with pytest.raises(MeasureError):
        post.glitch(tmp_path)
    _glitch_record(tmp_path, 0.0, 0.0, {})
    text = (tmp_path / "glitch.txt").read_text().splitlines()
    # the record cut at 25 ns loses the last edge's period
    kept = [text[0]] + [line for line in text[1:] if float(line.split()[0]) < 25e-9]
    (tmp_path / "glitch.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError):
        post.glitch(tmp_path)


def test_glitch_area_of_a_pure_late_step():
    time = np.arange(0, 12e-9, 1e-12)
    current = 5e-6 * _smooth_step(time, 1.2e-9)
    # ideal step at 1.0 ns, the real one 200 ps later: 5 uA x 200 ps short
    area = measure.glitch_area(time, current, 1e-9, 1.0e-9 + 1e-12, 10e-9)
    assert area == pytest.approx(-5e-6 * 199e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.glitch_area(time, current, 1e-9, 12e-9, 10e-9)
