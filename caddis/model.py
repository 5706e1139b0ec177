import hashlib
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import dem
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/caddis_nest_model.sv"
RTL = ("dem_lfsr.sv", "dem_rotator.sv", "dem_subarray_select.sv", "dem_delay_equalizer.sv", "dem_encoder.sv")

ELEMENTS = 66
PERIOD_S = 10e-9
RECORD = 4096
RESET_CYCLES = 4
# A code applied after rising edge n is registered by the encoder on the falling
# edge that follows, and the latches pass it at rising edge n + 1, so its
# period-averaged sample is the one that begins one clock later.
LATENCY_CYCLES = 1
DEPTH = 1 << 20            # stimulus words the testbench can hold
TIMEOUT_S = 600

PARAMS_FILE = "model.params"
STIMULUS_FILE = "stimulus.hex"
SAMPLES_FILE = "samples.txt"
BINARY = "model.vvp"
KEY_FILE = "model.key"

FIELDS = ("currents", "on_delay", "off_delay", "on_charge_p", "on_charge_n", "off_charge_p", "off_charge_n")

TESTBENCH = """`timescale 1ns/1fs
module caddis_nest_model_run;

  logic [15:0] stimulus [DEPTH];  // {rst_n, freeze, ptr, code}
  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic [7:0]  code = '0;
  logic        freeze = 1'b1;
  logic [2:0]  ptr = '0;
  real         ioutp;
  real         ioutn;
  real         period;
  int          count;
  integer      out;

  caddis_nest_model #(.PARAMS("PARAMS_FILE")) dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .code   (code),
    .freeze (freeze),
    .ptr    (ptr),
    .ioutp  (ioutp),
    .ioutn  (ioutn)
  );

  initial begin
    if (!$value$plusargs("count=%d", count) || count < 1 || count > DEPTH) $fatal(1, "run: bad +count");
    if (!$value$plusargs("period_ns=%f", period) || period <= 0.0) $fatal(1, "run: bad +period_ns");
    $readmemh("STIMULUS_FILE", stimulus, 0, count - 1);
    out = $fopen("SAMPLES_FILE", "w");
    if (out == 0) $fatal(1, "run: cannot write SAMPLES_FILE");

    // Line n is the sample of rising edge n (edge 0 at time zero), and word n goes in just after it
    #(0.05 * period);
    for (int n = 0; n <= count; n++) begin
      $fwrite(out, "%h %.17e %.17e\\n", dut.state, ioutp, ioutn);
      if (n == count) break;
      if ($isunknown(stimulus[n])) $fatal(1, "run: stimulus word %0d is missing", n);
      {rst_n, freeze, ptr, code} = stimulus[n][12:0];
      #(0.45 * period) clk = 1'b0;
      #(0.5 * period) clk = 1'b1;
      #(0.05 * period);
    end
    $fclose(out);
    $finish;
  end

endmodule
"""


# PARAMETER FILE

def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.shape != (ELEMENTS,):
        raise MeasureError(f"{name}: expected {ELEMENTS} values, got shape {array.shape}")
    if np.any(np.isnan(array)):
        raise MeasureError(f"{name}: a value is missing (NaN)")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: a value is not finite")
    return array


def _check_period(period):
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period} out of range")
    return float(period)


