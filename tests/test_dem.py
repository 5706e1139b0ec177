import numpy as np
import pytest
from scipy import signal

from caddis import dem
from caddis.measure import MeasureError

UNIT = 31.25e-6


def _sequence_density(subarrays, samples=1 << 17):
    pointers, rotations = dem.lfsr_draws(samples)
    output = dem.draw_table(subarrays)[pointers, rotations]
    frequency, psd = signal.welch(output, fs=dem.FS_HZ, nperseg=1000, detrend="constant")
    band = (frequency > 5e6) & (frequency < 15e6)
    # the sequence is white, so the band's mean stands for 10 MHz
    return np.sqrt(np.mean(psd[band])) * abs(np.sinc(dem.NOISE_HZ / dem.FS_HZ))


@pytest.mark.parametrize("order", [1, -1])
def test_closed_form_against_the_encoder_sequence(order):
    subarrays = 8 * UNIT * (1 + np.array([0.004, -0.002, 0.001, 0.0, -0.003, 0.002, -0.001, 0.0005])[::order])
    closed = dem.redraw_noise(subarrays)
    simulated = _sequence_density(subarrays)
    assert closed == pytest.approx(simulated, rel=0.05)


def test_one_subarray_high_is_half_its_excess():
    # subarray 0 is on IOUTP in half of the draws at code 128
    excess = 0.9e-6
    subarrays = np.full(8, 8 * UNIT)
    subarrays[0] += excess
    expected = excess / 2 * np.sqrt(2 / dem.FS_HZ) * np.sinc(0.1)
    assert dem.redraw_noise(subarrays) == pytest.approx(expected, rel=2e-3)
    assert dem.redraw_noise(np.full(8, 8 * UNIT)) == pytest.approx(0, abs=1e-18)


def test_noise_grows_with_the_difference():
    base = np.full(8, 8 * UNIT)
    small, large = base.copy(), base.copy()
    small[3] += 0.1e-6
    large[3] += 0.2e-6
    assert dem.redraw_noise(large) == pytest.approx(2 * dem.redraw_noise(small), rel=1e-6)


def test_parts_agree_with_one_part():
    generator = np.random.default_rng(1)
    parts = 8 * UNIT * (1 + 0.002 * generator.standard_normal((5, 8)))
    single = [dem.redraw_noise(part) for part in parts]
    assert dem.redraw_noise_parts(parts) == pytest.approx(single, rel=1e-9)


def test_percentile_scales_with_sigma():
    one = dem.percentile_noise(0.001, UNIT, parts=4000)
    two = dem.percentile_noise(0.002, UNIT, parts=4000)
    assert two == pytest.approx(2 * one, rel=1e-6)
    # about 18 pA/rtHz rms for every 0.1 % of unit sigma, and the 99th percentile lies above it
    assert 20e-12 < one < 40e-12
    assert dem.percentile_noise(0.001, UNIT, quantile=0.5, parts=4000) < one


def test_unit_sigma_and_sums():
    units = np.full(64, UNIT)
    units[::2] *= 1.001
    units[1::2] *= 0.999
    assert dem.unit_sigma(units) == pytest.approx(0.001, rel=0.02)
    elements = np.concatenate((np.arange(64) * 1e-6, [1e-6, 2e-6]))
    assert dem.subarray_sums(elements)[1] == pytest.approx(sum(range(8, 16)) * 1e-6)


def test_unit_sigma_is_the_sample_sigma():
    # 64 units at +-a about their mean: the sample variance is 64 a^2 / 63
    units = np.full(64, UNIT)
    units[::2] += 0.1e-6
    units[1::2] -= 0.1e-6
    assert dem.unit_sigma(units) == pytest.approx(0.1e-6 * np.sqrt(64 / 63) / UNIT, rel=1e-9)


def test_lfsr_covers_every_pair():
    pointers, rotations = dem.lfsr_draws(2000)
    assert set(pointers) == set(range(8))
    assert set(rotations) == set(range(7))
    assert pointers[0] == (dem.LFSR_SEED >> 12) & 7


@pytest.mark.parametrize("bad", [np.full(7, UNIT), np.array([np.nan] + [UNIT] * 7)])
def test_garbled_currents_fail(bad):
    with pytest.raises(MeasureError):
        dem.redraw_noise(bad)


def test_codes_with_ulsb_bits_are_refused():
    with pytest.raises(MeasureError):
        dem.redraw_noise(np.full(8, 8 * UNIT), code=132)


def test_element_currents_are_checked():
    good = np.concatenate((np.full(64, UNIT), [UNIT / 4, UNIT / 2]))
    assert dem.element_currents(good) is not None
    for bad in (good[:65], np.where(np.arange(66) == 3, 0.0, good), np.where(np.arange(66) == 9, 2 * UNIT, good)):
        with pytest.raises(MeasureError):
            dem.element_currents(bad)
