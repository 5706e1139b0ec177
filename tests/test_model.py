import math
import shutil
import subprocess

import numpy as np
import pytest

from caddis import dem, model
from caddis.measure import MeasureError

UNIT = 31.25e-6
PERIOD = 10e-9
SIGNAL_BIN = 1843


def nominal_currents():
    currents = np.full(66, UNIT)
    currents[64] = UNIT / 4
    currents[65] = UNIT / 2
    return currents


def columns(on=100e-12, off=101e-12):
    return [nominal_currents(), np.full(66, on), np.full(66, off), *np.zeros((4, 66))]


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is missing"
    return tmp_path_factory.mktemp("model")


def write(path, values):
    return model.write_params(path, *values)


# PERIOD AVERAGE

def test_period_average_by_hand(workdir, tmp_path):
    values = columns(on=0.6e-9, off=0.6e-9)
    currents, on, off, on_p, on_n, off_p, off_n = values
    # unit 0 of subarray 0, the ULSB unit at PTR = 0
    currents[0], on[0], off[0] = 32e-6, 1.0e-9, 2.0e-9
    on_p[0], on_n[0], off_p[0], off_n[0] = 2e-15, -1e-15, -3e-15, 4e-15
    # quarter cell
    currents[64], on[64], off[64], on_p[64] = 8e-6, 0.5e-9, 4.0e-9, 1e-15
    # half cell
    currents[65], on[65], off[65], off_n[65] = 16e-6, 2.5e-9, 7.5e-9, -2e-15
    params = write(tmp_path / "hand.params", values)

    # Codes 7, 7, 4, 0, 0 at PTR = 0. The other 63 units stay on IOUTN: 63 x 31.25 = 1968.75 uA.
    # 0 -> 7, three turn on:
    #   P = 32 x 0.9 + 0.2 (2 fC / 10 ns) + 8 x 0.95 + 0.1 + 16 x 0.75 = 48.7 uA
    #   N = 1968.75 + 32 x 0.1 - 0.1 + 8 x 0.05 + 16 x 0.25 = 1976.25 uA
    # 7 -> 7: P = 56, N = 1968.75
    # 7 -> 4, quarter and half turn off:
    #   P = 32 + 8 x 0.4 + 16 x 0.75 = 47.2 uA
    #   N = 1968.75 + 8 x 0.6 + 16 x 0.25 - 0.2 = 1977.35 uA
    # 4 -> 0, unit 0 turns off:
    #   P = 32 x 0.2 - 0.3 = 6.1 uA
    #   N = 1968.75 + 8 + 16 + 32 x 0.8 + 0.4 = 2018.75 uA
    # 0 -> 0: P = 0, N = 1968.75 + 56 = 2024.75
    ioutp, ioutn = model.simulate(params, [7, 7, 4, 0, 0], 1, 0, workdir)
    assert ioutp * 1e6 == pytest.approx([48.7, 56.0, 47.2, 6.1, 0.0], abs=1e-9)
    assert ioutn * 1e6 == pytest.approx([1976.25, 1968.75, 1977.35, 2018.75, 2024.75], abs=1e-9)


def test_states_follow_the_mapping_and_the_lfsr(workdir, tmp_path):
    params = write(tmp_path / "nominal.params", columns())
    generator = np.random.default_rng(3)
    codes = generator.integers(0, 256, 300)
    pointers = generator.integers(0, 8, 300)
    (dem_states, dem_p, dem_n), (frozen_states, frozen_p, _) = model._run(
        params, [(codes, 0, 0), (codes, 1, pointers)], workdir)
    draws = zip(*dem.lfsr_draws(codes.size))
    expected = np.array([model.controls(code, p, r) for code, (p, r) in zip(codes, draws)])
    assert np.array_equal(model.states_of(dem_states), expected)
    frozen = np.array([model.controls(code, p, 0) for code, p in zip(codes, pointers)])
    assert np.array_equal(model.states_of(frozen_states), frozen)
    # IOUTP carries CODE LSB and IOUTN 259 - CODE, each within the 1 % that the delays move it
    lsb = UNIT / 4
    assert np.max(np.abs(frozen_p / lsb - codes)) < 0.02 * 255
    assert np.allclose(dem_p + dem_n, nominal_currents().sum(), rtol=1e-12)


# SKEW AND SFDR

def _sfdr_pair(params, workdir):
    codes = model.sine_codes(SIGNAL_BIN)
    records = model.simulate_records(params, [(codes, 0, 0), (codes, 1, 0)], workdir)
    return [model.sfdr_dbc(ioutp - ioutn, SIGNAL_BIN) for ioutp, ioutn in records]


