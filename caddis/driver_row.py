"""Driver row bench: tree skew, CK edges, rail droop of two toggle patterns and the gate loads.

Run as `python3 -m caddis.driver_row` from the repository root, where signoff sets
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST for one corner. The row's rail and gate
nets come from this run's netlist, so the pieces of an extraction with resistance are found.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import deckrun
from .measure import MeasureError, crossings, spread_of_means, switching_time
from .spicedata import read_wrdata

ELEMENTS = 66
SUBARRAYS = 8
PERIOD = 10e-9
# (nominal rising CLK edge, the controls turn on, pattern)
EDGES = ((10e-9, True, "all"), (20e-9, False, "all"), (30e-9, True, "quarter"), (40e-9, False, "quarter"))
QUARTER = tuple(8 * subarray + unit for subarray in range(SUBARRAYS) for unit in (0, 1))
D_DELAY = 1e-9          # after the falling CLK edge, as the encoder launches D
D_EDGE = 100e-12
WINDOW = 3e-9           # after a rising CLK edge, for crossings and droop
GRID_STEP = 25e-12      # forced time step through the edges
GRID_START = 0.1e-9     # after the CLK pin's edge
GRID_SPAN = 1.2e-9      # past the gates' crossing at ss_cold, about 0.92 ns
GRID_FALL_SPAN = 0.8e-9
# The extraction splits each rail into some 5000 pieces, of which about 1700 (VDDD) and
# 1250 (VSS) feed a device's drain or source. Those are too many to save, so an even
# sample of them is saved and the droop is the worst over that sample.
RAIL_SAMPLE = 600
CHUNK = 100             # vectors a save or wrdata line, below ngspice's argument limit
CAP_UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


# STIMULUS

def d_levels(element):
    """D of one element at each edge's sample: on at the all pattern's first edge, off at its
    second, and the quarter pattern's units likewise at the third and fourth."""
    levels = []
    for _, turns_on, pattern in EDGES:
        toggles = pattern == "all" or element in QUARTER
        levels.append(bool(toggles and turns_on))
    return levels


def grid_times(step=GRID_STEP):
    """Time points forced through the CK edges and the gates' crossings after every rising
    CLK edge, and through the falling CK edges of the first pattern, which the solver's own
    steps cross in two or three points. Without them the edges of the second pattern read
    up to 38 ps late from interpolation alone."""
    times = []
    for edge, _, pattern in EDGES:
        starts = [(edge, GRID_SPAN)]
        if pattern == "all":
            starts.append((edge - PERIOD / 2, GRID_FALL_SPAN))
        for start, span in starts:
            times.extend(start + GRID_START + step * np.arange(int(round(span / step)) + 1))
    return np.sort(np.array(times))


def stimulus_lines(vddd="vddd"):
    # a source of no consequence whose corners force the time points of grid_times
    corners = [f"{time:.5g} {1e-6 * (index % 2):g}" for index, time in enumerate(grid_times())]
    lines = ["vgrid GRID 0 pwl(0 0"] + [f"+ {' '.join(corners[start:start + 10])}" for start in range(0, len(corners), 10)]
    lines += ["+ )", "rgrid GRID 0 1Meg"]
    for element in range(ELEMENTS):
        points = ["0", "0"]
        level = False
        for (edge, _, _), wanted in zip(EDGES, d_levels(element)):
            if wanted != level:
                start = edge - PERIOD / 2 + D_DELAY
                old, new = ("0", f"{{{vddd}}}") if wanted else (f"{{{vddd}}}", "0")
                points += [f"{start:.4g}", old, f"{start + D_EDGE:.4g}", new]
                level = wanted
        lines.append(f"vd{element} DS{element} 0 pwl({' '.join(points)})")
        lines.append(f"rd{element} DS{element} D{element} 1k")
    return lines


# NETLIST

def _subckt(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"the run's netlist has no subcircuit {name}")
    # continuation lines joined
    return re.sub(r"\n\+", " ", match.group(0))


def terminal_pieces(body, port):
    """Pieces of a port's net on a MOSFET's drain or source, without the port node itself.

    The well and substrate pieces under the bulk terminals bounce far more than the
    metal that feeds the devices, so the droop is taken where the devices draw current.
    """
    wanted = re.compile(rf"^{re.escape(port)}__\w+$", re.IGNORECASE)
    found = set()
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0].lower() == "x" and "fet" in line.lower():
            found.update(node for node in (fields[1], fields[3]) if wanted.match(node))
    return sorted(found)


