import numpy as np
import pytest

from caddis import array, dem
from caddis.measure import MeasureError

UNIT = 31.25e-6
LSB = UNIT / 4


def _drain(element):
    if element == 64:
        return "xquarter_cascode_source"
    if element == 65:
        return "xhalf_cascode_source"
    return f"xu{element}_cascode_source"


def _netlist(skip=None, swap=(), extra=""):
    ports = " ".join(["VDDA", "VBP", "VBC"] + [f"GP{e}" for e in range(66)] + [f"GN{e}" for e in range(66)]
                     + ["IOUTP", "IOUTN"])
    lines = [f".subckt unit_array {ports}"]
    for element in range(66):
        if element == skip:
            continue
        for segment in range(4 if element < 64 else 2):
            drain = f"{_drain(element)}__{segment}"
            supply = f"VDDA__{element * 4 + segment}"
            first, second = (supply, drain) if element in swap else (drain, supply)
            lines.append(f"X{element}_{segment} {first} VBP {second} VDDA__0 {array.SOURCE_MODEL}")
            lines.append("+ w=35 l=12")
    lines.append(f"Xdummy VDDA__7 VDDA__8 VDDA__9 VDDA {array.SOURCE_MODEL} w=35 l=12")
    lines.append(f"Xcascode common VBC {_drain(3)} VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5")
    lines.append("C1 IOUTP VDDA__3 1f")
    lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines)


# NETLIST

def test_element_of_names_every_cell():
    assert array.element_of("xu0_cascode_source") == 0
    assert array.element_of("xu63_cascode_source__41") == 63
    assert array.element_of("xquarter_cascode_source") == 64
    assert array.element_of("xhalf_cascode_source__2") == 65
    assert array.element_of("xu8_cascode_source__a_76720_90400t1") == 8


@pytest.mark.parametrize("net", ["xu64_cascode_source", "xu3_common", "VDDA", "cascode_source"])
def test_element_of_refuses_other_nets(net):
    with pytest.raises(MeasureError):
        array.element_of(net)


def test_source_segments_finds_every_segment_in_either_terminal_order():
    segments = array.source_segments(_netlist(swap={5, 64}))
    assert sorted(segments) == list(range(66))
    assert segments[5] == [(f"X5_{k}", f"VDDA__{20 + k}") for k in range(4)]
    assert segments[6] == [(f"X6_{k}", f"VDDA__{24 + k}") for k in range(4)]
    assert [node for _, node in segments[64]] == ["VDDA__256", "VDDA__257"]
    assert all(len(segments[e]) == 4 for e in range(64))


def test_source_segments_fails_on_a_missing_element():
    with pytest.raises(MeasureError, match="element 17"):
        array.source_segments(_netlist(skip=17))


def test_source_segments_fails_on_a_segment_off_vdda():
    extra = f"Xbad xu2_cascode_source VBP net9 VDDA {array.SOURCE_MODEL} w=35 l=12"
    with pytest.raises(MeasureError, match="Xbad"):
        array.source_segments(_netlist(extra=extra))


def test_source_segments_fails_without_the_subcircuit():
    with pytest.raises(MeasureError):
        array.source_segments(_netlist().replace(".ends", ""))


def test_capacitors_and_their_continuations_are_dropped():
    text = "R1 a b 1\nC1 a b 1f\n+ m=1\nC2 b 0\nX1 a b c d\n+ w=1\n"
    assert array.without_capacitors(text) == "R1 a b 1\nX1 a b c d\n+ w=1\n"


# FIGURES

def test_gate_sources_steer_each_element_to_its_side():
    lines = array.gate_sources([1, 0])
    assert lines == ["vgp0 GP0 0 0", "vgn0 GN0 0 {vddd}", "vgp1 GP1 0 {vddd}", "vgn1 GN1 0 0"]


def test_current_vector_names_the_model_device():
    assert array.current_vector("X12") == "@m.xdut.x12.msky130_fd_pr__pfet_01v8[id]"


@pytest.mark.parametrize("offset", [-0.5e-3, 0.5e-3])
def test_supply_spread_takes_the_worst_side(offset):
    cells = np.full(66, 1.8)
    cells[12] += offset
    cells[40] -= offset / 5
    spread, _ = array.supply_spreads(cells)
    assert spread == pytest.approx(abs(offset - (offset - offset / 5) / 66), rel=1e-9)


