"""Model bench: element currents, delays and glitch charges from the transistors, then the model.

Run as `python3 -m caddis.model_bench` from the repository root, where signoff sets
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST for one corner and seed.
"""
import os
import sys
from pathlib import Path

import numpy as np

from . import deckrun, dem, model, tester
from .measure import LSB_A, MeasureError, crossings, level
from .spicedata import read_wrdata

PERIOD = 10e-9
ELEMENTS = 66
SKEW_EDGES = ((10e-9, True), (20e-9, False), (30e-9, True), (40e-9, False))
AGREEMENT_CODES = [4 * k + 3 for k in range(64)]
SINE_BIN = 1843
RECORD = 4096
HOLD_SAMPLES = 8192
SETTLE_SAMPLES = 8
CARRY = (127, 128)


# STATIC PART

def static_readings(data):
    """Tester readings by (pointer, code) and the transistors' currents at the agreement codes."""
    codes = np.rint(data["code"]).astype(int)
    pointers = np.rint(data["pointer"]).astype(int)
    if codes.size != 136 + len(AGREEMENT_CODES):
        raise MeasureError(f"model_static.txt holds {codes.size} points, expected 200")
    total = data["current_p"] + data["current_n"]
    if np.any(np.abs(total / np.median(total) - 1) > 0.02):
        raise MeasureError("a point of model_static.txt does not hold the array's total current")
    readings = {}
    for code, pointer, current in zip(codes[:136], pointers[:136], data["current_p"][:136]):
        readings[(pointer, code)] = float(current)
    if not np.array_equal(codes[136:], AGREEMENT_CODES) or np.any(pointers[136:] != 0):
        raise MeasureError("the agreement codes of model_static.txt are not 4k + 3 at pointer 0")
    return readings, data["current_p"][136:], data["current_n"][136:]


# SKEW PART

def _integral(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, signal), grid))


def transition(time, current_p, current_n, edge, period=PERIOD):
    """Delay and glitch charges of one element at one clock edge, or None if it did not switch.

    The delay is the first crossing of the IOUTP current halfway between its level before the
    edge and at the end of the period. Each output's charge is what flows in that period beyond
    an ideal step at that delay.
    """
    before_p = level(time, current_p, edge - 1e-9, edge - 0.1e-9)
    after_p = level(time, current_p, edge + period - 1e-9, edge + period)
    before_n = level(time, current_n, edge - 1e-9, edge - 0.1e-9)
    after_n = level(time, current_n, edge + period - 1e-9, edge + period)
    swing = after_p - before_p
    if abs(swing) < 0.5 * max(abs(before_p), abs(after_p), 1e-6):
        return None
    if abs((after_n - before_n) + swing) > 0.2 * abs(swing):
        raise MeasureError("the element's current leaves one output without reaching the other")
    halfway = (before_p + after_p) / 2
    window = (time >= edge) & (time <= edge + period)
    times = crossings(time[window], current_p[window], halfway, rising=swing > 0)
    if times.size == 0:
        raise MeasureError("the IOUTP current never crosses halfway in the period")
    delay = float(times[0] - edge)
    charge_p = _integral(time, current_p, edge, edge + period) - (before_p * delay + after_p * (period - delay))
    charge_n = _integral(time, current_n, edge, edge + period) - (before_n * delay + after_n * (period - delay))
    return swing > 0, delay, charge_p, charge_n


def element_timing(time, clock, currents_p, currents_n, vddd, edges=SKEW_EDGES, period=PERIOD):
    """Turn-on and turn-off delay and charges of every element, averaged over the edges where
    it switches. Returns arrays on_delay, off_delay, on_charge_p, on_charge_n, off_charge_p,
    off_charge_n; an element without both directions is an error."""
    rising = crossings(time, clock, vddd / 2, rising=True)
    found = {True: [[] for _ in range(ELEMENTS)], False: [[] for _ in range(ELEMENTS)]}
    for nominal, turns_on in edges:
        if rising.size == 0 or np.min(np.abs(rising - nominal)) > 1e-9:
            raise MeasureError(f"no rising clock edge near {nominal * 1e9:.0f} ns")
        edge = float(rising[np.argmin(np.abs(rising - nominal))])
        for element in range(ELEMENTS):
            result = transition(time, currents_p[element], currents_n[element], edge, period)
            if result is None:
                continue
            direction, delay, charge_p, charge_n = result
            if direction != turns_on:
                raise MeasureError(f"element {element} switched the wrong way at {nominal * 1e9:.0f} ns")
            found[direction][element].append((delay, charge_p, charge_n))
    table = {}
    for direction, name in ((True, "on"), (False, "off")):
        for element, values in enumerate(found[direction]):
            if not values:
                raise MeasureError(f"element {element} has no turn-{name} delay")
        means = np.array([np.mean(values, axis=0) for values in found[direction]])
        table[f"{name}_delay"] = means[:, 0]
        table[f"{name}_charge_p"] = means[:, 1]
        table[f"{name}_charge_n"] = means[:, 2]
    return table


def delay_spread(timing):
    """Largest minus least delay over every element's turn-on and turn-off, in s."""
    delays = np.concatenate((timing["on_delay"], timing["off_delay"]))
    return float(delays.max() - delays.min())