def write_params(path, currents, on_delay, off_delay, on_charge_p, on_charge_n, off_charge_p, off_charge_n,
                 period=PERIOD_S):
    """Write the model's parameter file after checking every value.

    A model that sees no skew is blind to it, so all 132 delays being equal is refused.
    """
    period = _check_period(period)
    columns = [_vector(name, values) for name, values in
               zip(FIELDS, (currents, on_delay, off_delay, on_charge_p, on_charge_n, off_charge_p, off_charge_n))]
    currents, on_delay, off_delay = columns[:3]
    if not np.all(currents > 0):
        raise MeasureError("an element current is not positive")
    delays = np.concatenate([on_delay, off_delay])
    if not np.all((delays > 0) & (delays < period)):
        raise MeasureError("a delay lies outside (0, period)")
    if np.all(delays == delays[0]):
        raise MeasureError("all 132 delays are equal, so the model would see no skew")
    lines = [f"period_s {period:.17g}"]
    for index in range(ELEMENTS):
        lines.append(" ".join([str(index)] + [f"{column[index]:.17g}" for column in columns]))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Parameter file as a dict of the seven columns and the period."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        if len(lines[0]) != 2 or lines[0][0] != "period_s":
            raise ValueError("no period_s line")
        period = _check_period(float(lines[0][1]))
        rows = lines[1:]
        if len(rows) != ELEMENTS or any(len(row) != 8 for row in rows):
            raise ValueError(f"expected {ELEMENTS} lines of 8 fields")
        if [int(row[0]) for row in rows] != list(range(ELEMENTS)):
            raise ValueError("elements out of order")
        table = np.array([[float(value) for value in row[1:]] for row in rows])
    except (IndexError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    params = {name: _vector(name, table[:, column]) for column, name in enumerate(FIELDS)}
    params["period"] = period
    return params


# SIMULATION

def _read_period(path):
    """Clock period from the header. The model checks the element lines itself."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read parameter file {path}: {error}") from None
    if not lines or len(lines[0]) != 2 or lines[0][0] != "period_s":
        raise MeasureError(f"{path} does not begin with a period_s line")
    try:
        return _check_period(float(lines[0][1]))
    except ValueError:
        raise MeasureError(f"{path} has a garbled period") from None


def _sources():
    sources = [ROOT / "rtl" / name for name in RTL] + [MODEL]
    for source in sources:
        if not source.exists():
            raise MeasureError(f"{source} is missing")
    return sources


def _testbench():
    text = TESTBENCH
    for name, value in (("PARAMS_FILE", PARAMS_FILE), ("STIMULUS_FILE", STIMULUS_FILE),
                        ("SAMPLES_FILE", SAMPLES_FILE), ("DEPTH", str(DEPTH))):
        text = text.replace(name, value)
    return text


def _compile(workdir):
    """Compile the model and its run testbench, once for every workdir and source state."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not on the PATH")
    sources = _sources()
    testbench = _testbench()
    digest = hashlib.sha256(testbench.encode())
    for source in sources:
        digest.update(source.read_bytes())
    key = digest.hexdigest()
    binary = workdir / BINARY
    if binary.exists() and (workdir / KEY_FILE).exists() and (workdir / KEY_FILE).read_text() == key:
        return binary
    (workdir / "model_run.sv").write_text(testbench)
    binary.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources),
                             str(workdir / "model_run.sv")], capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    (workdir / KEY_FILE).write_text(key)
    return binary


def _per_clock(name, values, count, high):
    array = np.asarray(values)
    if array.ndim == 0:
        array = np.full(count, array)
    if array.shape != (count,):
        raise MeasureError(f"{name}: expected one value a code")
    if not np.all(np.isfinite(array.astype(float))) or np.any(array != np.round(array)):
        raise MeasureError(f"{name}: values must be whole numbers")
    array = array.astype(int)
    if np.any(array < 0) or np.any(array > high):
        raise MeasureError(f"{name}: values outside 0..{high}")
    return array


def _words(codes, freeze, pointer):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("codes: expected a non-empty sequence")
    count = codes.size
    codes = _per_clock("codes", codes, count, 255)
    freeze = _per_clock("freeze", freeze, count, 1)
    pointer = _per_clock("pointer", pointer, count, 7)
    return (1 << 12) | (freeze << 11) | (pointer << 8) | codes


def _parse_samples(path, count):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) != count:
        raise MeasureError(f"{path.name} holds {len(lines)} samples, expected {count}")
    states, ioutp, ioutn = [], np.empty(count), np.empty(count)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path.name} line {index + 1} is garbled: {line!r}")
        states.append(fields[0])
        try:
            ioutp[index], ioutn[index] = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path.name} line {index + 1} is garbled: {line!r}") from None
    return states, ioutp, ioutn


def _run(params, records, workdir):
    """Run every record after its own reset in one vvp run: [(states, ioutp, ioutn)]."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params = Path(params)
    period = _read_period(params)
    binary = _compile(workdir)
    if params.resolve() != (workdir / PARAMS_FILE).resolve():
        shutil.copyfile(params, workdir / PARAMS_FILE)

    reset = np.full(RESET_CYCLES, 1 << 11)       # rst_n low, frozen, code 0
    stream, starts, lengths = [], [], []
    position = 0
    for codes, freeze, pointer in records:
        words = _words(codes, freeze, pointer)
        stream += [reset, words]
        starts.append(position + RESET_CYCLES)
        lengths.append(words.size)
        position += RESET_CYCLES + words.size
    if not starts:
        raise MeasureError("no record to simulate")
    if position > DEPTH:
        raise MeasureError(f"{position} clocks exceed the testbench depth of {DEPTH}")
    stream = np.concatenate(stream)
    (workdir / STIMULUS_FILE).write_text("".join(f"{word:04x}\n" for word in stream))

    samples = workdir / SAMPLES_FILE
    samples.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), f"+count={position}", f"+period_ns={period * 1e9:.17g}"]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"vvp did not finish within {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (workdir / "model_run.log").write_text(log)
    if result.returncode != 0 or any(word in log for word in ("FATAL", "ERROR", "Error", "WARNING")):
        raise MeasureError(f"vvp failed ({result.returncode}):\n{log}")

    states, ioutp, ioutn = _parse_samples(samples, position + LATENCY_CYCLES)
    results = []
    for start, length in zip(starts, lengths):
        window = slice(start + LATENCY_CYCLES, start + LATENCY_CYCLES + length)
        record = (states[window], ioutp[window], ioutn[window])
        if not (np.all(np.isfinite(record[1])) and np.all(np.isfinite(record[2]))):
            raise MeasureError("the model put out an unknown current after reset")
        results.append(record)
    return results


def simulate_records(params, records, workdir):
    """simulate() for several (codes, freeze, pointer) records in one vvp run, each after its own reset."""
    return [(ioutp, ioutn) for _, ioutp, ioutn in _run(params, records, workdir)]


def simulate(params, codes, freeze, pointer, workdir):
    """IOUTP and IOUTN of the model, sample i averaged over the period that carries codes[i].

    freeze and pointer are one value a code or a scalar. The model is reset for
    RESET_CYCLES clocks first, so sample 0 holds the switching from all elements on IOUTN.
    """
    return simulate_records(params, [(codes, freeze, pointer)], workdir)[0]


def states_of(hex_states):
    """0/1 array (samples, 66) from the model's state words, element e in column e."""
    bits = []
    for word in hex_states:
        value = int(word, 16)
        bits.append([(value >> e) & 1 for e in range(ELEMENTS)])
    return np.array(bits, dtype=int)


