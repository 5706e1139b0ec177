import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from caddis import tester
from caddis.spicedata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("dem_*.sv"))
CASES = ROOT / "tests/cases"
VDDD = 1.8
KEYS = {(pointer, code) for pointer in range(8) for code in range(256)}
RTL_LINE = re.compile(r"([0-7]) (\d{1,3}) ([01]{66})")
SPICE_NAMES = ["code", "pointer"] + [f"v(d{i})" for i in range(66)]


def _need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is missing")


# READERS

def parse_rtl(text):
    """Controls by (pointer, code) from the Icarus dump, in control order D0 to D65."""
    lines = text.splitlines()
    if not lines or lines[-1] != "done":
        raise ValueError("RTL dump does not end with done")
    controls = {}
    for line in lines[:-1]:
        match = RTL_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"RTL dump line not understood: {line!r}")
        key = (int(match[1]), int(match[2]))
        if key not in KEYS or key in controls:
            raise ValueError(f"RTL dump has a stray or repeated line for {key}")
        # the bit string prints bit 65 (half cell) first
        controls[key] = np.array([int(bit) for bit in reversed(match[3])])
    if set(controls) != KEYS:
        raise ValueError(f"RTL dump holds {len(controls)} of {len(KEYS)} code and pointer pairs")
    return controls


def parse_spice(path):
    """Controls by (pointer, code) from the decoder sweep, high above VDDD/2."""
    data = read_wrdata(path, SPICE_NAMES)
    codes, pointers = np.rint(data["code"]), np.rint(data["pointer"])
    if np.max(np.abs(codes - data["code"])) > 1e-6 or np.max(np.abs(pointers - data["pointer"])) > 1e-6:
        raise ValueError("decoder sweep has a code or pointer that is not a whole number")
    levels = np.column_stack([data[f"v(d{i})"] for i in range(66)])
    if np.any(np.minimum(np.abs(levels), np.abs(levels - VDDD)) > 1e-3):
        raise ValueError("decoder output between the rails")
    controls = {}
    for pointer, code, row in zip(pointers.astype(int), codes.astype(int), levels):
        key = (int(pointer), int(code))
        if key not in KEYS or key in controls:
            raise ValueError(f"decoder sweep has a stray or repeated point {key}")
        controls[key] = (row > VDDD / 2).astype(int)
    if set(controls) != KEYS:
        raise ValueError(f"decoder sweep holds {len(controls)} of {len(KEYS)} code and pointer pairs")
    return controls


def parse_select(path):
    """Controls by selected element from the sweep of SEL over 0 to 66."""
    data = read_wrdata(path, ["selected"] + SPICE_NAMES[2:])
    selected = np.rint(data["selected"])
    if not np.array_equal(selected, np.arange(67)):
        raise ValueError("select sweep does not hold SEL 0 to 66 in order")
    levels = np.column_stack([data[f"v(d{i})"] for i in range(66)])
    if np.any(np.minimum(np.abs(levels), np.abs(levels - VDDD)) > 1e-3):
        raise ValueError("decoder output between the rails")
    return (levels > VDDD / 2).astype(int)


# RUNS

def run_rtl(folder):
    _need("iverilog")
    _need("vvp")
    binary = folder / "frozen_decoder_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *RTL, str(CASES / "frozen_decoder_tb.sv")],
                   check=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True, timeout=60)
    return parse_rtl(run.stdout)


def run_spice(folder):
    _need("ngspice")
    run = subprocess.run(["ngspice", "-b", str(CASES / "frozen_decoder_sweep.sp")], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}: {run.stderr[-500:]}")
    return parse_spice(folder / "frozen_decoder.txt"), parse_select(folder / "frozen_decoder_select.txt")


@pytest.fixture(scope="module")
def rtl_controls(tmp_path_factory):
    return run_rtl(tmp_path_factory.mktemp("rtl"))


def _weight(on):
    return 4 * on[:64].sum() + 2 * on[65] + on[64]


def test_frozen_decoder_matches_the_rtl(tmp_path, rtl_controls):
    spice, select = run_spice(tmp_path)
    wrong = [key for key in sorted(KEYS) if not np.array_equal(spice[key], rtl_controls[key])]
    assert not wrong, f"{len(wrong)} of {len(KEYS)} points differ, first (pointer, code) {wrong[:5]}"
    assert all(_weight(spice[key]) == key[1] for key in KEYS)
    assert np.array_equal(select, np.eye(67, 66, dtype=int))


