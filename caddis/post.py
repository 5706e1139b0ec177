"""Figures of the benches, from the files each deck writes in SIGNOFF_DIR.

Run as `python3 -m caddis.post BENCH` after the deck. A figure that cannot be
computed ends the script with an error, so the run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import dem, measure, stimulus, tester
from .measure import LSB_A, MeasureError
from .spicedata import read_wrdata


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _print_aids(folder):
    """Operating points of the run that needed gmin or source stepping or a transient."""
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read the run's log: {error}") from None
    _print("op_aids", measure.convergence_aids(text))


def ramp(folder):
    data = read_wrdata(folder / "ramp.txt", ["i(vmp)", "i(vmn)"])
    codes = np.rint(data["scale"])
    if not np.array_equal(codes, np.arange(256)):
        raise MeasureError("ramp.txt does not hold codes 0 to 255 in order")
    dnl, inl = measure.worst_linearity(data["i(vmp)"], data["i(vmn)"])
    _print("dnl_lsb", dnl)
    _print("inl_lsb", inl)
    _print("ifs_ma", measure.full_scale(data["i(vmp)"]) * 1e3)
    _print_aids(folder)


def tester_bench(folder):
    data = read_wrdata(folder / "tester_readings.txt", ["code", "pointer", "current_p", "voltage_p"])
    readings, voltages = {}, {}
    for code, pointer, current, voltage in zip(data["code"], data["pointer"], data["current_p"], data["voltage_p"]):
        key = (int(round(pointer)), int(round(code)))
        readings[key] = current
        voltages[key] = voltage
    recovered = tester.recover(readings)
    sweep = read_wrdata(folder / "tester_elements.txt", ["selected", "hold", "current_p"])
    netlist = tester.reference_currents(sweep["selected"], sweep["hold"], sweep["current_p"], voltages)
    _print("recon_error_lsb", tester.worst_error(recovered, netlist, LSB_A))
    _print_aids(folder)


def sine(folder):
    names = ["v(clk)", "i(vmp)", "i(vmn)", "i(vdda)", "i(vddd)", "v(vdda)", "v(vddd)"]
    data = read_wrdata(folder / "sine.txt", names)
    time = data["scale"]
    vddd = float(np.median(data["v(vddd)"]))
    rising = measure.crossings(time, data["v(clk)"], vddd / 2)

    # the code shown from rising edge n is latched on the rising edge after the next falling one
    codes = stimulus.codes()
    first = (stimulus.FIRST_CHANGE_NS + stimulus.PERIOD_NS * stimulus.LATENCY_EDGES) * 1e-9
    edges = [rising[np.argmin(np.abs(rising - (first + n * stimulus.PERIOD_NS * 1e-9)))]
             for n in range(codes.size)]
    expected = first + np.arange(codes.size) * stimulus.PERIOD_NS * 1e-9
    if np.max(np.abs(np.array(edges) - expected)) > 1e-9:
        raise MeasureError("clock edges of the record are not where the stimulus expects them")
    settled = np.array(edges) + 0.9 * stimulus.PERIOD_NS * 1e-9
    current_p = np.interp(settled, time, data["i(vmp)"])
    current_n = np.interp(settled, time, data["i(vmn)"])
    error = max(measure.best_fit_error(codes, current_p), measure.best_fit_error(codes, -current_n))
    _print("error_lsb", error)

    parts = {}
    for supply in ("vdda", "vddd"):
        pair = [(data[f"v({supply})"], -data[f"i({supply})"])]
        parts[supply] = measure.average_power(time, pair, edges[0], stimulus.PERIOD_NS * 1e-9, codes.size - 1)
        _print(f"power_{supply}_mw", parts[supply] * 1e3)
    _print("power_mw", sum(parts.values()) * 1e3)


def worse_output(figures):
    """Output whose total noise is the larger, from {output: (thermal, total)}.

    Each cell steers its whole current to one side, so both outputs see the same redraw
    term today, but the judged output is the one with the larger total, not thermal part.
    """
    if not figures:
        raise MeasureError("no output noise to judge")
    return max(figures, key=lambda output: figures[output][1])


def noise(folder):
    stack = read_wrdata(folder / "noise_stack.txt", ["vds", "vdsat", "id"])
    conducting = stack["id"] > 0.5e-6     # an off switch has no margin to keep
    if not conducting.any():
        raise MeasureError("no conducting device in noise_stack.txt")
    margin = np.min(stack["vds"][conducting] - stack["vdsat"][conducting])
    _print("margin_mv", margin * 1e3)

    elements = read_wrdata(folder / "noise_elements.txt", ["current"])["current"]
    own = dem.element_currents(elements)
    redraw = dem.redraw_noise(dem.subarray_sums(own))
    figures = {}
    for output in ("p", "n"):
        spectrum = read_wrdata(folder / f"noise_current_{output}.txt", ["inoise_spectrum", "onoise_spectrum"])
        if spectrum["scale"].size != 1 or abs(spectrum["scale"][0] - 10e6) > 1:
            raise MeasureError(f"noise of IOUT{output.upper()} is not a single point at 10 MHz")
        # the noise input is a current on the output itself, so inoise is onoise over |Zout|
        thermal = float(spectrum["inoise_spectrum"][0])
        if not (np.isfinite(thermal) and thermal > 0 and spectrum["onoise_spectrum"][0] > 0):
            raise MeasureError(f"noise of IOUT{output.upper()} is not a positive number")
        figures[output] = (thermal, float(np.hypot(thermal, redraw)))
        _print(f"thermal_{output}_pa", thermal * 1e12)

    thermal, total = figures[worse_output(figures)]
    _print("thermal_pa", thermal * 1e12)
    _print("dem_pa", redraw * 1e12)
    _print("inoise_pa", total * 1e12)

    sigma = dem.unit_sigma(own[:64])
    part = dem.percentile_noise(sigma, float(np.mean(own[:64])))
    _print("unit_sigma_pct", sigma * 100)
    _print("noise_p99_pa", float(np.hypot(thermal, part)) * 1e12)
    _print_aids(folder)


GLITCH_EDGES_NS = (10.0, 20.0, 30.0)     # 0 to 127, 127 to 128, 128 to 127
LOAD_OHM = 50.0


def glitch(folder):
    names = ["v(clk)", "v(vddd)", "i(vmp)", "i(vmn)"]
    data = read_wrdata(folder / "glitch.txt", names)
    time = data["scale"]
    vddd = float(np.median(data["v(vddd)"]))
    rising = measure.crossings(time, data["v(clk)"], vddd / 2, rising=True)
    edges = []
    for nominal in GLITCH_EDGES_NS:
        if rising.size == 0 or np.min(np.abs(rising - nominal * 1e-9)) > 1e-9:
            raise MeasureError(f"no rising clock edge near {nominal:g} ns")
        edges.append(float(rising[np.argmin(np.abs(rising - nominal * 1e-9))]))
    period = stimulus.PERIOD_NS * 1e-9
    outputs = {"p": data["i(vmp)"], "n": data["i(vmn)"]}

    # the codes must be what the deck means them to be: 127 LSB within the full scale's
    # corner spread, then one of the run's own LSB each way
    before, after = measure.step_levels(time, outputs["p"], edges[0], period)
    if abs((after - before) / LSB_A - 127) > 0.06 * 127:
        raise MeasureError(f"IOUTP steps by {(after - before) / LSB_A:.2f} LSB at the 0 to 127 edge")
    lsb = (after - before) / 127
    for (start, end), edge in zip(((127, 128), (128, 127)), edges[1:]):
        before, after = measure.step_levels(time, outputs["p"], edge, period)
        if abs((after - before) / lsb - (end - start)) > 0.25:
            raise MeasureError(f"IOUTP steps by {(after - before) / lsb:.2f} LSB at the {start} to {end} edge")

    # the ideal step sits at the array's own delay, from the 0 to 127 step on IOUTP
    delay = measure.step_delay(time, outputs["p"], edges[0], period)
    _print("glitch_delay_ps", delay * 1e12)
    worst = 0.0
    for name, edge in (("up", edges[1]), ("down", edges[2])):
        areas = {output: LOAD_OHM * measure.glitch_area(time, current, edge, edge + delay, period)
                 for output, current in outputs.items()}
        areas["diff"] = areas["p"] - areas["n"]
        for output, area in areas.items():
            _print(f"glitch_{name}_{output}_pvs", area * 1e12)
            worst = max(worst, abs(area))
    _print("glitch_pvs", worst * 1e12)


STEP_EDGES_NS = (20.0, 40.0)
STEP_PROBES = ("u0", "u8", "u63", "half", "quarter")
STEP_PAIRS = 66
STEP_HELD = 7                # unit 7 of subarray 0 stays on IOUTN
STEP_SWITCH_WINDOW_NS = 4.9  # the latches close when CLK falls


def step(folder):
    final = read_values_row(folder / "step_final.txt", ["final_p0", "final_n0", "final_p255", "final_n255"])
    names = ["v(clk)", "i(vmp)", "i(vmn)", "vbp", "vddd"]
    names += [f"{kind}_{probe}" for probe in STEP_PROBES for kind in ("common", "pair")]
    data = read_wrdata(folder / "step.txt", names)
    time = data["scale"]
    vddd = float(np.median(data["vddd"]))
    rising = measure.crossings(time, data["v(clk)"], vddd / 2)
    edges = []
    for nominal in STEP_EDGES_NS:
        near = rising[np.abs(rising - nominal * 1e-9) < 0.5e-9]
        if near.size != 1:
            raise MeasureError(f"no single rising CLK edge near {nominal} ns")
        edges.append(float(near[0]))

    band = 0.5 * LSB_A
    up, down = edges
    ends = (down, time[-1])
    settle = []
    for edge, end, code in ((up, down, 255), (down, time[-1], 0)):
        window = time <= end
        for output, name in (("p", "i(vmp)"), ("n", "i(vmn)")):
            settle.append(measure.settling_time(time[window], data[name][window], edge,
                                                final[f"final_{output}{code}"], band))
    _print("settle_ns", max(settle) * 1e9)

    kick, swing, pair = [], [], []
    for edge, end in zip(edges, ends):
        before = float(np.interp(edge, time, data["vbp"]))
        kick.append(measure.excursion(time, data["vbp"], edge, end - 1e-9, before))
        for probe in STEP_PROBES:
            common = data[f"common_{probe}"]
            swing.append(measure.excursion(time, common, edge, edge + 5e-9,
                                           float(np.interp(edge, time, common))))
            current = data[f"pair_{probe}"]
            steady = float(np.interp(edge, time, current))
            window = (time >= edge) & (time <= edge + 5e-9)
            pair.append(100 * float(np.min(current[window])) / steady)
    _print("vbp_kick_mv", max(kick) * 1e3)
    _print("node_swing_mv", max(swing) * 1e3)
    _print("pair_current_pct", min(pair))

    # SWITCHING TIMES
    gate_names = [f"v(xdut.{gate}{pair})" for pair in range(STEP_PAIRS) for gate in ("gp", "gn")]
    gates = read_wrdata(folder / "step_gates.txt", gate_names)
    if gates["scale"].size != time.size or not np.allclose(gates["scale"], time, rtol=0, atol=1e-15):
        raise MeasureError("step_gates.txt and step.txt do not share one time axis")
    held = gates[f"v(xdut.gp{STEP_HELD})"] - gates[f"v(xdut.gn{STEP_HELD})"]
    if np.min(held) <= 0:
        raise MeasureError(f"pair {STEP_HELD} leaves IOUTN during the step")
    toggled = np.array([pair for pair in range(STEP_PAIRS) if pair != STEP_HELD])
    delays = []
    for edge, to_ioutp in ((up, True), (down, False)):
        stop = edge + STEP_SWITCH_WINDOW_NS * 1e-9
        delays.append(np.array([
            measure.switching_time(time, gates[f"v(xdut.gp{pair})"], gates[f"v(xdut.gn{pair})"],
                                   edge, stop, to_ioutp) - edge
            for pair in toggled]))
    units = toggled < 64
    subarray = toggled[units] // 8
    skew = max(measure.spread_of_means(delay[units], subarray) for delay in delays)
    _print("skew_ps", skew * 1e12)
    _print("edge_skew_ps", float(np.max(np.abs(delays[0] - delays[1]))) * 1e12)


def read_values_row(path, names):
    data = read_wrdata(path, names)
    if data["scale"].size != 1:
        raise MeasureError(f"{path}: expected one row")
    return {name: float(data[name][0]) for name in names}


BENCHES = {"glitch": glitch, "ramp": ramp, "noise": noise, "step": step, "tester": tester_bench, "sine": sine}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m caddis.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Path(folder))
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