# CODE MAPPING

def controls(code, pointer, rotation):
    """Control of the 66 elements for one code and draw, 1 for IOUTP."""
    state = np.zeros(ELEMENTS, dtype=int)
    for subarray in dem.msb_subarrays(code >> 5, pointer, rotation):
        state[8 * subarray:8 * subarray + 8] = 1
    state[8 * pointer:8 * pointer + ((code >> 2) & 7)] = 1
    state[64] = code & 1
    state[65] = (code >> 1) & 1
    return state


def sine_codes(signal_bin, points=RECORD):
    """Full-scale coherent sine, codes 0 to 255."""
    if not (0 < signal_bin < points // 2 and math.gcd(int(signal_bin), int(points)) == 1):
        raise MeasureError(f"bin {signal_bin} of {points} does not give a coherent record")
    phase = 2 * np.pi * signal_bin * np.arange(points) / points
    return np.clip(np.round(127.5 + 127.5 * np.sin(phase)), 0, 255).astype(int)


# FIGURES

def sfdr_dbc(samples, signal_bin):
    """Signal over the largest spur at any bin but DC and the signal, in dB, of a coherent record."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (RECORD,) or not np.all(np.isfinite(samples)):
        raise MeasureError(f"expected {RECORD} finite samples")
    if signal_bin != int(signal_bin) or not 0 < signal_bin < RECORD // 2:
        raise MeasureError(f"signal bin {signal_bin} out of range")
    # one-sided power of a sinusoid in every bin, the Nyquist bin counted once
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    signal = power[int(signal_bin)]
    spurs = np.delete(power[1:], int(signal_bin) - 1)
    if signal <= 0:
        raise MeasureError("the record carries no signal")
    largest = np.max(spurs)
    if largest <= 0:
        raise MeasureError("the record has no spur to measure against")
    return float(10 * np.log10(signal / largest))


def _frequency(fs, frequency):
    if not (fs > 0 and 0 < frequency < fs / 2):
        raise MeasureError(f"frequency {frequency} Hz out of range for fs = {fs} Hz")


def noise_density(samples, fs=dem.FS_HZ, frequency=dem.NOISE_HZ, lags=4):
    """One-sided density in A/rtHz of a steady-code record, with the hold's sinc.

    A steady-code sample depends on two draws, so the record is correlated at
    lag 1, and the encoder's draws, independent only in pairs, add small terms
    at further lags. The density is summed from the autocovariance up to lags.
    The first sample after reset carries the switching from all elements on
    IOUTN and must be left out of the record.
    """
    if lags != int(lags) or lags < 1:
        raise MeasureError("at least one whole lag is needed")
    lags = int(lags)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64 * (lags + 1) or not np.all(np.isfinite(samples)):
        raise MeasureError("expected a long finite record")
    _frequency(fs, frequency)
    deviation = samples - samples.mean()
    count = deviation.size
    covariance = [np.dot(deviation[:count - lag], deviation[lag:]) / (count - lag) for lag in range(lags + 1)]
    spectrum = covariance[0] + 2 * sum(covariance[lag] * np.cos(2 * np.pi * frequency * lag / fs)
                                       for lag in range(1, lags + 1))
    # an estimate can dip below zero where the true density is near zero
    return float(dem._density(max(spectrum, 0.0), fs, frequency))


def _draw_controls(code):
    weights = dem.pair_weights().reshape(-1)
    states = np.array([controls(code, pointer, rotation)
                       for pointer in range(dem.SUBARRAYS) for rotation in range(dem.RING)], dtype=float)
    return weights, states


def redraw_noise(currents, on_delay, off_delay, on_charge_p, on_charge_n, off_charge_p, off_charge_n,
                 code=128, period=PERIOD_S, frequency=dem.NOISE_HZ):
    """Closed-form redraw noise (IOUTP, IOUTN) in A/rtHz of the model at a steady code with DEM on.

    A sample is a function h(a, b) of the previous draw a and the present one
    b, so the autocovariance has lags 0 and 1 only. Both are summed exactly
    over the 56 x 56 pairs of (pointer, rotation).
    """
    period = _check_period(period)
    fs = 1.0 / period
    _frequency(fs, frequency)
    if code != int(code) or not 0 <= code < 256:
        raise MeasureError(f"code {code} out of range")
    currents, on_delay, off_delay, on_charge_p, on_charge_n, off_charge_p, off_charge_n = (
        _vector(name, values) for name, values in
        zip(FIELDS, (currents, on_delay, off_delay, on_charge_p, on_charge_n, off_charge_p, off_charge_n)))
    if not np.all(currents > 0):
        raise MeasureError("an element current is not positive")
    delays = np.concatenate([on_delay, off_delay])
    if not np.all((delays >= 0) & (delays < period)):
        raise MeasureError("a delay lies outside [0, period)")

    weights, on = _draw_controls(int(code))
    off = 1.0 - on

    # Period-averaged current of each element for its four transitions
    turn_on_p = currents * (period - on_delay) / period + on_charge_p / period
    turn_on_n = currents * on_delay / period + on_charge_n / period
    turn_off_p = currents * off_delay / period + off_charge_p / period
    turn_off_n = currents * (period - off_delay) / period + off_charge_n / period

    # sample[a, b] for previous draw a and present draw b
    sample_p = (on * currents) @ on.T + (off * turn_on_p) @ on.T + (on * turn_off_p) @ off.T
    sample_n = (off * currents) @ off.T + (off * turn_on_n) @ on.T + (on * turn_off_n) @ off.T

    densities = []
    for sample in (sample_p, sample_n):
        mean = weights @ sample @ weights
        lag0 = weights @ (sample - mean) ** 2 @ weights
        entering = weights @ sample      # mean over the previous draw, for each present draw
        leaving = sample @ weights       # mean over the next draw, for each present draw
        lag1 = np.sum(weights * entering * leaving) - mean ** 2
        spectrum = lag0 + 2 * lag1 * np.cos(2 * np.pi * frequency / fs)
        densities.append(float(dem._density(max(spectrum, 0.0), fs, frequency)))
    return tuple(densities)


def closed_form_noise(currents, timing, code=128, period=PERIOD_S, frequency=dem.NOISE_HZ):
    """redraw_noise of the worse output, the delays and charges given as write_params keywords."""
    return max(redraw_noise(currents, code=code, period=period, frequency=frequency, **timing))


# GLITCH IMPULSE

LOAD_OHM = 50.0


def glitch_impulse(currents, timing, start, end, pointer=0, load=LOAD_OHM):
    """Net glitch area in V s of a code change at a frozen pointer: IOUTP, IOUTN and IOUTP - IOUTN.

    Each element that switches adds its glitch charge and the area between its own step and
    an ideal step at the current-weighted mean delay of the switching elements, so a delay
    common to all of them adds nothing. The elements add as if alone.
    """
    currents = _vector("currents", currents)
    timing = {name: _vector(name, timing[name]) for name in FIELDS[1:]}
    for code in (start, end):
        if code != int(code) or not 0 <= code < 256:
            raise MeasureError(f"code {code} out of range")
    before = controls(int(start), pointer, 0)
    after = controls(int(end), pointer, 0)
    rising = (before == 0) & (after == 1)
    falling = (before == 1) & (after == 0)
    if not (rising.any() or falling.any()):
        raise MeasureError(f"codes {start} and {end} switch no element")

    delays = np.concatenate((timing["on_delay"][rising], timing["off_delay"][falling]))
    weights = np.concatenate((currents[rising], currents[falling]))
    reference = float(np.sum(weights * delays) / np.sum(weights))
    late_on = np.sum(currents[rising] * (timing["on_delay"][rising] - reference))
    late_off = np.sum(currents[falling] * (timing["off_delay"][falling] - reference))

    area_p = late_off - late_on + np.sum(timing["on_charge_p"][rising]) + np.sum(timing["off_charge_p"][falling])
    area_n = late_on - late_off + np.sum(timing["on_charge_n"][rising]) + np.sum(timing["off_charge_n"][falling])
    return load * area_p, load * area_n, load * (area_p - area_n)
