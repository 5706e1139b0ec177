import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import dem, measure, tester
from .measure import MeasureError
from .spicedata import read_wrdata

SOURCE_MODEL = "sky130_fd_pr__pfet_01v8"
ELEMENTS = 66
RESULT = "array_op.txt"
TOLERANCE = 1e-3          # output currents against the sum of their elements


# NETLIST

def base_net(node):
    """A node of an "rc" extraction without its piece suffix (NET__label0xt5 is NET)."""
    return node.split("__")[0]


def element_of(net):
    """Control index of the cell whose cascode source is net."""
    match = re.fullmatch(r"x(?:u(\d+)|(quarter)|(half))_cascode_source", base_net(net).lower())
    if not match:
        raise MeasureError(f"{net} is not the cascode source of a unit, half or quarter cell")
    if match.group(1) is not None:
        unit = int(match.group(1))
        if unit >= 64:
            raise MeasureError(f"{net}: unit index out of range")
        return unit
    return 64 if match.group(2) else 65


def _subckt_lines(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if raw.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
            lines = [line]
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(line)
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def source_segments(text, subckt="unit_array"):
    """Instance and supply node of every source segment, by control index.

    A source segment is a pfet_01v8 (the array's only non-lvt device) whose drain is
    a cell's cascode source; its other channel terminal is a piece of VDDA.
    Dummies have both channel terminals on VDDA and are skipped.
    """
    lines = _subckt_lines(text, subckt)
    ports = lines[0].split()[2:]
    if "VDDA" not in [port.upper() for port in ports]:
        raise MeasureError(f"{subckt} has no VDDA port")
    supplies = {}
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0].upper() != "X" or len(words) < 6 or words[5] != SOURCE_MODEL:
            continue
        first, second = words[1], words[3]
        on_supply = [base_net(node).upper() == "VDDA" for node in (first, second)]
        if all(on_supply):
            continue
        if not any(on_supply):
            raise MeasureError(f"source segment {words[0]} has no terminal on VDDA")
        drain, supply = (second, first) if on_supply[0] else (first, second)
        supplies.setdefault(element_of(drain), []).append((words[0], supply))
    missing = [element for element in range(ELEMENTS) if element not in supplies]
    if missing:
        raise MeasureError(f"no source segment found for element {missing[0]}")
    return supplies


def without_capacitors(text):
    """The netlist with its capacitors left out, for DC analyses only."""
    kept, skipping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        skipping = line[:1].upper() == "C"
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


# DECK

def gate_sources(controls, supply="{vddd}"):
    """Sources holding GP low and GN at VDDD for every element that is on."""
    lines = []
    for element, on in enumerate(controls):
        lines.append(f"vgp{element} GP{element} 0 {0 if on else supply}")
        lines.append(f"vgn{element} GN{element} 0 {supply if on else 0}")
    return lines


def current_vector(instance):
    """ngspice vector of the drain current of a kit MOSFET instance under xdut."""
    return f"@m.xdut.{instance}.msky130_fd_pr__pfet_01v8[id]".lower()


