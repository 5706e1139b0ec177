import subprocess
from pathlib import Path

import pytest

from caddis import deckrun, probes
from caddis.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def _unit(name, number):
    # one extracted cell, devices numbered as an extraction would
    return [
        f"X{number} VDDA VBP {name}_cascode_source VDDA sky130_fd_pr__pfet_01v8 w=35 l=12",
        f"X{number + 1} {name}_common__a_1_2t0 VBC__label4xt7 {name}_cascode_source VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5",
    ]


def _extracted(swap_drains=None, drop_cascode=None, reverse_gn=False):
    ports = " ".join(["VDDA", "VBP", "VBC"] + [f"GP{i}" for i in range(66)] + [f"GN{i}" for i in range(66)]
                     + ["IOUTP", "IOUTN"])
    lines = [f".subckt unit_array {ports}"]
    number = 0
    for index in range(66):
        name = {64: "xquarter", 65: "xhalf"}.get(index, f"xu{index}")
        cell = _unit(name, number)
        if index == drop_cascode:
            cell = cell[:1]
        lines += cell
        drains = ("IOUTN", "IOUTP") if index == swap_drains else ("IOUTP", "IOUTN")
        lines.append(f"X{number + 2} {drains[0]}__label1xt3 GP{index} {name}_common VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35")
        if reverse_gn:
            lines.append(f"X{number + 3} {name}_common GN{index}__label9xt0 {drains[1]} VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35")
        else:
            lines.append(f"X{number + 3} {drains[1]} GN{index}__label9xt0 {name}_common VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35")
        number += 4
    lines.append("X900 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=35 l=12")
    lines.append("C1 GP3 VDDA 1.5f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _schematic():
    # the leaf netlists come from xschem, and a fresh clone has none yet
    subprocess.run(["make", "-C", str(ROOT), "netlists"], check=True)
    text = "".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
                   for cell in ("unit_cell", "half_cell", "quarter_cell"))
    return text + (ROOT / "spice" / "unit_array.spice").read_text()


def test_schematic_array_is_flattened_by_cell():
    devices = probes.array_devices(_schematic())
    assert len(devices) == 64 * 7 + 6 + 3
    cascodes = probes.cascodes(devices)
    assert cascodes[5].path == "xu5.xmc"
    assert cascodes[64].path == "xquarter.xmc" and cascodes[65].path == "xhalf.xmc"
    assert cascodes[5].vector("id") == "@m.xdut.xarray.xu5.xmc.msky130_fd_pr__pfet_01v8_lvt[id]"
    to_p, to_n = probes.switches(devices)[40]
    assert (to_p.path, to_n.path) == ("xu40.xmp", "xu40.xmn")


def test_extracted_array_is_found_by_its_nets():
    devices = probes.array_devices(_extracted())
    cascodes = probes.cascodes(devices)
    # cell 7 is the eighth cell drawn, its cascode the second device
    assert cascodes[7].path == "x29"
    assert cascodes[64].path == "x257" and cascodes[65].path == "x261"
    saves, lets = probes.step_lines(devices)
    assert "v(xdut.xarray.xu8_common)" in saves[0]
    assert "let pair_u63 = abs(@m.xdut.xarray.x254.msky130_fd_pr__pfet_01v8_lvt[id])" in " ".join(lets)
    lines = probes.noise_lines(devices)
    assert lines.count("let n = n + 1") == len(devices)
    assert lines[-1] == "let const.element_current[65] = abs(@m.xdut.xarray.x261.msky130_fd_pr__pfet_01v8_lvt[id])"


def test_switch_drawn_with_its_output_as_source():
    # a mirrored pair: the extraction names the IOUTN switch's common node its drain
    devices = probes.array_devices(_extracted(reverse_gn=True))
    to_p, to_n = probes.switches(devices)[8]
    assert (to_p.path, to_n.path) == ("x34", "x35")
    assert (to_n.drain, to_n.source) == ("IOUTN", "xu8_common")
    saves, lets = probes.step_lines(devices)
    assert "v(xdut.xarray.xu8_common)" in saves[0]
    assert "v(xdut.xarray.ioutn)" not in saves[0]


@pytest.mark.parametrize("damage", [{"swap_drains": 12}, {"drop_cascode": 40},
                                    {"swap_drains": 12, "reverse_gn": True}])
def test_a_damaged_array_is_refused(damage):
    devices = probes.array_devices(_extracted(**damage))
    with pytest.raises(MeasureError):
        probes.cascodes(devices)
        probes.switches(devices)


def test_an_undefined_cell_is_refused():
    with pytest.raises(MeasureError):
        probes.array_devices((ROOT / "spice" / "unit_array.spice").read_text())
    with pytest.raises(MeasureError):
        probes.array_devices("* nothing\n")


def test_deck_gets_header_netlist_and_probes():
    deck = "* bench title\n.include \"$ROOT/spice/x.spice\"\n.control\n* ARRAY PROBES\n.endc\n.end\n"
    text = deckrun.build(deck, "/run/header.spice", "/run/cells.spice", "/repo", {"* ARRAY PROBES": ["let a = 1"]})
    lines = text.splitlines()
    assert lines[:3] == ["* bench title", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert '.include "/repo/spice/x.spice"' in lines and "let a = 1" in lines
    assert "* ARRAY PROBES" not in lines


def test_deck_without_its_marker_is_refused():
    with pytest.raises(MeasureError):
        deckrun.build("* title\n.control\n.endc\n", "h", "n", "/repo", {"* ARRAY SAVES": ["save x"]})
    with pytest.raises(MeasureError):
        deckrun.build("no title\n", "h", "n", "/repo", {})


def test_both_benches_carry_their_markers():
    for bench in ("noise", "step"):
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        for marker in deckrun.probe_lines(bench, probes.array_devices(_schematic())):
            assert marker in deck.splitlines()
