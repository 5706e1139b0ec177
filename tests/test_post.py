import numpy as np
import pytest

from caddis import dem, post, stimulus
from caddis.measure import LSB_A, MeasureError


FINISHED_LOG = "Using KLU as Direct Linear Solver\n\nNo. of Data Rows : 256\nNote: Simulation executed from .control section \n"


@pytest.fixture(autouse=True)
def _finished_run_log(tmp_path):
    # every post reads the deck's own log for the operating points that needed help
    (tmp_path / "run.log").write_text(FINISHED_LOG)


def _write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


UNIT = 31.25e-6


def _noise_files(folder, stack, subarrays=None, thermal_p=1e-9, thermal_n=1e-9):
    _write(folder / "noise_stack.txt", ["number", "vds", "vdsat", "id"],
           [np.arange(len(stack))] + [np.array(column) for column in zip(*stack)])
    for output, voltage in (("p", thermal_p), ("n", thermal_n)):
        _write(folder / f"noise_current_{output}.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
               [[10e6], [voltage / 50.0], [voltage]])
    sums = np.full(8, 8 * UNIT) if subarrays is None else np.asarray(subarrays)
    own = np.concatenate((np.repeat(sums / 8, 8), [UNIT / 4, UNIT / 2]))
    _write(folder / "noise_elements.txt", ["element", "current"], [np.arange(66), own])


def _figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.strip().splitlines()}