def deck(header, netlist, root, segments):
    ports = " ".join([f"GP{e}" for e in range(ELEMENTS)] + [f"GN{e}" for e in range(ELEMENTS)])
    instances = [instance for group in segments.values() for instance, _ in group]
    nodes = sorted({node for group in segments.values() for _, node in group})
    vectors = ["i(vmp)", "i(vmn)"] + [f"v(xdut.{node})" for node in nodes] + [current_vector(i) for i in instances]
    lines = [
        "* caddis-nest unit array at code 255, pointer 0, extracted array",
        ".option klu",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/build/netlist/bias_gen.spice"',
        "",
        "vdda VDDA 0 {vdd}",
        "iref 0 IREF 31.25u",
        "riref IREF 0 10Meg",
        "xbias VDDA 0 IREF VBP VBC bias_gen",
        ".nodeset v(VBP)={vdd - 1.32} v(VBC)={vdd - 1.19}",
        *gate_sources(tester.frozen_controls(255, 0)),
        f"xdut VDDA VBP VBC {ports} IOUTP IOUTN unit_array",
        "vmp IOUTP XP 0",
        "rlp XP 0 50",
        "vmn IOUTN XN 0",
        "rln XN 0 50",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata {RESULT} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# FIGURES

def supply_spreads(cell_supplies):
    """Largest |cell supply - mean| over the 66 cells and the spread of the eight
    subarray means, in volts."""
    cells = np.asarray(cell_supplies, dtype=float)
    if cells.shape != (ELEMENTS,) or not np.all(np.isfinite(cells)):
        raise MeasureError("expected 66 finite cell supplies")
    spread = float(np.max(np.abs(cells - cells.mean())))
    means = cells[:64].reshape(8, 8).mean(axis=1)
    return spread, float(means.max() - means.min())


def frozen_inl(elements, pointer=0):
    """Worst |INL| in LSB over both outputs of the frozen transfer built from the
    66 element currents."""
    elements = np.asarray(elements, dtype=float)
    if elements.shape != (ELEMENTS,) or not np.all(np.isfinite(elements)):
        raise MeasureError("expected 66 finite element currents")
    if not np.all(elements > 0):
        raise MeasureError("an element current is not positive")
    controls = np.array([tester.frozen_controls(code, pointer) for code in range(256)])
    current_p = controls @ elements
    current_n = (1 - controls) @ elements
    return measure.worst_linearity(current_p, current_n)[1]


def figures(output_p, output_n, elements, cells):
    """Bench figures at code 255, pointer 0.

    elements are the 66 element currents (their source segments' drain currents)
    and cells the 66 mean source supplies. The output currents must equal the
    sums of the elements that the code puts on each side.
    """
    elements = np.asarray(elements, dtype=float)
    on = tester.frozen_controls(255, 0).astype(bool)
    if elements.shape != (ELEMENTS,) or not np.all(np.isfinite(elements)):
        raise MeasureError("expected 66 finite element currents")
    for name, output, expected in (("IOUTP", output_p, elements[on].sum()),
                                   ("IOUTN", output_n, elements[~on].sum())):
        if not abs(output - expected) <= TOLERANCE * abs(expected):
            raise MeasureError(f"{name} carries {output:.6g} A, its elements {expected:.6g} A")
    spread, subarray_spread = supply_spreads(cells)
    return {
        "inl_lsb": frozen_inl(elements),
        "supply_spread_mv": spread * 1e3,
        "subarray_spread_mv": subarray_spread * 1e3,
        "dem_ir_pa": dem.redraw_noise(dem.subarray_sums(elements)) * 1e12,
    }


# BENCH

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def run():
    header = _environment("SIGNOFF_HEADER")
    netlist_path = Path(_environment("SIGNOFF_NETLIST"))
    folder = Path(_environment("SIGNOFF_DIR"))
    root = Path.cwd()
    try:
        text = netlist_path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist_path}: {error}") from None
    segments = source_segments(text)

    # ngspice spends its parse on the coupling capacitors of the "rc" netlist,
    # which an operating point never uses
    (folder / "array_netlist.spice").write_text(without_capacitors(text))
    (folder / "array.sp").write_text(deck(header, folder / "array_netlist.spice", root, segments))
    result = subprocess.run(["ngspice", "-b", "-o", "array.log", "array.sp"], cwd=folder)
    if result.returncode != 0:
        raise MeasureError(f"ngspice ended with {result.returncode}, see array.log")

    nodes = sorted({node for group in segments.values() for _, node in group})
    instances = [instance for group in segments.values() for instance, _ in group]
    names = ["i(vmp)", "i(vmn)"] + [f"v(xdut.{node})" for node in nodes]
    names += [current_vector(instance) for instance in instances]
    data = read_wrdata(folder / RESULT, names)
    if data["scale"].size != 1:
        raise MeasureError(f"{RESULT} holds {data['scale'].size} rows, expected one")
    value = {name: float(data[name][0]) for name in names}
    # BSIM4 reports the channel current with the same sign in either terminal order,
    # so its magnitude is taken; the check against the outputs catches a wrong sum
    elements = [sum(abs(value[current_vector(i)]) for i, _ in segments[e]) for e in range(ELEMENTS)]
    cells = [np.mean([value[f"v(xdut.{node})"] for _, node in segments[e]]) for e in range(ELEMENTS)]
    return figures(value["i(vmp)"], value["i(vmn)"], elements, cells)


def main():
    try:
        values = run()
    except MeasureError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