def test_large_skew_lowers_sfdr_and_equal_skew_does_not(workdir, tmp_path):
    ideal = model.sfdr_dbc(model.sine_codes(SIGNAL_BIN).astype(float), SIGNAL_BIN)

    # Equal delays are a linear filter that leaves the code's own spurs in place. The
    # 1 ps between turn-on and turn-off adds an even-order term near -90 dBc.
    equal = _sfdr_pair(write(tmp_path / "equal.params", columns()), workdir)
    assert equal == pytest.approx([ideal, ideal], abs=0.3)

    # With DEM on, 200 ps on one subarray is redrawn into noise below the code's
    # own spurs (-67 dBc), so the late subarray is 1 ns behind.
    late = columns()
    late[1][24:32] += 1e-9
    late[2][24:32] += 1e-9
    skewed = _sfdr_pair(write(tmp_path / "late.params", late), workdir)
    assert skewed[0] < equal[0] - 5
    assert skewed[1] < equal[1] - 15


# CLOSED FORM

def _unequal(seed):
    generator = np.random.default_rng(seed)
    currents = nominal_currents()
    currents[:64] *= 1 + 0.001 * generator.standard_normal(64)
    currents[:64].reshape(8, 8)[:, :] *= (1 + 0.0002 * np.arange(-4, 4))[:, None]
    on = 500e-12 + 20e-12 * np.repeat(generator.permutation(8), 8).astype(float)
    on = np.concatenate([on, [510e-12, 490e-12]]) + 3e-12 * generator.standard_normal(66)
    off = on + 15e-12 + 2e-12 * generator.standard_normal(66)
    charge = 2e-16 * generator.standard_normal((4, 66))
    return [currents, on, off, *charge]


def _period_average(values, states):
    """IOUTP and IOUTN of a control sequence, straight from the transition table."""
    currents, on, off, on_p, on_n, off_p, off_n = values
    before = np.vstack([np.zeros((1, 66), dtype=int), states[:-1]])
    stay_on, stay_off = before & states, (1 - before) & (1 - states)
    rise, fall = (1 - before) & states, before & (1 - states)
    ioutp = stay_on * currents + rise * (currents * (PERIOD - on) + on_p) / PERIOD \
        + fall * (currents * off + off_p) / PERIOD
    ioutn = stay_off * currents + rise * (currents * on + on_n) / PERIOD \
        + fall * (currents * (PERIOD - off) + off_n) / PERIOD
    return ioutp.sum(axis=1), ioutn.sum(axis=1)


def _draw_states(code, pointers, rotations):
    table = np.array([[model.controls(code, p, r) for r in range(7)] for p in range(8)])
    return table[pointers, rotations]


@pytest.mark.parametrize("code", [128, 77])
def test_closed_form_against_white_draws(code):
    values = _unequal(11)
    generator = np.random.default_rng(code)
    count = 200000
    pointers = generator.integers(0, 8, count)
    rotations = generator.choice(7, count, p=dem.rotation_weights())
    ioutp, ioutn = _period_average(values, _draw_states(code, pointers, rotations))
    closed = model.redraw_noise(*values, code=code)
    # sample 0 carries the switching from reset
    simulated = (model.noise_density(ioutp[1:]), model.noise_density(ioutn[1:]))
    assert closed == pytest.approx(simulated, rel=0.015)
    # the skew must dominate, or the test would only check the current mismatch
    still = model.redraw_noise(values[0], *np.zeros((6, 66)), code=code)
    assert closed[0] > 2 * still[0]


def test_closed_form_against_a_long_dem_run(workdir, tmp_path):
    values = _unequal(11)
    params = write(tmp_path / "unequal.params", values)
    count = 20000
    ioutp, ioutn = model.simulate(params, np.full(count, 128), 0, 0, workdir)

    # the model is the transition table driven by the encoder's own draws
    states = _draw_states(128, *dem.lfsr_draws(count))
    expected_p, expected_n = _period_average(values, states)
    assert np.allclose(ioutp, expected_p, rtol=0, atol=1e-15)
    assert np.allclose(ioutn, expected_n, rtol=0, atol=1e-15)

    # Every bit of an encoder draw is the XOR of two bits of the two draws before it,
    # so the draws are independent in pairs but not in threes, and the lag-1 term
    # departs from the white-draw value. Over eight parts drawn like this one the
    # density at code 128 lies -6.7 % to +5.4 % from the closed form (100000 clocks),
    # and this part is at -3.1 %.
    closed = model.redraw_noise(*values, code=128)
    simulated = (model.noise_density(ioutp[1:]), model.noise_density(ioutn[1:]))
    assert closed == pytest.approx(simulated, rel=0.05)


def test_closed_form_without_skew_is_the_dem_redraw_noise():
    values = _unequal(5)
    zero = np.zeros(66)
    closed = model.redraw_noise(values[0], zero, zero, zero, zero, zero, zero)
    expected = dem.redraw_noise(dem.subarray_sums(values[0]))
    assert closed == pytest.approx((expected, expected), rel=1e-9)


