import numpy as np
import pytest

from caddis import post, stimulus, tester
from caddis.measure import LSB_A, MeasureError


FINISHED_LOG = "Using KLU as Direct Linear Solver\n\nNo. of Data Rows : 256\nNote: Simulation executed from .control section \n"


@pytest.fixture(autouse=True)
def _finished_run_log(tmp_path):
    # every post reads the deck's own log for the operating points that needed help
    (tmp_path / "run.log").write_text(FINISHED_LOG)

CODES = np.arange(256)


def _write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _figures(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# RAMP

def _step(height):
    """Rising transfer in LSB with one step of 1 + height LSB from code 127 to 128."""
    return CODES + height * (CODES >= 128)


def _bow(height):
    """Rising transfer in LSB with a bow that leaves both endpoints in place."""
    return CODES + height * 4 * CODES * (255 - CODES) / 255 ** 2


def _step_figures(height):
    return 255 * (1 + height) / (255 + height) - 1, (128 + height) * 255 / (255 + height) - 128


BOW_INL = 0.45 * 4 * 127 * 128 / 255 ** 2
BOW_DNL = 0.45 * 4 * 254 / 255 ** 2


def _ramp_file(folder, rising_p, rising_n, lsb_p=LSB_A, lsb_n=LSB_A, codes=CODES):
    current_p = rising_p * lsb_p + 0.2e-6
    current_n = (259 - rising_n) * lsb_n - 0.2e-6
    _write(folder / "ramp.txt", ["v-sweep", "i(vmp)", "i(vmn)"], [codes, current_p, current_n])


@pytest.mark.parametrize("output", ["p", "n"])
def test_ramp_step_on_one_output(tmp_path, capsys, output):
    bad, good = _step(0.6), _step(0.0)
    _ramp_file(tmp_path, *((bad, good) if output == "p" else (good, bad)))
    post.ramp(tmp_path)
    figures = _figures(capsys)
    dnl, inl = _step_figures(0.6)
    assert dnl == pytest.approx(0.5962, abs=1e-4)
    assert inl == pytest.approx(0.2981, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(dnl, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(inl, rel=1e-6)


@pytest.mark.parametrize("output", ["p", "n"])
def test_ramp_bow_on_one_output(tmp_path, capsys, output):
    bad, good = _bow(0.45), _bow(0.0)
    _ramp_file(tmp_path, *((bad, good) if output == "p" else (good, bad)))
    post.ramp(tmp_path)
    figures = _figures(capsys)
    assert figures["dnl_lsb"] == pytest.approx(BOW_DNL, rel=1e-4)
    assert figures["inl_lsb"] == pytest.approx(BOW_INL, rel=1e-4)


@pytest.mark.parametrize("step_on", ["p", "n"])
def test_ramp_takes_dnl_and_inl_from_different_outputs(tmp_path, capsys, step_on):
    step, bow = _step(0.6), _bow(0.45)
    _ramp_file(tmp_path, *((step, bow) if step_on == "p" else (bow, step)))
    post.ramp(tmp_path)
    figures = _figures(capsys)
    assert figures["dnl_lsb"] == pytest.approx(_step_figures(0.6)[0], rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(BOW_INL, rel=1e-6)


def test_ramp_full_scale_comes_from_ioutp(tmp_path, capsys):
    _ramp_file(tmp_path, CODES, CODES, lsb_p=7.8e-6, lsb_n=8.1e-6)
    post.ramp(tmp_path)
    figures = _figures(capsys)
    assert figures["ifs_ma"] == pytest.approx(255 * 7.8e-3, rel=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)


def test_ramp_refuses_a_falling_ioutp(tmp_path):
    current = CODES * LSB_A
    _write(tmp_path / "ramp.txt", ["v-sweep", "i(vmp)", "i(vmn)"], [CODES, (259 - CODES) * LSB_A, current])
    with pytest.raises(MeasureError):
        post.ramp(tmp_path)


@pytest.mark.parametrize("codes", [CODES[::-1], np.roll(CODES, 1), np.r_[CODES[:100], CODES[101], CODES[100], CODES[102:]],
                                   CODES + 1])
def test_ramp_refuses_codes_out_of_order(tmp_path, codes):
    _ramp_file(tmp_path, CODES, CODES, codes=codes)
    with pytest.raises(MeasureError):
        post.ramp(tmp_path)


def test_ramp_refuses_a_short_sweep(tmp_path):
    _write(tmp_path / "ramp.txt", ["v-sweep", "i(vmp)", "i(vmn)"],
           [CODES[:255], CODES[:255] * LSB_A, (259 - CODES[:255]) * LSB_A])
    with pytest.raises(MeasureError):
        post.ramp(tmp_path)


@pytest.mark.parametrize("damage", ["missing", "word", "column", "nan", "empty"])
def test_ramp_refuses_a_missing_or_garbled_file(tmp_path, damage):
    _ramp_file(tmp_path, CODES, CODES)
    path = tmp_path / "ramp.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "word":
        lines[40] = lines[40].replace(lines[40].split()[1], "abc")
    elif damage == "column":
        lines = [" ".join(line.split()[:2]) for line in lines]
    elif damage == "nan":
        lines[40] = lines[40].replace(lines[40].split()[2], "nan")
    else:
        lines = lines[:1]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.ramp(tmp_path)


# SINE

def _sine_file(folder, error_p, error_n):
    """Sine record of an ideal converter plus per-sample errors in LSB on each output."""
    period = stimulus.PERIOD_NS * 1e-9
    codes = stimulus.codes()
    first = (stimulus.FIRST_CHANGE_NS + stimulus.PERIOD_NS * stimulus.LATENCY_EDGES) * 1e-9
    time = np.arange(0, first + (codes.size + 3) * period, 50e-12)
    clock = np.where(((time - 15e-9) % period) < period / 2, 1.8, 0.0)
    clock[time < 15e-9] = 1.8
    sample = np.clip(np.floor((time - first) / period).astype(int), -1, codes.size - 1)
    shown = np.maximum(sample, 0)
    code = np.where(sample >= 0, codes[shown], 0)
    current_p = (code + np.where(sample >= 0, error_p[shown], 0)) * LSB_A
    current_n = (259 - code - np.where(sample >= 0, error_n[shown], 0)) * LSB_A
    supply = np.full_like(time, 1.8)
    _write(folder / "sine.txt", ["time", "v(clk)", "i(vmp)", "i(vmn)", "i(vdda)", "i(vddd)", "v(vdda)", "v(vddd)"],
           [time, clock, current_p, current_n, np.full_like(time, -2e-3), np.full_like(time, -1e-3), supply, supply])


def _fit_error(error):
    """Worst residual in LSB of codes plus error against their least-squares line."""
    codes = stimulus.codes().astype(float)
    current = codes + error
    slope, offset = np.polyfit(codes, current, 1)
    return np.max(np.abs(current - slope * codes - offset)) / slope


def _outliers(first, second):
    error = np.zeros(stimulus.SAMPLES)
    error[5], error[stimulus.SAMPLES // 2 + 3] = first, second
    return error


@pytest.mark.parametrize("output", ["p", "n"])
def test_sine_error_on_one_output(tmp_path, capsys, output):
    bad, good = _outliers(0.8, 0.0), np.zeros(stimulus.SAMPLES)
    _sine_file(tmp_path, *((bad, good) if output == "p" else (good, bad)))
    post.sine(tmp_path)
    expected = _fit_error(bad)
    assert 0.6 < expected < 0.8
    assert _figures(capsys)["error_lsb"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("larger", ["p", "n"])
def test_sine_error_is_the_worse_output(tmp_path, capsys, larger):
    large, small = _outliers(0.9, -0.2), _outliers(-0.3, 0.35)
    _sine_file(tmp_path, *((large, small) if larger == "p" else (small, large)))
    post.sine(tmp_path)
    expected = _fit_error(large)
    assert expected > 1.5 * _fit_error(small)
    assert _figures(capsys)["error_lsb"] == pytest.approx(expected, rel=1e-4)


def test_sine_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        post.sine(tmp_path)
    zeros = np.zeros(stimulus.SAMPLES)
    _sine_file(tmp_path, zeros, zeros)
    path = tmp_path / "sine.txt"
    lines = path.read_text().splitlines()
    lines[900] = " ".join(lines[900].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.sine(tmp_path)


# TESTER

UNIT_SEVEN = 8 * 3 + 7
LEVELS = (0.0, 0.1)


def _tester_elements():
    rng = np.random.default_rng(5)
    units = 4 * LSB_A * (1 + 0.02 * rng.standard_normal(64))
    elements = np.concatenate((units, [0.97 * LSB_A, 2.04 * LSB_A]))
    assert np.unique(elements).size == 66
    return elements


def _readings_file(folder, elements, load=None):
    """Tester readings in the sweep order of the bench, 17 codes a pointer.

    The output voltage is 50 mV throughout, or load times the current when a load is given.
    """
    index, codes, pointers, currents = [], [], [], []
    for pointer in tester.POINTERS:
        for code in tester.CODE_SET:
            index.append(len(index))
            codes.append(code)
            pointers.append(pointer)
            currents.append(float(np.dot(tester.frozen_controls(code, pointer), elements)) + 3e-9)
    currents = np.array(currents)
    voltages = np.full_like(currents, 0.05) if load is None else load * currents
    _write(folder / "tester_readings.txt", ["v-sweep", "code", "pointer", "current_p", "voltage_p"],
           [index, codes, pointers, currents, voltages])
    return {(p, c): v for p, c, v in zip(pointers, codes, voltages)}


def _elements_file(folder, netlist, holds, slopes):
    """Each element alone at the two output voltages, with its current slope in A/V.

    The element's own current at its hold voltage is its netlist value. The idle
    current differs between the two voltages and must be taken off.
    """
    lines = [" v-sweep selected hold current_p"]
    for level in LEVELS:
        idle = 2e-9 + 4e-8 * level
        for selected in range(67):
            own = 0.0 if selected == 66 else netlist[selected] + slopes[selected] * (level - holds[selected])
            lines.append(f" {selected:.10e} {selected:.10e} {level:.10e} {own + idle:.10e}")
    (folder / "tester_elements.txt").write_text("\n".join(lines) + "\n")


def _known_holds(voltages):
    """Hold voltages of the units below 7 and of the two cells, from the readings they come from."""
    holds = np.zeros(66)
    for s in range(8):
        for k in range(7):
            holds[8 * s + k] = (voltages[(s, 4 * k)] + voltages[(s, 4 * k + 4)]) / 2
    holds[64] = np.mean([(voltages[(p, 0)] + voltages[(p, 1)]) / 2 for p in tester.POINTERS])
    holds[65] = np.mean([(voltages[(p, 0)] + voltages[(p, 2)]) / 2 for p in tester.POINTERS])
    return holds


def _planted(elements, errors):
    netlist = elements.copy()
    for element, lsb in errors.items():
        netlist[element] += lsb * LSB_A
    return netlist


def test_tester_of_an_exact_array(tmp_path, capsys):
    elements = _tester_elements()
    _readings_file(tmp_path, elements)
    _elements_file(tmp_path, elements, np.full(66, 0.05), np.full(66, -1e-4))
    post.tester_bench(tmp_path)
    assert _figures(capsys)["recon_error_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("element", [UNIT_SEVEN, 8 * 6 + 2, 64, 65])
def test_tester_finds_one_planted_error(tmp_path, capsys, element):
    # An element taken at 0 V or at 100 mV instead of its hold voltage would be 0.25 LSB off.
    elements = _tester_elements()
    _readings_file(tmp_path, elements)
    slopes = np.full(66, -0.25 * LSB_A / 0.05)
    _elements_file(tmp_path, _planted(elements, {element: 0.3}), np.full(66, 0.05), slopes)
    post.tester_bench(tmp_path)
    assert _figures(capsys)["recon_error_lsb"] == pytest.approx(0.3, rel=1e-5)


@pytest.mark.parametrize("errors", [{UNIT_SEVEN: 0.2, 8 * 5 + 4: -0.35}, {UNIT_SEVEN: -0.35, 8 * 5 + 4: 0.2},
                                    {8 * 1 + 7: 0.35, 65: -0.2}, {8 * 1 + 7: -0.2, 65: 0.35}])
def test_tester_takes_the_worst_element(tmp_path, capsys, errors):
    elements = _tester_elements()
    _readings_file(tmp_path, elements)
    _elements_file(tmp_path, _planted(elements, errors), np.full(66, 0.05), np.full(66, -2e-5))
    post.tester_bench(tmp_path)
    assert _figures(capsys)["recon_error_lsb"] == pytest.approx(0.35, rel=1e-5)


def test_tester_takes_each_element_at_its_own_hold_voltage(tmp_path, capsys):
    # The readings are flat in voltage, so only the LSB cells may slope: a sloped unit
    # would also move the reference of unit 7, which repeats the voltages of its
    # recovery (seven subarray totals less the units below it).
    elements = _tester_elements()
    voltages = _readings_file(tmp_path, elements, load=50.0)
    holds = _known_holds(voltages)
    slopes = np.zeros(66)
    slopes[64:] = -0.5 * LSB_A / 0.05
    assert abs(holds[64] - holds[65]) > 1e-4
    _elements_file(tmp_path, _planted(elements, {64: -0.15}), holds, slopes)
    post.tester_bench(tmp_path)
    assert _figures(capsys)["recon_error_lsb"] == pytest.approx(0.15, rel=1e-5)


@pytest.mark.parametrize("damage", ["readings missing", "elements missing", "reading row", "reading word",
                                    "one level", "element row", "no pointer column"])
def test_tester_refuses_a_missing_or_garbled_file(tmp_path, damage):
    elements = _tester_elements()
    _readings_file(tmp_path, elements)
    _elements_file(tmp_path, elements, np.full(66, 0.05), np.zeros(66))
    readings = tmp_path / "tester_readings.txt"
    sweep = tmp_path / "tester_elements.txt"
    reading_lines = readings.read_text().splitlines()
    sweep_lines = sweep.read_text().splitlines()
    if damage == "readings missing":
        readings.unlink()
    elif damage == "elements missing":
        sweep.unlink()
    elif damage == "reading row":
        readings.write_text("\n".join(reading_lines[:50] + reading_lines[51:]) + "\n")
    elif damage == "reading word":
        reading_lines[20] = reading_lines[20].replace(reading_lines[20].split()[3], "1.2e-3x")
        readings.write_text("\n".join(reading_lines) + "\n")
    elif damage == "one level":
        sweep.write_text("\n".join(sweep_lines[:68]) + "\n")
    elif damage == "element row":
        sweep.write_text("\n".join(sweep_lines[:10] + sweep_lines[11:]) + "\n")
    else:
        reading_lines[0] = reading_lines[0].replace("pointer", "ptr")
        readings.write_text("\n".join(reading_lines) + "\n")
    with pytest.raises(MeasureError):
        post.tester_bench(tmp_path)