def test_rtl_matches_the_tester_mapping(rtl_controls):
    wrong = [key for key in sorted(KEYS)
             if not np.array_equal(rtl_controls[key], tester.frozen_controls(key[1], key[0]))]
    assert not wrong, f"first (pointer, code) that differs {wrong[:5]}"


# REFUSALS

@pytest.mark.parametrize("run", [run_rtl, run_spice])
def test_missing_tool_fails(tmp_path, monkeypatch, run):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        run(tmp_path)


def _rtl_text():
    return "\n".join(f"{p} {c} {''.join(map(str, tester.frozen_controls(c, p)[::-1]))}"
                     for p, c in sorted(KEYS)) + "\ndone\n"


def test_rtl_reader_of_a_good_dump():
    controls = parse_rtl(_rtl_text())
    assert np.array_equal(controls[(6, 64)], tester.frozen_controls(64, 6))


@pytest.mark.parametrize("damage", ["no done", "unknown bit", "short line", "repeated", "missing", "stray",
                                    "finish message"])
def test_rtl_reader_refuses_a_garbled_dump(damage):
    lines = _rtl_text().splitlines()
    if damage == "no done":
        lines = lines[:-1]
    elif damage == "unknown bit":
        lines[300] = lines[300][:-1] + "x"
    elif damage == "short line":
        lines[300] = lines[300][:-1]
    elif damage == "repeated":
        lines[301] = lines[300]
    elif damage == "missing":
        del lines[300]
    elif damage == "stray":
        lines[300] = "8 44 " + lines[300].split()[2]
    else:
        lines.insert(-1, "frozen_decoder_tb.sv:40: $finish called at 20496000 (1ps)")
    with pytest.raises(ValueError):
        parse_rtl("\n".join(lines) + "\n")


def _spice_file(path):
    rows = []
    for index, (p, c) in enumerate(sorted(KEYS)):
        rows.append([index, c, p, *(VDDD * tester.frozen_controls(c, p))])
    path.write_text(" v-sweep " + " ".join(SPICE_NAMES) + "\n"
                    + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def test_spice_reader_of_a_good_sweep(tmp_path):
    _spice_file(tmp_path / "frozen_decoder.txt")
    controls = parse_spice(tmp_path / "frozen_decoder.txt")
    assert np.array_equal(controls[(3, 200)], tester.frozen_controls(200, 3))


@pytest.mark.parametrize("damage", ["missing", "mid level", "word", "short row", "no column", "missing row",
                                    "fractional code"])
def test_spice_reader_refuses_a_garbled_sweep(tmp_path, damage):
    path = tmp_path / "frozen_decoder.txt"
    _spice_file(path)
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    if damage == "missing":
        path.unlink()
    elif damage == "mid level":
        fields[10] = "9.0e-01"
    elif damage == "word":
        fields[10] = "high"
    elif damage == "short row":
        fields = fields[:-1]
    elif damage == "no column":
        lines[0] = lines[0].replace("v(d17)", "v(x17)")
    elif damage == "missing row":
        del lines[500]
    else:
        fields[1] = f"{float(fields[1]) + 0.4:.8e}"
    if damage not in ("missing", "missing row", "no column"):
        lines[500] = " ".join(fields)
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        parse_spice(path)


@pytest.mark.parametrize("damage", ["none", "missing row", "mid level", "missing"])
def test_select_reader(tmp_path, damage):
    path = tmp_path / "frozen_decoder_select.txt"
    rows = [[sel, sel, *(VDDD * np.eye(67, 66)[sel])] for sel in range(67)]
    lines = [" v-sweep selected " + " ".join(SPICE_NAMES[2:])] + [" ".join(f"{v:.8e}" for v in row) for row in rows]
    if damage == "missing row":
        del lines[30]
    elif damage == "mid level":
        lines[30] = lines[30].replace("1.80000000e+00", "1.20000000e+00")
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    if damage == "none":
        assert np.array_equal(parse_select(path), np.eye(67, 66, dtype=int))
    else:
        with pytest.raises(ValueError):
            parse_select(path)