def test_closed_form_of_one_late_subarray():
    # Equal currents keep the turned-on and turned-off currents equal at a steady code, so
    # the common 1 ps cancels. Subarray 0 is late by d on both edges, and each sample is
    # I_s d / T x (off_n - on_n), where on_n and off_n (0 or 1) say whether it turned on or
    # off. At code 128 it is on IOUTP in exactly half of the draws, so each is 1 with
    # probability 1/4, never both.
    late = 100e-12
    zero = np.zeros(66)
    on = np.full(66, 1e-12)
    on[:8] += late
    subarray = 8 * UNIT
    closed = model.redraw_noise(nominal_currents(), on, on, zero, zero, zero, zero)
    # x = off_n - on_n: E x^2 = 1/2, and E x_n x_(n+1) = -(1/8 + 1/8) from the
    # sequences on IOUTP, off, on and off, on, off
    amplitude = subarray * late / PERIOD
    spectrum = amplitude ** 2 * (0.5 - 2 * 0.25 * math.cos(2 * math.pi * 0.1))
    expected = math.sqrt(2 * spectrum * PERIOD) * np.sinc(0.1)
    assert closed[0] == pytest.approx(expected, rel=1e-9)
    assert closed[1] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("column, worse", [(5, 0), (6, 1)])
def test_closed_form_noise_takes_the_worse_output(column, worse):
    values = _unequal(4)
    values[column][:8] += 1e-14   # turn-off charge of subarray 0 on one output only
    timing = dict(zip(model.FIELDS[1:], values[1:]))
    both = model.redraw_noise(*values, code=96)
    assert both[worse] > both[1 - worse]
    assert model.closed_form_noise(values[0], timing, code=96) == both[worse]


def test_closed_form_refuses_bad_input():
    values = columns()
    with pytest.raises(MeasureError):
        model.redraw_noise(*values, code=256)
    values[1][3] = np.nan
    with pytest.raises(MeasureError):
        model.redraw_noise(*values)


# PARAMETER FILE

def test_write_params_round_trip(tmp_path):
    values = _unequal(2)
    path = write(tmp_path / "round.params", values)
    read = model.read_params(path)
    assert read["period"] == PERIOD
    for name, column in zip(model.FIELDS, values):
        assert np.array_equal(read[name], column)


@pytest.mark.parametrize("column, index, value", [
    (1, 5, np.nan),          # missing on-delay
    (2, 65, np.nan),         # missing off-delay
    (1, 0, 0.0),             # delay at zero
    (2, 9, 10e-9),           # delay at the period
    (1, 64, 12e-9),          # delay beyond the period
    (0, 3, -1e-6),           # negative current
    (3, 7, np.inf),          # charge not finite
])
def test_write_params_refuses(tmp_path, column, index, value):
    values = columns()
    values[column][index] = value
    with pytest.raises(MeasureError):
        write(tmp_path / "bad.params", values)


def test_write_params_refuses_equal_delays(tmp_path):
    with pytest.raises(MeasureError, match="equal"):
        write(tmp_path / "blind.params", columns(on=100e-12, off=100e-12))
    with pytest.raises(MeasureError):
        write(tmp_path / "short.params", [column[:65] for column in columns()])


def _garble(text, kind):
    lines = text.splitlines()
    if kind == "short line":
        lines[10] = " ".join(lines[10].split()[:7])
    elif kind == "garbled number":
        lines[20] = lines[20].replace("e-05", "x-05", 1)
    elif kind == "trailing field":
        lines[30] += " 1"
    elif kind == "index out of range":
        lines[66] = "66" + lines[66][2:]
    elif kind == "repeated index":
        lines[5] = "3" + lines[5][1:]
    elif kind == "index not whole":
        lines[5] = "4.0" + lines[5][1:]
    elif kind == "missing line":
        del lines[40]
    elif kind == "negative current":
        fields = lines[12].split()
        fields[1] = "-" + fields[1]
        lines[12] = " ".join(fields)
    elif kind == "delay outside":
        fields = lines[13].split()
        fields[3] = "1.5e-08"
        lines[13] = " ".join(fields)
    elif kind == "nan":
        fields = lines[14].split()
        fields[4] = "nan"
        lines[14] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["short line", "garbled number", "trailing field", "index out of range",
                                  "repeated index", "index not whole", "missing line", "negative current",
                                  "delay outside", "nan"])
def test_model_fails_on_a_garbled_parameter_file(workdir, tmp_path, kind):
    good = write(tmp_path / "good.params", columns())
    bad = tmp_path / "bad.params"
    bad.write_text(_garble(good.read_text(), kind))
    with pytest.raises(MeasureError, match="FATAL"):
        model.simulate(bad, [0, 1, 2], 1, 0, workdir)