def read_skew(path):
    names = ["v(clk)"] + [f"i{side}{element}" for element in range(ELEMENTS) for side in "pn"]
    data = read_wrdata(path, names)
    currents_p = np.array([data[f"ip{element}"] for element in range(ELEMENTS)])
    currents_n = np.array([data[f"in{element}"] for element in range(ELEMENTS)])
    return data["scale"], data["v(clk)"], currents_p, currents_n


# MODEL RUNS

def sine_codes(count=RECORD, signal_bin=SINE_BIN):
    return model.sine_codes(signal_bin, count)


def nominal_currents(currents):
    """Equal elements of the same total: every unit the mean unit, the LSB cells its quarter and half."""
    unit = float(np.mean(currents[:64]))
    return np.concatenate((np.full(64, unit), [unit / 4, unit / 2]))


def figures(folder, currents, timing, transistor_p, transistor_n):
    params = model.write_params(folder / "model.params", currents, period=PERIOD, **timing)
    equal = model.write_params(folder / "model_equal.params", nominal_currents(currents), period=PERIOD,
                               **timing)
    workdir = folder / "model"
    workdir.mkdir(exist_ok=True)

    # RECORDS
    # DEM on and frozen at every pointer, the agreement codes held for two clocks each, and
    # code 128 held with DEM on, all after their own reset in one vvp run
    codes = sine_codes()
    held = np.repeat(AGREEMENT_CODES, 2)
    hold = np.full(HOLD_SAMPLES + SETTLE_SAMPLES, 128)
    records = [(codes, 0, 0)] + [(codes, 1, pointer) for pointer in range(8)]
    records += [(held, 1, 0), (hold, 0, 0)]
    results = model.simulate_records(params, records, workdir)
    equal_p, equal_n = model.simulate(equal, hold, 0, 0, workdir)

    values = {}
    dem_on = results[0][0] - results[0][1]
    values["sfdr_dbc"] = model.sfdr_dbc(dem_on, SINE_BIN)
    frozen = [model.sfdr_dbc(p - n, SINE_BIN) for p, n in results[1:9]]
    worst = int(np.argmin(frozen))
    values["sfdr_frozen_dbc"] = frozen[worst]
    values["worst_frozen_pointer"] = worst
    values["dem_gain_db"] = values["sfdr_dbc"] - values["sfdr_frozen_dbc"]
    worst_p, worst_n = results[1 + worst]
    # differential records for the datasheet's spectrum plot
    np.savetxt(folder / "model_sine.txt", np.column_stack((codes, dem_on, worst_p - worst_n)),
               header="code dem_on_a frozen_worst_pointer_a")

    # STATIC AGREEMENT
    # the second clock of every held code, where no element switches
    static_p, static_n = results[9]
    error = max(np.max(np.abs(static_p[1::2] - transistor_p)), np.max(np.abs(static_n[1::2] - transistor_n)))
    values["agreement_lsb"] = float(error / LSB_A)

    # REDRAW NOISE AT CODE 128
    # the first samples carry the switching out of reset
    hold_p, hold_n = (record[SETTLE_SAMPLES:] for record in results[10])
    values["dem_noise_pa"] = max(model.noise_density(hold_p), model.noise_density(hold_n)) * 1e12
    values["dem_noise_closed_pa"] = model.closed_form_noise(currents, timing) * 1e12
    # the currents' share alone, for the datasheet's comparison with the noise bench's dem_pa
    values["mismatch_noise_pa"] = dem.redraw_noise(dem.subarray_sums(currents)) * 1e12
    equal_p, equal_n = equal_p[SETTLE_SAMPLES:], equal_n[SETTLE_SAMPLES:]
    values["skew_noise_pa"] = max(model.noise_density(equal_p), model.noise_density(equal_n)) * 1e12
    values["skew_noise_closed_pa"] = model.closed_form_noise(nominal_currents(currents), timing) * 1e12

    # MID-SCALE CARRY
    # code 127 to 128 and back at frozen pointer 0, from the measured delays and charges
    for name, (start, end) in (("up", CARRY), ("down", CARRY[::-1])):
        impulses = model.glitch_impulse(currents, timing, start, end)
        for output, impulse in zip(("p", "n", "diff"), impulses):
            values[f"glitch_{name}_{output}_pvs"] = impulse * 1e12
    return values


def run():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    root = Path.cwd()

    deckrun.simulate("model_static", folder, header, netlist, root)
    data = read_wrdata(folder / "model_static.txt", ["code", "pointer", "current_p", "current_n"])
    readings, transistor_p, transistor_n = static_readings(data)
    currents = tester.recover(readings)

    deckrun.simulate("model_skew", folder, header, netlist, root)
    time, clock, currents_p, currents_n = read_skew(folder / "model_skew.txt")
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "nan")))
    if not np.isfinite(vddd):
        raise MeasureError("SIGNOFF_VDDD is not set")
    timing = element_timing(time, clock, currents_p, currents_n, vddd)

    values = figures(folder, currents, timing, transistor_p, transistor_n)
    values["delay_spread_ps"] = delay_spread(timing) * 1e12
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