def wiring_capacitance(body, net):
    """Sum of every capacitor of the subcircuit on the net or one of its pieces, in F."""
    wanted = re.compile(rf"^{re.escape(net)}(__\w+)?$", re.IGNORECASE)
    total = 0.0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() != "c":
            continue
        if wanted.match(fields[1]) or wanted.match(fields[2]):
            total += capacitance_value(fields[3])
    return total


def capacitance_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)F?", text.split("=")[-1], re.IGNORECASE)
    if not match:
        raise MeasureError(f"unreadable capacitor value {text!r}")
    value = float(match.group(1))
    return value * CAP_UNITS.get(match.group(2).lower(), 1.0)


def clock_nets(schematic_text):
    """CK net of every driver, from the xdrv instances of the row's SPICE level."""
    nets = {}
    body = re.sub(r"\n\+", " ", schematic_text)
    for line in body.splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"xdrv\d+", fields[0], re.IGNORECASE):
            if len(fields) != 8 or fields[-1].lower() != "switch_driver":
                raise MeasureError(f"unexpected driver instance: {line.strip()}")
            nets[int(fields[0][4:])] = fields[4]
    if sorted(nets) != list(range(ELEMENTS)):
        raise MeasureError("the row's SPICE level does not hold xdrv0 to xdrv65")
    return [nets[element] for element in range(ELEMENTS)]


def rail_sample(nodes, count=RAIL_SAMPLE):
    """At most count pieces, spread evenly over the sorted list, the named net first."""
    if len(nodes) <= count:
        return list(nodes)
    picks = np.unique(np.linspace(0, len(nodes) - 1, count).round().astype(int))
    return [nodes[index] for index in picks]


# MEASURES

def rising_clock_edges(time, clock, vddd):
    rising = crossings(time, clock, vddd / 2, rising=True)
    edges = []
    for nominal, _, _ in EDGES:
        if rising.size == 0 or np.min(np.abs(rising - nominal)) > 1e-9:
            raise MeasureError(f"no rising CLK edge near {nominal * 1e9:.0f} ns")
        edges.append(float(rising[np.argmin(np.abs(rising - nominal))]))
    return edges


def switching_delays(time, gates_p, gates_n, clock_edges, elements=range(ELEMENTS)):
    """delays[edge index][element] from the CLK pin's edge to the gates' crossing, or nan
    where the element does not switch at that edge."""
    delays = np.full((len(EDGES), ELEMENTS), np.nan)
    for index, (edge, (_, turns_on, pattern)) in enumerate(zip(clock_edges, EDGES)):
        for element in elements:
            if pattern == "quarter" and element not in QUARTER:
                continue
            crossing = switching_time(time, gates_p[element], gates_n[element], edge, edge + WINDOW, turns_on)
            delays[index, element] = crossing - edge
    return delays


