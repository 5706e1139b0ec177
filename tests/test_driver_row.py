import numpy as np
import pytest

from caddis import driver_row
from caddis.measure import MeasureError

VDDD = 1.8
STEP = 1e-12


# STIMULUS

def test_every_driver_toggles_in_the_first_pattern_and_a_quarter_in_the_second():
    toggling = [element for element in range(66) if driver_row.d_levels(element)[2]]
    assert toggling == list(driver_row.QUARTER)
    assert len(toggling) == 16
    assert all(driver_row.d_levels(element)[:2] == [True, False] for element in range(66))
    lines = [line for line in driver_row.stimulus_lines() if not line.lower().startswith(("vgrid", "rgrid", "+"))]
    assert len(lines) == 2 * 66
    # D of a quarter unit rises after the falling CLK edge at 25 ns, before the rising one at 30 ns
    assert "2.6e-08 0 2.61e-08 {vddd}" in lines[0]
    assert "2.6e-08" not in lines[2 * 2]


# SKEW

@pytest.mark.parametrize("late", [3, 6])
def test_subarray_spread_of_one_late_subarray(late):
    delays = np.full(66, 500e-12)
    delays[8 * late:8 * late + 8] += 2e-12
    delays[64:] = 900e-12       # the LSB cells are no subarray
    assert driver_row.subarray_spread(delays) == pytest.approx(2e-12, rel=1e-9)


def test_subarray_spread_averages_inside_a_subarray():
    delays = np.full(66, 500e-12)
    delays[0] += 8e-12          # one unit alone moves its subarray's mean by a ps
    delays[9] -= 8e-12
    assert driver_row.subarray_spread(delays) == pytest.approx(2e-12, rel=1e-9)


def test_subarray_spread_needs_every_unit():
    delays = np.full(66, 500e-12)
    delays[17] = np.nan
    with pytest.raises(MeasureError):
        driver_row.subarray_spread(delays)


def _step(time, at):
    """0 to 1 over 100 ps, halfway at the given time."""
    return np.clip((time - at) / 100e-12 + 0.5, 0, 1)


def test_switching_delays_from_each_clock_edge():
    time = np.arange(0, 45e-9, STEP)
    edges = [10e-9, 20e-9, 30e-9, 40e-9]
    gates_p, gates_n = [], []
    for element in range(66):
        # share of the current on IOUTP, which GP falling below GN steers there
        share = _step(time, 10.5e-9 + element * 1e-12) - _step(time, 20.6e-9)
        if element in driver_row.QUARTER:
            share += _step(time, 30.45e-9) - _step(time, 40.55e-9)
        gates_p.append(VDDD * (1 - share))
        gates_n.append(VDDD * share)
    delays = driver_row.switching_delays(time, gates_p, gates_n, edges)
    assert delays[0, 5] == pytest.approx(505e-12, abs=0.2e-12)
    assert delays[1, 5] == pytest.approx(600e-12, abs=0.2e-12)
    assert delays[2, 8] == pytest.approx(450e-12, abs=0.2e-12)
    assert delays[3, 9] == pytest.approx(550e-12, abs=0.2e-12)
    assert np.isnan(delays[2, 2])


# CLOCK EDGE

@pytest.mark.parametrize("rise, fall", [(100e-12, 50e-12), (50e-12, 100e-12)])
def test_transition_time_is_the_slower_edge(rise, fall):
    time = np.arange(0, 10e-9, STEP)
    wave = VDDD * (np.clip((time - 2e-9) / rise, 0, 1) - np.clip((time - 6e-9) / fall, 0, 1))
    # 20 to 80 % of a linear ramp is 60 % of it
    assert driver_row.transition_time(time, wave, 0, 10e-9, VDDD) == pytest.approx(0.6 * max(rise, fall), rel=1e-3)


def test_transition_time_needs_both_edges():
    time = np.arange(0, 10e-9, STEP)
    wave = VDDD * np.clip((time - 2e-9) / 100e-12, 0, 1)
    with pytest.raises(MeasureError):
        driver_row.transition_time(time, wave, 0, 10e-9, VDDD)


# RAILS

def _dip(time, at, depth):
    return -depth * np.exp(-0.5 * ((time - at) / 100e-12) ** 2)


@pytest.mark.parametrize("order", [(5e-3, 8e-3), (8e-3, 5e-3)])
def test_droop_is_the_deepest_piece(order):
    time = np.arange(0, 10e-9, STEP)
    rails = [VDDD + _dip(time, 5.5e-9, depth) for depth in order]
    assert driver_row.droop(time, rails, 5e-9, 8e-9, -1) == pytest.approx(8e-3, rel=1e-3)


def test_ground_bounce_counts_upwards_only():
    time = np.arange(0, 10e-9, STEP)
    down = _dip(time, 6.5e-9, 20e-3)
    up = -_dip(time, 6.5e-9, 3e-3)
    assert driver_row.droop(time, [down, up], 5e-9, 8e-9, +1) == pytest.approx(3e-3, rel=1e-3)
    # a supply that only rises has no droop
    assert driver_row.droop(time, [VDDD + up], 5e-9, 8e-9, -1) == pytest.approx(0, abs=1e-12)


def test_droop_from_the_level_before_the_edge():
    time = np.arange(0, 10e-9, STEP)
    rail = np.full(time.size, VDDD - 0.1) + _dip(time, 5.5e-9, 4e-3)
    assert driver_row.droop(time, [rail], 5e-9, 8e-9, -1) == pytest.approx(4e-3, rel=1e-3)