@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_the_least_of_conducting_devices(tmp_path, capsys, order):
    stack = [(0.40, 0.20, 31e-6), (0.35, 0.22, 31e-6), (0.01, 0.20, 1e-12)][::order]
    _noise_files(tmp_path, stack)
    post.noise(tmp_path)
    figures = _figures(capsys.readouterr().out)
    assert figures["margin_mv"] == pytest.approx(130)
    # equal subarrays: no redraw noise, so the figure is the thermal part alone
    assert figures["inoise_pa"] == pytest.approx(20)
    assert figures["dem_pa"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_noise_judges_the_worse_output(tmp_path, capsys, swap):
    # one subarray 0.9 uA high gives half of it as redraw rms, 62.6 pA/rtHz
    high = np.full(8, 8 * UNIT)
    high[2] += 0.9e-6
    quiet, loud = 0.5e-9, 1.5e-9      # 10 and 30 pA/rtHz over 50 ohm
    thermal_p, thermal_n = (quiet, loud) if swap else (loud, quiet)
    _noise_files(tmp_path, [(0.4, 0.2, 31e-6)], subarrays=high, thermal_p=thermal_p, thermal_n=thermal_n)
    post.noise(tmp_path)
    figures = _figures(capsys.readouterr().out)
    redraw = 0.45e-6 * np.sqrt(2 / 100e6) * np.sinc(0.1) * 1e12
    assert figures["dem_pa"] == pytest.approx(redraw, rel=5e-3)
    assert figures["thermal_pa"] == pytest.approx(30)
    assert figures["thermal_p_pa"] == pytest.approx(10 if swap else 30)
    assert figures["inoise_pa"] == pytest.approx(np.hypot(30, redraw), rel=5e-3)


def test_noise_refuses_a_dead_element(tmp_path):
    _noise_files(tmp_path, [(0.4, 0.2, 31e-6)])
    lines = (tmp_path / "noise_elements.txt").read_text().splitlines()
    lines[5] = "4 0.0"
    (tmp_path / "noise_elements.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def test_noise_percentile_part_uses_the_measured_sigma(tmp_path, capsys):
    _noise_files(tmp_path, [(0.4, 0.2, 31e-6)])
    units = np.full(64, UNIT)
    units[::2] *= 1.002
    units[1::2] *= 0.998
    own = np.concatenate((units, [UNIT / 4, UNIT / 2]))
    _write(tmp_path / "noise_elements.txt", ["element", "current"], [np.arange(66), own])
    post.noise(tmp_path)
    figures = _figures(capsys.readouterr().out)
    assert figures["unit_sigma_pct"] == pytest.approx(0.2, rel=0.02)
    # 0.2 % gives about 63 pA/rtHz at the 99th percentile
    assert 55 < figures["noise_p99_pa"] < 70


@pytest.mark.parametrize("swap", [False, True])
def test_noise_percentile_figure_by_hand(tmp_path, capsys, swap):
    quiet, loud = 0.5e-9, 4e-9      # 10 and 80 pA/rtHz over 50 ohm
    thermal_p, thermal_n = (loud, quiet) if swap else (quiet, loud)
    _noise_files(tmp_path, [(0.4, 0.2, 31e-6)], thermal_p=thermal_p, thermal_n=thermal_n)
    units = UNIT * (1 + 0.002 * np.random.default_rng(12).standard_normal(64))
    own = np.concatenate((units, [UNIT / 4, UNIT / 2]))
    _write(tmp_path / "noise_elements.txt", ["element", "current"], [np.arange(66), own])
    post.noise(tmp_path)
    figures = _figures(capsys.readouterr().out)

    # sample sigma and mean of the 64 units only, with the louder output's thermal part
    sigma = np.std(units, ddof=1) / np.mean(units)
    part = dem.percentile_noise(sigma, np.mean(units))
    assert figures["unit_sigma_pct"] == pytest.approx(100 * sigma, rel=2e-5)
    assert figures["noise_p99_pa"] == pytest.approx(np.hypot(80e-12, part) * 1e12, rel=2e-5)


@pytest.mark.parametrize("missing", ["noise_current_p.txt", "noise_current_n.txt", "noise_elements.txt"])
def test_noise_needs_every_file(tmp_path, missing):
    _noise_files(tmp_path, [(0.4, 0.2, 31e-6)])
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


def _sine_file(folder, latency_edges, swap=False):
    period = stimulus.PERIOD_NS * 1e-9
    time = np.arange(0, 420e-9, 20e-12)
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
    assert "power_vdda_mw = 3.6" in out
    assert "power_vddd_mw = 1.8" in out


def test_sine_with_a_wrong_latency_is_refused(tmp_path):
    # one sample late, the samples of a 15/32 fs sine anti-correlate with their codes
    _sine_file(tmp_path, stimulus.LATENCY_EDGES + 1)
    with pytest.raises(MeasureError):
        post.sine(tmp_path)


def test_sine_refuses_swapped_outputs(tmp_path):
    _sine_file(tmp_path, stimulus.LATENCY_EDGES, swap=True)
    with pytest.raises(MeasureError):
        post.sine(tmp_path)


@pytest.mark.parametrize("notes, count", [([], 0), (["Note: Starting dynamic gmin stepping"], 1),
                                          (["Note: Starting true gmin stepping", "Note: Starting source stepping",
                                            "Note: Transient op started"], 3)])
def test_operating_point_aids_are_counted(tmp_path, capsys, notes, count):
    _noise_files(tmp_path, [(0.4, 0.2, 31e-6)])
    (tmp_path / "run.log").write_text("\n".join(notes) + "\n" + FINISHED_LOG)
    post.noise(tmp_path)
    assert _figures(capsys.readouterr().out)["op_aids"] == count


@pytest.mark.parametrize("text", [None, "", "Note: Starting dynamic gmin stepping\n"])
def test_operating_point_aids_need_a_finished_log(tmp_path, text):
    _noise_files(tmp_path, [(0.4, 0.2, 31e-6)])
    if text is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


@pytest.mark.parametrize("order", [("p", "n"), ("n", "p")])
def test_worse_output_is_the_larger_total(order):
    # the quieter output by thermal noise is the louder one in total
    louder, quieter = order
    figures = {louder: (10e-12, 40e-12), quieter: (30e-12, 35e-12)}
    assert post.worse_output(figures) == louder


def test_worse_output_needs_figures():
    with pytest.raises(MeasureError):
        post.worse_output({})
