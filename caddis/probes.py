"""Device probes of the unit array, found in whichever netlist of it a run simulates.

The schematic array is a level of unit, half and quarter cells, and the drawn array
is one flat extracted subcircuit whose devices Magic numbers. Both are flattened
here, and each device is given its role from the nets it connects, so that a bench
reaches the same devices in either.
"""
import re
from dataclasses import dataclass

from .measure import MeasureError

KIT = "sky130_fd_pr__"
PARAMETER = re.compile(r"\S+\s*=\s*(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")
CELL = re.compile(r"^x(?:u(\d+)|(quarter)|(half))_(cascode_source|common)(?:__.*)?$", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    path: str          # instance path below the array, for example xu3.xmc or x117
    model: str         # kit device, for example pfet_01v8_lvt
    drain: str
    gate: str
    source: str

    def vector(self, parameter, top="xdut.xarray"):
        return f"@m.{top}.{self.path}.m{KIT}{self.model}[{parameter}]".lower()


def _subcircuits(text):
    """Every subcircuit of a netlist as (ports, instance lines), continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if raw.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    # parameters go first, quoted or braced values included, so that only nodes remain
    joined = [PARAMETER.sub(" ", line) for line in joined]
    circuits, current = {}, None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            circuits[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            circuits[current][1].append(words)
    return circuits


def _flatten(circuits, name, prefix, mapping, devices):
    ports, lines = circuits[name]
    for words in lines:
        instance = words[0].lower()
        if not instance.startswith("x"):
            continue
        nodes = words[1:]
        model = nodes[-1].lower()
        nodes = [mapping.get(node, f"{prefix}{node}") for node in nodes[:-1]]
        path = f"{prefix}{instance}"
        if model.startswith(KIT):
            if len(nodes) != 4:
                raise MeasureError(f"device {path} has {len(nodes)} nodes")
            devices.append(Device(path, model[len(KIT):], nodes[0], nodes[1], nodes[2]))
        elif model in circuits:
            inner = dict(zip(circuits[model][0], nodes))
            _flatten(circuits, model, f"{path}.", inner, devices)
        else:
            raise MeasureError(f"{path} instantiates {model}, which the netlist does not define")


def array_devices(text, name="unit_array"):
    """Every kit device of the array, flattened, with the array's ports as node names."""
    circuits = _subcircuits(text)
    if name not in circuits:
        raise MeasureError(f"the netlist defines no {name}")
    ports = circuits[name][0]
    devices = []
    _flatten(circuits, name, "", {port: port for port in ports}, devices)
    if not devices:
        raise MeasureError(f"{name} holds no kit device")
    return devices


def base(node):
    """A net without the piece suffix of a resistive extraction (VBC__label4xt65 is VBC)."""
    return node.split("__")[0]


def _element(node):
    """Cell index and kind of an inner cell net (xu3.common in a schematic, xu3_common
    when extracted), or (None, None)."""
    match = CELL.match(node.replace(".", "_"))
    if not match:
        return None, None
    index = int(match.group(1)) if match.group(1) is not None else (64 if match.group(2) else 65)
    if match.group(1) is not None and index >= 64:
        raise MeasureError(f"{node}: unit index out of range")
    return index, match.group(4).lower()


def cascodes(devices):
    """The cascode of each of the 66 cells, in control order."""
    found = {}
    for device in devices:
        if base(device.gate).upper() != "VBC":
            continue
        for node in (device.source, device.drain):
            index, kind = _element(node)
            if kind == "cascode_source":
                if index in found:
                    raise MeasureError(f"cell {index} has two cascodes")
                found[index] = device
    missing = [index for index in range(66) if index not in found]
    if missing:
        raise MeasureError(f"no cascode found for cells {missing[:5]}")
    return [found[index] for index in range(66)]


def _output_first(device):
    """The switch with its output as the drain. A drawn pair is symmetric, so the extraction
    may name either diffusion the drain, and BSIM4 reports the same id either way."""
    outputs = ("IOUTP", "IOUTN")
    if base(device.source).upper() in outputs and base(device.drain).upper() not in outputs:
        return Device(device.path, device.model, device.source, device.gate, device.drain)
    return device


def switches(devices):
    """The two switches of each cell as {index: (to IOUTP, to IOUTN)}, each with its output
    as the drain and the common node as the source."""
    pairs = {}
    for device in devices:
        match = re.fullmatch(r"G([PN])(\d+)", base(device.gate), re.IGNORECASE)
        if not match:
            continue
        device = _output_first(device)
        index = int(match.group(2))
        side = 0 if match.group(1).upper() == "P" else 1
        pairs.setdefault(index, [None, None])
        if pairs[index][side] is not None:
            raise MeasureError(f"cell {index} has two switches on G{match.group(1)}")
        pairs[index][side] = device
    for index in range(66):
        pair = pairs.get(index)
        if not pair or None in pair:
            raise MeasureError(f"cell {index} has no complete switch pair")
        if base(pair[0].source) != base(pair[1].source):
            raise MeasureError(f"the switches of cell {index} share no common node")
        expected = ("IOUTP", "IOUTN")
        if tuple(base(switch.drain).upper() for switch in pair) != expected:
            raise MeasureError(f"the switches of cell {index} do not reach IOUTP and IOUTN")
    return {index: tuple(pairs[index]) for index in range(66)}


# CONTROL LINES

def noise_lines(devices):
    """ngspice control lines that fill const.stack_vds, _vdsat and _id from every array
    device, from index n on, and const.element_current from the 66 cascodes."""
    lines = []
    for device in devices:
        for vector, parameter in (("stack_vds", "vds"), ("stack_vdsat", "vdsat"), ("stack_id", "id")):
            lines.append(f"let const.{vector}[$&n] = abs({device.vector(parameter)})")
        lines.append("let n = n + 1")
    for index, device in enumerate(cascodes(devices)):
        lines.append(f"let const.element_current[{index}] = abs({device.vector('id')})")
    return lines


STEP_CELLS = {"u0": 0, "u8": 8, "u63": 63, "half": 65, "quarter": 64}


def step_lines(devices):
    """ngspice control lines for the step bench's probe cells: one save line before the
    transient, and the let lines of common_NAME and pair_NAME after it."""
    pairs = switches(devices)
    saved, lets = [], []
    for name, index in STEP_CELLS.items():
        to_p, to_n = pairs[index]
        common = f"v(xdut.xarray.{to_p.source})".lower()
        saved += [common, to_p.vector("id"), to_n.vector("id")]
        lets.append(f"let common_{name} = {common}")
        lets.append(f"let pair_{name} = abs({to_p.vector('id')}) + abs({to_n.vector('id')})")
    return ["save " + " ".join(saved)], lets


def skew_lines(devices):
    """ngspice control lines for the model bench's skew transient: one save line before it,
    and after it the output current of both switches of every cell, written to model_skew.txt."""
    pairs = switches(devices)
    saved, lets, names = [], [], []
    for index in range(66):
        for side, switch in zip("pn", pairs[index]):
            saved.append(switch.vector("id"))
            # ngspice reports a conducting pfet's id as positive, the current into the output
            lets.append(f"let i{side}{index} = {switch.vector('id')}")
            names.append(f"i{side}{index}")
    lets.append("wrdata model_skew.txt v(clk) " + " ".join(names))
    return ["save " + " ".join(saved)], lets
