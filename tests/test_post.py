import numpy as np
import pytest

from caddis import post, stimulus
from caddis.measure import LSB_A, MeasureError


def _write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _noise_files(folder, stack):
    _write(folder / "noise_stack.txt", ["number", "vds", "vdsat", "id"],
           [np.arange(len(stack))] + [np.array(column) for column in zip(*stack)])
    _write(folder / "noise_voltage.txt", ["frequency", "onoise_spectrum"], [[10e6], [1e-9]])
    _write(folder / "noise_zout.txt", ["frequency", "zout"], [[10e6], [50.0]])


@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_the_least_of_conducting_devices(tmp_path, capsys, order):
    stack = [(0.40, 0.20, 31e-6), (0.35, 0.22, 31e-6), (0.01, 0.20, 1e-12)][::order]
    _noise_files(tmp_path, stack)
    post.noise(tmp_path)
    out = capsys.readouterr().out
    assert "margin_mv = 130" in out
    assert "inoise_pa = 20" in out


def test_noise_needs_every_file(tmp_path):
    _noise_files(tmp_path, [(0.4, 0.2, 31e-6)])
    (tmp_path / "noise_zout.txt").unlink()
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def _sine_file(folder, latency_edges, swap=False):
    period = stimulus.PERIOD_NS * 1e-9
    time = np.arange(0, 740e-9, 20e-12)
    clock = np.where(((time - 15e-9) % period) < period / 2, 1.8, 0.0)
    clock[time < 15e-9] = 1.8
    codes = stimulus.codes()
    first = (stimulus.FIRST_CHANGE_NS + stimulus.PERIOD_NS * latency_edges) * 1e-9
    sample = np.clip(np.floor((time - first) / period).astype(int), -1, codes.size - 1)
    code = np.where(sample >= 0, codes[np.maximum(sample, 0)], 0)
    current_p = code * LSB_A
    current_n = (259 - code) * LSB_A
    if swap:
        current_p, current_n = current_n, current_p
    supply = np.full_like(time, 1.8)
    _write(folder / "sine.txt", ["time", "v(clk)", "i(vmp)", "i(vmn)", "i(vdda)", "i(vddd)", "v(vdda)", "v(vddd)"],
           [time, clock, current_p, current_n, np.full_like(time, -2e-3), np.full_like(time, -1e-3), supply, supply])


def test_sine_of_an_ideal_converter(tmp_path, capsys):
    _sine_file(tmp_path, stimulus.LATENCY_EDGES)
    post.sine(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("error_lsb = ")[1].split()[0]) < 1e-6
    assert "power_mw = 5.4" in out


def test_sine_with_a_wrong_latency_is_refused(tmp_path):
    # one sample late, the samples of a 29/64 fs sine anti-correlate with their codes
    _sine_file(tmp_path, stimulus.LATENCY_EDGES + 1)
    with pytest.raises(MeasureError):
        post.sine(tmp_path)


def test_sine_refuses_swapped_outputs(tmp_path):
    _sine_file(tmp_path, stimulus.LATENCY_EDGES, swap=True)
    with pytest.raises(MeasureError):
        post.sine(tmp_path)