def test_model_fails_on_a_missing_parameter_file(workdir, tmp_path):
    with pytest.raises(MeasureError):
        model.simulate(tmp_path / "absent.params", [0, 1, 2], 1, 0, workdir)


def test_model_stops_without_its_parameter_file(workdir, tmp_path):
    # simulate() reads the header first, so the model's own check is run by hand
    binary = model._compile(workdir)
    (tmp_path / model.STIMULUS_FILE).write_text("1800\n")
    run = subprocess.run(["vvp", "-n", str(binary), "+count=1", "+period_ns=10"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "cannot open parameter file" in run.stdout + run.stderr


def test_simulate_refuses_bad_stimulus(workdir, tmp_path):
    params = write(tmp_path / "good.params", columns())
    with pytest.raises(MeasureError):
        model.simulate(params, [0, 256], 1, 0, workdir)
    with pytest.raises(MeasureError):
        model.simulate(params, [0, 1], 1, 8, workdir)
    with pytest.raises(MeasureError):
        model.simulate(params, [0, 1], [1, 0, 1], 0, workdir)


# FIGURES

def _tone(amplitude, bin_, phase=0.3):
    n = np.arange(model.RECORD)
    return amplitude * np.cos(2 * np.pi * bin_ * n / model.RECORD + phase)


@pytest.mark.parametrize("order", [1, -1])
def test_sfdr_of_a_tone_with_two_spurs(order):
    small, large = (1e-3, 3e-3)[::order]
    samples = 5.0 + _tone(1.0, SIGNAL_BIN) + _tone(small, 100) + _tone(large, 1500)
    assert model.sfdr_dbc(samples, SIGNAL_BIN) == pytest.approx(-20 * math.log10(3e-3), abs=1e-6)


def test_sfdr_counts_the_nyquist_bin_once():
    alternating = 2e-3 * (-1.0) ** np.arange(model.RECORD)
    samples = _tone(1.0, SIGNAL_BIN) + alternating + _tone(1e-3, 7)
    # +-a at fs/2 carries the power a^2, that of a sinusoid of amplitude a sqrt(2)
    assert model.sfdr_dbc(samples, SIGNAL_BIN) == pytest.approx(-20 * math.log10(2e-3 * math.sqrt(2)), abs=1e-6)


def test_sfdr_refuses_bad_records():
    samples = _tone(1.0, SIGNAL_BIN) + _tone(1e-3, 9)
    with pytest.raises(MeasureError):
        model.sfdr_dbc(samples[:-1], SIGNAL_BIN)
    with pytest.raises(MeasureError):
        model.sfdr_dbc(samples, 2048)
    samples[17] = np.nan
    with pytest.raises(MeasureError):
        model.sfdr_dbc(samples, SIGNAL_BIN)


def test_noise_density_of_white_noise():
    sigma = 2e-6
    samples = 1e-3 + sigma * np.random.default_rng(8).standard_normal(1 << 16)
    expected = sigma * math.sqrt(2 / dem.FS_HZ) * np.sinc(0.1)
    assert model.noise_density(samples) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_density_of_a_moving_average(sign):
    # x_n + b x_(n-1) has the spectrum 1 + b^2 + 2 b cos(2 pi f / fs) over the white one
    white = np.random.default_rng(9).standard_normal((1 << 16) + 1)
    b = 0.5 * sign
    samples = white[1:] + b * white[:-1]
    expected = math.sqrt(2 * (1 + b * b + 2 * b * math.cos(0.2 * math.pi)) / dem.FS_HZ) * np.sinc(0.1)
    assert model.noise_density(samples) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("delay", [2, 3, 4, 5])
def test_noise_density_sums_every_lag_up_to_the_last(delay):
    # x_n + b x_(n-d) adds 2 b cos(2 pi d f / fs), which the default four lags hold up to d = 4
    white = np.random.default_rng(10 + delay).standard_normal((1 << 16) + delay)
    b = 0.5
    samples = white[delay:] + b * white[:-delay]
    spectrum = 1 + b * b
    if delay <= 4:
        spectrum += 2 * b * math.cos(0.2 * math.pi * delay)
    expected = math.sqrt(2 * spectrum / dem.FS_HZ) * np.sinc(0.1)
    assert model.noise_density(samples) == pytest.approx(expected, rel=0.03)


def test_noise_density_refuses_bad_records():
    samples = np.random.default_rng(1).standard_normal(4096)
    with pytest.raises(MeasureError):
        model.noise_density(samples[:100])
    with pytest.raises(MeasureError):
        model.noise_density(samples, frequency=60e6)
    samples[5] = np.nan
    with pytest.raises(MeasureError):
        model.noise_density(samples)
