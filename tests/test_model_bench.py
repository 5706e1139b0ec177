import numpy as np
import pytest

from caddis import model_bench
from caddis.measure import MeasureError

STEP = 5e-12
UNIT = 31.25e-6


def _edge(time, at, width=40e-12):
    return 0.5 * (1 + np.tanh((time - at) / width))


def _clock(time, vddd=1.8):
    """High until 5 ns, then rising every 10 ns from 10 ns, as the skew deck's clock."""
    level = 1 - _edge(time, 5e-9)
    for rise in np.arange(10e-9, 70e-9, 10e-9):
        level += _edge(time, rise) - _edge(time, rise + 5e-9)
    return vddd * level


def _glitch(time, at, charge, width=60e-12):
    return charge * np.exp(-0.5 * ((time - at) / width) ** 2) / (width * np.sqrt(2 * np.pi))


def _records(on_delay, off_delay, charge_p, charge_n, held=(7, 39)):
    """Every element on at 10 and 30 ns and off at 20 and 40 ns, as the skew deck switches them,
    element held[0] only at pointer 4 (30 and 40 ns) and held[1] only at pointer 0."""
    time = np.arange(0, 50e-9 + STEP / 2, STEP)
    count = len(on_delay)
    currents_p = np.zeros((count, time.size))
    currents_n = np.zeros((count, time.size))
    for element in range(count):
        edges = ((10e-9, 20e-9), (30e-9, 40e-9))
        if element == held[0]:
            edges = edges[1:]
        elif element == held[1]:
            edges = edges[:1]
        on_share = np.zeros(time.size)
        for rise, fall in edges:
            on_share += _edge(time, rise + on_delay[element]) - _edge(time, fall + off_delay[element])
            for at in (rise + on_delay[element], fall + off_delay[element]):
                currents_p[element] += _glitch(time, at + 300e-12, charge_p[element])
                currents_n[element] += _glitch(time, at + 300e-12, charge_n[element])
        currents_p[element] += UNIT * on_share
        currents_n[element] += UNIT * (1 - on_share)
    return time, _clock(time), currents_p, currents_n


def test_delays_and_charges_of_every_element():
    count = model_bench.ELEMENTS
    on = 500e-12 + 2e-12 * np.arange(count)
    off = 560e-12 - 1e-12 * np.arange(count)
    charge_p = 0.2e-15 * (1 + np.arange(count) / count)
    charge_n = -0.1e-15 * np.ones(count)
    timing = model_bench.element_timing(*_records(on, off, charge_p, charge_n), vddd=1.8)
    assert np.allclose(timing["on_delay"], on, atol=0.3e-12)
    assert np.allclose(timing["off_delay"], off, atol=0.3e-12)
    # each edge carries the glitch once, on both outputs
    for name in ("on", "off"):
        assert np.allclose(timing[f"{name}_charge_p"], charge_p, rtol=0.02, atol=2e-18)
        assert np.allclose(timing[f"{name}_charge_n"], charge_n, rtol=0.02, atol=2e-18)


def test_late_turn_off_is_not_taken_for_turn_on():
    count = model_bench.ELEMENTS
    on = np.full(count, 500e-12)
    off = np.full(count, 500e-12)
    off[12] = 700e-12
    timing = model_bench.element_timing(*_records(on, off, np.zeros(count), np.zeros(count)), vddd=1.8)
    assert timing["off_delay"][12] == pytest.approx(700e-12, abs=0.3e-12)
    assert timing["on_delay"][12] == pytest.approx(500e-12, abs=0.3e-12)


def test_element_switching_the_wrong_way_fails():
    count = model_bench.ELEMENTS
    time, clock, currents_p, currents_n = _records(np.full(count, 5e-10), np.full(count, 5.2e-10),
                                                   np.zeros(count), np.zeros(count))
    currents_p[3], currents_n[3] = currents_n[3].copy(), currents_p[3].copy()
    with pytest.raises(MeasureError, match="wrong way"):
        model_bench.element_timing(time, clock, currents_p, currents_n, vddd=1.8)


def test_element_that_never_switches_fails():
    count = model_bench.ELEMENTS
    time, clock, currents_p, currents_n = _records(np.full(count, 5e-10), np.full(count, 5.2e-10),
                                                   np.zeros(count), np.zeros(count))
    currents_p[20] = 0.0
    currents_n[20] = UNIT
    with pytest.raises(MeasureError, match="element 20 has no turn-on delay"):
        model_bench.element_timing(time, clock, currents_p, currents_n, vddd=1.8)


