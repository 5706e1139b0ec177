"""Figures of the benches, from the files each deck writes in SIGNOFF_DIR.

Run as `python3 -m caddis.post BENCH` after the deck. A figure that cannot be
computed ends the script with an error, so the run fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, stimulus, tester
from .measure import LSB_A, MeasureError
from .spicedata import read_wrdata


def _print(name, value):
    print(f"{name} = {value:.6g}")


def ramp(folder):
    data = read_wrdata(folder / "ramp.txt", ["i(vmp)", "i(vmn)"])
    codes = np.rint(data["scale"])
    if not np.array_equal(codes, np.arange(256)):
        raise MeasureError("ramp.txt does not hold codes 0 to 255 in order")
    dnl, inl = measure.worst_linearity(data["i(vmp)"], data["i(vmn)"])
    _print("dnl_lsb", dnl)
    _print("inl_lsb", inl)
    _print("ifs_ma", measure.full_scale(data["i(vmp)"]) * 1e3)


def tester_bench(folder):
    data = read_wrdata(folder / "tester_readings.txt", ["code", "pointer", "current_p", "voltage_p"])
    readings, voltages = {}, {}
    for code, pointer, current, voltage in zip(data["code"], data["pointer"], data["current_p"], data["voltage_p"]):
        key = (int(round(pointer)), int(round(code)))
        readings[key] = current
        voltages[key] = voltage
    recovered = tester.recover(readings)
    sweep = read_wrdata(folder / "tester_elements.txt", ["selected", "hold", "current_p"])
    holds = tester.hold_voltages(voltages)
    netlist = tester.element_currents(sweep["selected"], sweep["hold"], sweep["current_p"], holds)
    _print("recon_error_lsb", tester.worst_error(recovered, netlist, LSB_A))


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

    supplies = [(data["v(vdda)"], -data["i(vdda)"]), (data["v(vddd)"], -data["i(vddd)"])]
    power = measure.average_power(time, supplies, edges[0], stimulus.PERIOD_NS * 1e-9, codes.size - 1)
    _print("power_mw", power * 1e3)


def noise(folder):
    stack = read_wrdata(folder / "noise_stack.txt", ["vds", "vdsat", "id"])
    conducting = stack["id"] > 0.5e-6     # an off switch has no margin to keep
    if not conducting.any():
        raise MeasureError("no conducting device in noise_stack.txt")
    margin = np.min(stack["vds"][conducting] - stack["vdsat"][conducting])
    _print("margin_mv", margin * 1e3)

    voltage = read_wrdata(folder / "noise_voltage.txt", ["onoise_spectrum"])
    impedance = read_wrdata(folder / "noise_zout.txt", ["zout"])
    for name, data in (("noise", voltage["scale"]), ("impedance", impedance["scale"])):
        if data.size != 1 or abs(data[0] - 10e6) > 1:
            raise MeasureError(f"{name} is not a single point at 10 MHz")
    current = measure.noise_current(voltage["onoise_spectrum"][0], impedance["zout"][0])
    _print("inoise_pa", current * 1e12)


STEP_EDGES_NS = (35.0, 75.0)
STEP_PROBES = ("u0", "u8", "u63", "half", "quarter")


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


def read_values_row(path, names):
    data = read_wrdata(path, names)
    if data["scale"].size != 1:
        raise MeasureError(f"{path}: expected one row")
    return {name: float(data[name][0]) for name in names}


BENCHES = {"ramp": ramp, "noise": noise, "step": step, "tester": tester_bench, "sine": sine}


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