@pytest.mark.parametrize("subarrays", [(3, 6), (6, 3)])
def test_subarray_spread_is_max_less_min_of_the_means(subarrays):
    high, low = subarrays
    cells = np.full(66, 1.8)
    cells[8 * high:8 * high + 8] += 0.2e-3
    cells[8 * low:8 * low + 4] -= 0.1e-3
    _, spread = array.supply_spreads(cells)
    assert spread == pytest.approx(0.25e-3, rel=1e-9)


def test_supply_spreads_fail_on_garbled_input():
    with pytest.raises(MeasureError):
        array.supply_spreads(np.full(65, 1.8))
    cells = np.full(66, 1.8)
    cells[4] = np.nan
    with pytest.raises(MeasureError):
        array.supply_spreads(cells)


def _elements():
    own = np.full(66, UNIT)
    own[64], own[65] = LSB, 2 * LSB
    return own


def test_ideal_elements_give_no_inl():
    assert array.frozen_inl(_elements()) == pytest.approx(0.0, abs=1e-9)


def test_one_high_msb_unit_gives_its_step_against_the_endpoint_line():
    own = _elements()
    # unit 0 of subarray 1 is first switched on at code 32 with the pointer at 0
    own[8] += 0.5 * LSB
    expected = 32.5 * 255 / 255.5 - 32
    assert array.frozen_inl(own) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("element", [13, 60])
def test_a_low_unit_counts_as_much_as_a_high_one(element):
    high, low = _elements(), _elements()
    high[element] += 0.3 * LSB
    low[element] -= 0.3 * LSB
    assert array.frozen_inl(high) == pytest.approx(array.frozen_inl(low), rel=0.01)
    assert array.frozen_inl(high) > 0.1


def test_negative_or_garbled_elements_fail():
    with pytest.raises(MeasureError):
        array.frozen_inl(-_elements())
    with pytest.raises(MeasureError):
        array.frozen_inl(_elements()[:65])


def _outputs(elements):
    on = array.tester.frozen_controls(255, 0).astype(bool)
    return elements[on].sum(), elements[~on].sum()


def test_figures_from_a_known_operating_point():
    own = _elements()
    own[16:24] *= 1.001
    cells = np.full(66, 1.8)
    cells[5] -= 0.2e-3
    values = array.figures(*_outputs(own), own, cells)
    assert values["supply_spread_mv"] == pytest.approx(0.2 * 65 / 66, rel=1e-9)
    assert values["subarray_spread_mv"] == pytest.approx(0.2 / 8, rel=1e-9)
    subarrays = own[:64].reshape(8, 8).sum(axis=1)
    assert values["dem_ir_pa"] == pytest.approx(dem.redraw_noise(subarrays) * 1e12, rel=1e-9)
    assert values["dem_ir_pa"] > 0
    assert values["inl_lsb"] > 0


@pytest.mark.parametrize("side", [0, 1])
def test_figures_fail_when_an_output_disagrees_with_its_elements(side):
    own = _elements()
    outputs = list(_outputs(own))
    outputs[side] *= 1.01
    with pytest.raises(MeasureError):
        array.figures(*outputs, own, np.full(66, 1.8))


def test_figures_fail_on_swapped_outputs():
    own = _elements()
    output_p, output_n = _outputs(own)
    with pytest.raises(MeasureError):
        array.figures(output_n, output_p, own, np.full(66, 1.8))


def test_run_fails_without_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    assert array.main() == 1


def test_run_fails_on_a_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array.main() == 1


def test_deck_sets_code_255_and_saves_every_segment():
    segments = array.source_segments(_netlist())
    text = array.deck("header.spice", "array.spice", "/root", segments)
    assert text.startswith("* ")
    assert "vgp7 GP7 0 {vddd}" in text and "vgp6 GP6 0 0" in text and "vgp64 GP64 0 0" in text
    assert ".include \"array.spice\"" in text and "\nop\n" in text
    saved = text.split("wrdata ", 1)[1].split("\n", 1)[0].split()
    assert saved[0] == array.RESULT
    assert "@m.xdut.x5_2.msky130_fd_pr__pfet_01v8[id]" in saved
    assert "v(xdut.VDDA__21)" in saved
    assert len(saved) == 1 + 2 + 2 * (64 * 4 + 2 * 2)