def test_missing_clock_edge_fails():
    count = model_bench.ELEMENTS
    time, clock, currents_p, currents_n = _records(np.full(count, 5e-10), np.full(count, 5.2e-10),
                                                   np.zeros(count), np.zeros(count))
    clock[time > 35e-9] = 0.0
    with pytest.raises(MeasureError, match="no rising clock edge near 40 ns"):
        model_bench.element_timing(time, clock, currents_p, currents_n, vddd=1.8)


def _static(codes=None, pointers=None):
    tester_codes = [0, 1, 2, 4, 8, 12, 16, 20, 24, 28, 32, 64, 96, 128, 160, 192, 224]
    code = np.array([c for _ in range(8) for c in tester_codes] + list(model_bench.AGREEMENT_CODES), float)
    pointer = np.array([p for p in range(8) for _ in tester_codes] + [0] * 64, float)
    if codes is not None:
        code = codes
    if pointers is not None:
        pointer = pointers
    return {"code": code, "pointer": pointer, "current_p": code * 7.8e-6, "current_n": (259 - code) * 7.8e-6}


def test_static_readings_split_tester_and_agreement_points():
    readings, current_p, current_n = model_bench.static_readings(_static())
    assert readings[(3, 96)] == pytest.approx(96 * 7.8e-6)
    assert len(readings) == 136
    assert current_p[5] == pytest.approx(23 * 7.8e-6)
    assert current_n[5] == pytest.approx(236 * 7.8e-6)


def test_static_readings_refuse_a_short_or_shifted_sweep():
    data = _static()
    short = {name: values[:-1] for name, values in data.items()}
    with pytest.raises(MeasureError, match="200"):
        model_bench.static_readings(short)
    shifted = _static(pointers=np.concatenate((data["pointer"][:136], np.ones(64))))
    with pytest.raises(MeasureError, match="pointer 0"):
        model_bench.static_readings(shifted)


def test_sine_codes_span_full_scale_at_the_record_bin():
    codes = model_bench.sine_codes()
    assert codes.min() == 0 and codes.max() == 255
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))
    assert int(np.argmax(spectrum)) == model_bench.SINE_BIN


def test_nominal_currents_keep_the_unit_and_binary_weights():
    currents = np.concatenate((np.linspace(30e-6, 32e-6, 64), [9e-6, 14e-6]))
    nominal = model_bench.nominal_currents(currents)
    assert np.all(nominal[:64] == pytest.approx(31e-6))
    assert nominal[64] == pytest.approx(31e-6 / 4)
    assert nominal[65] == pytest.approx(31e-6 / 2)


def test_static_point_off_the_total_current_fails():
    data = _static()
    data["current_p"] = data["current_p"].copy()
    data["current_p"][17] = 57.6
    with pytest.raises(MeasureError, match="total current"):
        model_bench.static_readings(data)


def _fake_model(monkeypatch, spur_levels, static_error, noise_scale):
    """Stand-ins for the Icarus runs: frozen pointer k carries a third harmonic of spur_levels[k],
    the static record is off by static_error = (on IOUTP, on IOUTN), and the code-128 hold is
    white with noise_scale = (IOUTP, IOUTN)."""
    from caddis import model

    count = model_bench.RECORD
    phase = 2 * np.pi * model_bench.SINE_BIN * np.arange(count) / count
    sine = 1e-3 * np.sin(phase)
    generator = np.random.default_rng(7)

    def records(params, wanted, workdir):
        out = [(sine + 1e-9 * np.sin(3 * phase), 0 * sine)]
        for level in spur_levels:
            out.append((sine + level * 1e-3 * np.sin(3 * phase), 0 * sine))
        held = np.repeat(model_bench.AGREEMENT_CODES, 2).astype(float) * 7.8125e-6
        out.append((held + static_error[0], (259 * 7.8125e-6 - held) + static_error[1]))
        size = model_bench.HOLD_SAMPLES + model_bench.SETTLE_SAMPLES
        out.append(tuple(scale * generator.standard_normal(size) for scale in noise_scale))
        assert len(wanted) == len(out)
        return out

    def single(params, codes, freeze, pointer, workdir):
        size = model_bench.HOLD_SAMPLES + model_bench.SETTLE_SAMPLES
        return 1e-7 * generator.standard_normal(size), 1e-7 * generator.standard_normal(size)

    monkeypatch.setattr(model, "simulate_records", records)
    monkeypatch.setattr(model, "simulate", single)