def subarray_spread(delays):
    """Largest minus least of the eight subarrays' mean delays (elements 0 to 63)."""
    units = np.asarray(delays, dtype=float)[:64]
    if units.size != 64 or not np.all(np.isfinite(units)):
        raise MeasureError("a unit has no delay")
    return spread_of_means(units, np.arange(64) // 8)


def transition_time(time, signal, start, stop, vddd):
    """Worst 20 to 80 % time of the signal's edges inside [start, stop], either direction."""
    window = (time >= start) & (time <= stop)
    span, wave = time[window], signal[window]
    worst = 0.0
    for rising in (True, False):
        low = crossings(span, wave, 0.2 * vddd, rising=rising)
        high = crossings(span, wave, 0.8 * vddd, rising=rising)
        if low.size == 0 or high.size == 0:
            raise MeasureError("a clock edge does not pass 20 and 80 %")
        first, second = (low[0], high[0]) if rising else (high[0], low[0])
        if second < first:
            raise MeasureError("a clock edge passes its levels out of order")
        worst = max(worst, second - first)
    return worst


def droop(time, rails, start, stop, direction):
    """Largest movement of any rail piece inside [start, stop] from its level just before
    start, downwards for a supply (direction -1) and upwards for a ground (+1)."""
    before = (time >= start - 0.3e-9) & (time < start)
    inside = (time >= start) & (time <= stop)
    if not before.any() or not inside.any():
        raise MeasureError("the droop window holds no points")
    worst = 0.0
    for wave in rails:
        level = float(np.mean(wave[before]))
        moved = direction * (wave[inside] - level)
        worst = max(worst, float(moved.max()))
    return worst


def pattern_figures(time, clock_edges, vddd_rails, vss_rails, delays):
    values = {}
    for pattern in ("all", "quarter"):
        edges = [edge for edge, (_, _, name) in zip(clock_edges, EDGES) if name == pattern]
        values[f"vddd_droop_{pattern}_mv"] = 1e3 * max(
            droop(time, vddd_rails, edge, edge + WINDOW, -1) for edge in edges)
        values[f"vss_bounce_{pattern}_mv"] = 1e3 * max(
            droop(time, vss_rails, edge, edge + WINDOW, +1) for edge in edges)
    values["droop_change_mv"] = max(abs(values["vddd_droop_all_mv"] - values["vddd_droop_quarter_mv"]),
                                    abs(values["vss_bounce_all_mv"] - values["vss_bounce_quarter_mv"]))
    # the quarter's own units at full and at quarter activity, each edge direction
    shifts = []
    for full, part in ((0, 2), (1, 3)):
        shifts.append(abs(np.mean(delays[full, list(QUARTER)]) - np.mean(delays[part, list(QUARTER)])))
    values["delay_shift_ps"] = 1e12 * max(shifts)
    return values


def gate_load_figures(body, gate):
    """Drawn GP and GN wiring of every pair with the switch gate; gate holds the switch gate
    capacitance of each element."""
    rows = []
    for element in range(ELEMENTS):
        wire_p = wiring_capacitance(body, f"GP{element}")
        wire_n = wiring_capacitance(body, f"GN{element}")
        load_p, load_n = wire_p + gate[element], wire_n + gate[element]
        rows.append((element, wire_p, wire_n, load_p, load_n, abs(load_p - load_n) / (0.5 * (load_p + load_n))))
    table = np.array(rows)
    values = {
        "gp_load_min_ff": table[:, 3].min() * 1e15, "gp_load_max_ff": table[:, 3].max() * 1e15,
        "gn_load_min_ff": table[:, 4].min() * 1e15, "gn_load_max_ff": table[:, 4].max() * 1e15,
        "gate_wiring_max_ff": table[:, 1:3].max() * 1e15,
        "pair_load_mismatch_pct": table[:, 5].max() * 100,
    }
    return values, table


# RUN

def deck_lines(body, clocks):
    vddd_rails = rail_sample(terminal_pieces(body, "VDDD"))
    vss_rails = rail_sample(terminal_pieces(body, "VSS"))
    if not vddd_rails or not vss_rails:
        raise MeasureError("no device of the row sits on a piece of VDDD or VSS, so the rails have no resistance")
    gates = " ".join(f"v(GP{element}) v(GN{element})" for element in range(ELEMENTS))
    clock = " ".join(f"v(xrow.{net})" for net in clocks)
    rails = [f"v(xrow.{node})" for node in vddd_rails + vss_rails]
    chunks = [rails[start:start + CHUNK] for start in range(0, len(rails), CHUNK)]
    switches = ["@m.xarray.xu0.xmp.msky130_fd_pr__pfet_01v8_lvt[cgg]",
                "@m.xarray.xu0.xmn.msky130_fd_pr__pfet_01v8_lvt[cgg]",
                "@m.xarray.xquarter.xmp.msky130_fd_pr__pfet_01v8_lvt[cgg]",
                "@m.xarray.xquarter.xmn.msky130_fd_pr__pfet_01v8_lvt[cgg]",
                "@m.xarray.xhalf.xmp.msky130_fd_pr__pfet_01v8_lvt[cgg]",
                "@m.xarray.xhalf.xmn.msky130_fd_pr__pfet_01v8_lvt[cgg]"]
    saves = [f"save {gates}", f"save {clock}", f"save {' '.join(switches)}"]
    saves += [f"save {' '.join(chunk)}" for chunk in chunks]
    writes = [f"wrdata row_gates.txt v(clk) {gates}",
              f"wrdata row_clock.txt {clock}"]
    writes += [f"wrdata row_rails{index}.txt {' '.join(chunk)}" for index, chunk in enumerate(chunks)]
    writes += [
              "let gate_unit = (abs(" + switches[0] + ") + abs(" + switches[1] + ")) / 2",
              "let gate_quarter = (abs(" + switches[2] + ") + abs(" + switches[3] + ")) / 2",
              "let gate_half = (abs(" + switches[4] + ") + abs(" + switches[5] + ")) / 2",
              "let gate_unit_end = gate_unit[length(gate_unit) - 1]",
              "echo \"switch_gate_unit_f = $&gate_unit_end\"",
              "let gate_quarter_end = gate_quarter[length(gate_quarter) - 1]",
              "echo \"switch_gate_quarter_f = $&gate_quarter_end\"",
              "let gate_half_end = gate_half[length(gate_half) - 1]",
              "echo \"switch_gate_half_f = $&gate_half_end\""]
    # wrdata heads its columns with the names exactly as the deck writes them
    names = {"clock": [f"v(xrow.{net})" for net in clocks], "rail_files": len(chunks),
             "vddd": [f"v(xrow.{node})" for node in vddd_rails],
             "vss": [f"v(xrow.{node})" for node in vss_rails]}
    return {"* ROW STIMULUS": stimulus_lines(), "* ROW SAVES": saves, "* ROW WRITES": writes}, names


def _echoed(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the run printed {name} {len(found)} times")
    value = float(found[0])
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} is not a positive number")
    return value


def figures(folder, log, body, vddd, names):
    data = read_wrdata(folder / "row_gates.txt",
                       ["v(clk)"] + [f"v(G{side}{e})" for e in range(ELEMENTS) for side in "PN"])
    time = data["scale"]
    gates_p = [data[f"v(GP{e})"] for e in range(ELEMENTS)]
    gates_n = [data[f"v(GN{e})"] for e in range(ELEMENTS)]
    clock_edges = rising_clock_edges(time, data["v(clk)"], vddd)
    delays = switching_delays(time, gates_p, gates_n, clock_edges)

    values = {}
    values["skew_ps"] = 1e12 * max(subarray_spread(delays[0]), subarray_spread(delays[1]))
    values["skew_all_ps"] = 1e12 * max(float(np.ptp(delays[0])), float(np.ptp(delays[1])))
    values["delay_on_ps"] = 1e12 * float(np.mean(delays[0]))
    values["delay_off_ps"] = 1e12 * float(np.mean(delays[1]))

    clock = read_wrdata(folder / "row_clock.txt", names["clock"])
    # each window holds the falling CK edge half a period before the rising one
    values["ck_edge_ps"] = 1e12 * max(transition_time(clock["scale"], clock[name], edge - 5.5e-9, edge + WINDOW, vddd)
                                      for name in names["clock"] for edge in clock_edges[:2])

    rails = {}
    wanted = names["vddd"] + names["vss"]
    for index in range(names["rail_files"]):
        chunk = wanted[index * CHUNK:(index + 1) * CHUNK]
        rails.update(read_wrdata(folder / f"row_rails{index}.txt", chunk))
    vddd_rails = [rails[name] for name in names["vddd"]]
    vss_rails = [rails[name] for name in names["vss"]]
    values.update(pattern_figures(rails["scale"], clock_edges, vddd_rails, vss_rails, delays))

    unit, quarter, half = (_echoed(log, f"switch_gate_{name}_f") for name in ("unit", "quarter", "half"))
    gate = np.concatenate((np.full(64, unit), [quarter, half]))
    loads, table = gate_load_figures(body, gate)
    values.update(loads)
    np.savetxt(folder / "gate_loads.txt", table * np.array([1, 1e15, 1e15, 1e15, 1e15, 100]),
               header="element gp_wiring_ff gn_wiring_ff gp_load_ff gn_load_ff mismatch_pct",
               fmt=["%d", "%.4f", "%.4f", "%.4f", "%.4f", "%.3f"])
    np.savetxt(folder / "delays.txt", np.column_stack((np.arange(ELEMENTS), delays.T * 1e12)),
               header="element on_all_ps off_all_ps on_quarter_ps off_quarter_ps", fmt="%.4f")
    return values


def run():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set") from None
    root = Path.cwd()
    try:
        body = _subckt(netlist.read_text(), "driver_row")
        clocks = clock_nets((root / "spice/driver_row.spice").read_text())
    except OSError as error:
        raise MeasureError(str(error)) from None
    lines, names = deck_lines(body, clocks)
    log = deckrun.simulate("driver_row", folder, header, netlist, root, stem="run", lines=lines)
    values = figures(folder, log, body, vddd, names)
    values["rail_pieces"] = len(terminal_pieces(body, "VDDD")) + len(terminal_pieces(body, "VSS"))
    values["rail_pieces_saved"] = len(names["vddd"]) + len(names["vss"])
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run()
    except MeasureError as error:
        print(f"driver_row: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