def test_pattern_figures_compare_full_and_quarter_activity():
    time = np.arange(0, 45e-9, STEP)
    edges = [10e-9, 20e-9, 30e-9, 40e-9]
    vddd = VDDD + sum(_dip(time, edge + 1.5e-9, depth) for edge, depth in zip(edges, (9e-3, 7e-3, 2e-3, 3e-3)))
    vss = -sum(_dip(time, edge + 1.5e-9, depth) for edge, depth in zip(edges, (4e-3, 6e-3, 1e-3, 1e-3)))
    delays = np.full((4, 66), np.nan)
    delays[0], delays[1] = 500e-12, 600e-12
    delays[2, list(driver_row.QUARTER)] = 497e-12
    delays[3, list(driver_row.QUARTER)] = 596e-12
    values = driver_row.pattern_figures(time, edges, [vddd], [vss], delays)
    assert values["vddd_droop_all_mv"] == pytest.approx(9, rel=1e-3)
    assert values["vddd_droop_quarter_mv"] == pytest.approx(3, rel=1e-3)
    assert values["vss_bounce_all_mv"] == pytest.approx(6, rel=1e-3)
    assert values["droop_change_mv"] == pytest.approx(6, rel=1e-3)
    assert values["delay_shift_ps"] == pytest.approx(4, rel=1e-6)


# NETLIST

NETLIST = """* driver_row, extracted
.subckt driver_row VDDD VSS CLK GP0 GN0
X0 GP0__3 AP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
R0 GP0 GP0__3 12.5
C0 GP0 VSS 0.6f
C1 GP0__3 GN0 0.1f
C2 VSS GN0 0.65f
C3 GN0__1 VDDD 2e-17
C4 GP10 VSS 5f
.ends
"""


def test_wiring_capacitance_takes_every_piece_and_coupling():
    body = driver_row._subckt(NETLIST, "driver_row")
    assert driver_row.wiring_capacitance(body, "GP0") == pytest.approx(0.7e-15)
    # GP10 is not a piece of GP1
    assert driver_row.wiring_capacitance(body, "GP1") == 0
    assert driver_row.wiring_capacitance(body, "GN0") == pytest.approx(0.77e-15)


@pytest.mark.parametrize("text", ["0.5x", "abc", ""])
def test_capacitance_value_refuses_garbage(text):
    with pytest.raises(MeasureError):
        driver_row.capacitance_value(text)


def test_capacitance_value_units():
    assert driver_row.capacitance_value("1.5f") == pytest.approx(1.5e-15)
    assert driver_row.capacitance_value("2e-15") == pytest.approx(2e-15)
    assert driver_row.capacitance_value("0.3p") == pytest.approx(0.3e-12)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        driver_row._subckt(NETLIST, "unit_array")


@pytest.mark.parametrize("heavier", ["GP", "GN"])
def test_pair_mismatch_against_the_load_with_the_gate(heavier):
    lines = [".subckt driver_row VDDD VSS"]
    for element in range(66):
        lines.append(f"CP{element} GP{element} VSS 1f")
        lines.append(f"CN{element} GN{element} VSS 1f")
    lines.append(f"CX {heavier}7 VSS 0.6f")
    body = "\n".join(lines + [".ends"])
    values, table = driver_row.gate_load_figures(body, np.full(66, 7e-15))
    # 8.6 against 8 fF: 0.6 over their mean of 8.3 fF
    assert values["pair_load_mismatch_pct"] == pytest.approx(100 * 0.6 / 8.3, rel=1e-6)
    assert values[f"{heavier.lower()}_load_max_ff"] == pytest.approx(8.6, rel=1e-6)
    assert table[7, 5] == pytest.approx(0.6 / 8.3, rel=1e-6)


def _schematic(skip=None):
    lines = [".subckt driver_row VDDD VSS CLK LEAF"]
    for element in range(66):
        if element != skip:
            lines.append(f"xdrv{element} VDDD VSS D{element} CK{element} GP{element} GN{element} switch_driver")
    return "\n".join(lines + [".ends"])


def test_clock_nets_by_element():
    assert driver_row.clock_nets(_schematic())[12] == "CK12"


def test_clock_nets_need_every_driver():
    with pytest.raises(MeasureError):
        driver_row.clock_nets(_schematic(skip=40))


def test_rail_sample_keeps_the_ends():
    nodes = [f"VDDD__{index}" for index in range(5000)]
    sample = driver_row.rail_sample(nodes, 100)
    assert len(sample) == 100 and sample[0] == nodes[0] and sample[-1] == nodes[-1]
    assert driver_row.rail_sample(nodes[:10], 100) == nodes[:10]


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        driver_row.figures(tmp_path, "", NETLIST, VDDD, {"clock": [], "vddd": [], "vss": []})


def test_terminal_pieces_are_drains_and_sources_only():
    body = """.subckt driver_row VDDD VSS
X0 VDDD__4 A Y VDDD__9 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y A VSS__2 VSS__7 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 VDDD B Z VDDD__9 sky130_fd_pr__pfet_01v8 w=1 l=0.15
R0 VDDD VDDD__4 1
.ends"""
    assert driver_row.terminal_pieces(body, "VDDD") == ["VDDD__4"]
    assert driver_row.terminal_pieces(body, "VSS") == ["VSS__2"]