def _timing():
    count = model_bench.ELEMENTS
    zeros = np.zeros(count)
    return {"on_delay": np.linspace(5e-10, 5.2e-10, count), "off_delay": np.full(count, 5.1e-10),
            "on_charge_p": zeros, "on_charge_n": zeros, "off_charge_p": zeros, "off_charge_n": zeros}


@pytest.mark.parametrize("levels, worst", [([1e-4, 1e-3, 1e-5, 1e-5, 1e-5, 1e-5, 1e-5, 3e-4], 1),
                                            ([1e-5, 3e-4, 1e-5, 1e-5, 1e-5, 1e-5, 1e-5, 1e-3], 7)])
def test_figures_take_the_worst_frozen_pointer(tmp_path, monkeypatch, levels, worst):
    _fake_model(monkeypatch, levels, (0.0, 0.0), (1e-7, 1e-7))
    transistor = np.array(model_bench.AGREEMENT_CODES) * 7.8125e-6
    values = model_bench.figures(tmp_path, np.full(66, 31.25e-6), _timing(), transistor,
                                 259 * 7.8125e-6 - transistor)
    assert values["worst_frozen_pointer"] == worst
    assert values["sfdr_frozen_dbc"] == pytest.approx(20 * np.log10(1 / max(levels)), abs=0.01)
    assert values["dem_gain_db"] == pytest.approx(values["sfdr_dbc"] - values["sfdr_frozen_dbc"])


@pytest.mark.parametrize("error, expected", [((2 * 7.8125e-6, 0.5 * 7.8125e-6), 2.0),
                                             ((0.5 * 7.8125e-6, -3 * 7.8125e-6), 3.0)])
def test_figures_take_the_worse_output_for_agreement_and_noise(tmp_path, monkeypatch, error, expected):
    scale = (1e-7, 3e-7) if expected == 3.0 else (3e-7, 1e-7)
    _fake_model(monkeypatch, [1e-5] * 8, error, scale)
    transistor = np.array(model_bench.AGREEMENT_CODES) * 7.8125e-6
    values = model_bench.figures(tmp_path, np.full(66, 31.25e-6), _timing(), transistor,
                                 259 * 7.8125e-6 - transistor)
    assert values["agreement_lsb"] == pytest.approx(expected, rel=1e-6)
    # white samples of 3e-7 A rms at 100 MS/s, with the hold's sinc at 10 MHz
    white = np.sqrt(2 * (3e-7) ** 2 / 100e6) * np.sinc(0.1) * 1e12
    assert values["dem_noise_pa"] == pytest.approx(white, rel=0.1)


def _ringing(first, dip, second, edge=10e-9):
    """IOUTP current of one turn-on that crosses halfway at first, falls back below it at dip
    and crosses again at second (delays after edge); IOUTN carries the rest of the unit."""
    time = np.arange(0, edge + 12e-9, STEP)
    knots = edge + np.array([0, first - 20e-12, first + 20e-12, dip - 20e-12, dip + 20e-12,
                             second - 20e-12, second + 20e-12, 11e-9])
    levels = UNIT * np.array([0, 0.3, 0.7, 0.7, 0.3, 0.3, 1, 1])
    current_p = np.interp(time, knots, levels)
    return time, current_p, UNIT - current_p


@pytest.mark.parametrize("first, second", [(300e-12, 700e-12), (450e-12, 900e-12)])
def test_delay_is_the_first_halfway_crossing(first, second):
    time, current_p, current_n = _ringing(first, (first + second) / 2, second)
    result = model_bench.transition(time, current_p, current_n, 10e-9)
    assert result is not None
    turns_on, delay, _, _ = result
    assert turns_on
    assert delay == pytest.approx(first, abs=0.5e-12)


@pytest.mark.parametrize("wider", ["on", "off"])
def test_delay_spread_takes_both_edges(wider):
    count = model_bench.ELEMENTS
    narrow = 500e-12 + 1e-12 * np.arange(count) / count      # 1 ps
    wide = 520e-12 + 30e-12 * np.arange(count)[::-1] / count   # 30 ps, later than every narrow delay
    timing = {"on_delay": wide if wider == "on" else narrow, "off_delay": narrow if wider == "on" else wide}
    # from the earliest narrow delay to the latest wide one
    expected = wide.max() - narrow.min()
    assert model_bench.delay_spread(timing) == pytest.approx(expected, rel=1e-9)
    # neither edge's spread alone comes near it
    assert expected - (wide.max() - wide.min()) > 10e-12


def test_delay_spread_refuses_a_missing_edge():
    with pytest.raises(KeyError):
        model_bench.delay_spread({"on_delay": np.full(66, 5e-10)})
