import numpy as np
import pytest

from caddis import model_bench
from caddis.measure import LSB_A

UNIT = 31.25e-6


def _white_density(rms):
    # white samples at 100 MS/s, with the hold's sinc at 10 MHz
    return np.sqrt(2 * rms ** 2 / 100e6) * np.sinc(0.1)


def _hold(size, rms, generator):
    """Code 128 held after reset: white noise of rms = (IOUTP, IOUTN) about the steady
    currents, and the switching out of reset fading over the settle samples."""
    settle = np.zeros(size)
    settle[:model_bench.SETTLE_SAMPLES] = 50e-6 * 0.3 ** np.arange(model_bench.SETTLE_SAMPLES)
    ioutp = 128 * LSB_A - settle + rms[0] * generator.standard_normal(size)
    ioutn = 131 * LSB_A + settle + rms[1] * generator.standard_normal(size)
    return ioutp, ioutn


def _agreement_record(error_p, error_n):
    """Held agreement codes, the first clock of each 2 LSB short of its code as if still
    switching and the second settled, with error = (index of the code, error in LSB) on the
    second clock."""
    codes = np.array(model_bench.AGREEMENT_CODES, dtype=float)
    ioutp = np.repeat(codes, 2) * LSB_A
    ioutp[0::2] -= 2 * LSB_A
    ioutn = 259 * LSB_A - ioutp
    ioutp[2 * error_p[0] + 1] += error_p[1] * LSB_A
    ioutn[2 * error_n[0] + 1] += error_n[1] * LSB_A
    return ioutp, ioutn


def _stand_in(monkeypatch, static, dem_rms, skew_rms):
    """Icarus runs replaced: sine records with a small third harmonic, the static record,
    the DEM hold of dem_rms and the equal-element hold of skew_rms."""
    count = model_bench.RECORD
    phase = 2 * np.pi * model_bench.SINE_BIN * np.arange(count) / count
    sine = 1e-3 * np.sin(phase) + 1e-8 * np.sin(3 * phase)
    generator = np.random.default_rng(21)

    def records(params, wanted, workdir):
        out = [(sine, 0 * sine) for _ in range(9)]
        out += [static, _hold(len(wanted[10][0]), dem_rms, generator)]
        assert len(wanted) == len(out)
        return out

    def single(params, codes, freeze, pointer, workdir):
        assert np.all(np.asarray(codes) == 128) and freeze == 0
        return _hold(len(codes), skew_rms, generator)

    monkeypatch.setattr(model_bench.model, "simulate_records", records)
    monkeypatch.setattr(model_bench.model, "simulate", single)


def _figures(folder):
    count = model_bench.ELEMENTS
    zeros = np.zeros(count)
    timing = {"on_delay": np.linspace(5e-10, 5.2e-10, count), "off_delay": np.full(count, 5.1e-10),
              "on_charge_p": zeros, "on_charge_n": zeros, "off_charge_p": zeros, "off_charge_n": zeros}
    transistor_p = np.array(model_bench.AGREEMENT_CODES) * LSB_A
    currents = np.concatenate((np.full(64, UNIT), [UNIT / 4, UNIT / 2]))
    return model_bench.figures(folder, currents, timing, transistor_p, 259 * LSB_A - transistor_p)


@pytest.mark.parametrize("error_p, error_n, expected", [((17, 1.5), (40, -0.5), 1.5),
                                                        ((40, 0.5), (17, -1.5), 1.5)])
def test_agreement_is_the_worst_settled_code(tmp_path, monkeypatch, error_p, error_n, expected):
    # one code alone is off on each output, and the switching clock is 2 LSB from every code
    _stand_in(monkeypatch, _agreement_record(error_p, error_n), (1e-7, 1e-7), (1e-8, 1e-8))
    values = _figures(tmp_path)
    assert values["agreement_lsb"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("dem_rms, skew_rms", [((1e-7, 3e-7), (5e-8, 2e-8)),
                                               ((3e-7, 1e-7), (2e-8, 5e-8))])
def test_hold_noise_of_the_worse_output_after_settling(tmp_path, monkeypatch, dem_rms, skew_rms):
    _stand_in(monkeypatch, _agreement_record((0, 0.0), (0, 0.0)), dem_rms, skew_rms)
    values = _figures(tmp_path)
    # the four-lag estimate of 8192 white samples scatters by a few percent
    assert values["dem_noise_pa"] == pytest.approx(_white_density(3e-7) * 1e12, rel=0.1)
    assert values["skew_noise_pa"] == pytest.approx(_white_density(5e-8) * 1e12, rel=0.1)


@pytest.mark.parametrize("louder", ["p", "n"])
def test_skew_noise_takes_each_outputs_own_turn_on_charges(tmp_path, monkeypatch, louder):
    # The equal-element hold stands in for Icarus with a white noise whose rms on each
    # output is the spread of that output's turn-on charges in the parameter file, so the
    # figure follows whichever charges the bench hands to the model for each output.
    _stand_in(monkeypatch, _agreement_record((0, 0.0), (0, 0.0)), (1e-7, 1e-7), (0, 0))
    generator = np.random.default_rng(5)

    def single(params, codes, freeze, pointer, workdir):
        table = model_bench.model.read_params(params)
        rms = [np.std(table[name]) / model_bench.PERIOD for name in ("on_charge_p", "on_charge_n")]
        return _hold(len(codes), rms, generator)

    monkeypatch.setattr(model_bench.model, "simulate", single)
    count = model_bench.ELEMENTS
    charges = {"p": np.zeros(count), "n": np.zeros(count)}
    charges[louder] = 1e-16 * np.where(np.arange(count) % 2, 1.0, -1.0)    # 1e-8 A rms over a period
    charges["p" if louder == "n" else "n"] += 1e-17 * np.where(np.arange(count) % 2, 1.0, -1.0)
    zeros = np.zeros(count)
    timing = {"on_delay": np.linspace(5e-10, 5.2e-10, count), "off_delay": np.full(count, 5.1e-10),
              "on_charge_p": charges["p"], "on_charge_n": charges["n"],
              "off_charge_p": zeros, "off_charge_n": zeros}
    transistor_p = np.array(model_bench.AGREEMENT_CODES) * LSB_A
    currents = np.concatenate((np.full(64, UNIT), [UNIT / 4, UNIT / 2]))
    values = model_bench.figures(tmp_path, currents, timing, transistor_p, 259 * LSB_A - transistor_p)
    assert values["skew_noise_pa"] == pytest.approx(_white_density(1e-8) * 1e12, rel=0.1)
