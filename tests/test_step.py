import numpy as np
import pytest

from caddis import measure, post
from caddis.measure import LSB_A, MeasureError

VDDD = 1.8
UP, DOWN = (edge * 1e-9 for edge in post.STEP_EDGES_NS)
FINALS = {"p0": 0.0, "n0": 259 * LSB_A, "p255": 255 * LSB_A, "n255": 4 * LSB_A}
SLOTS = [("up", "p"), ("up", "n"), ("down", "p"), ("down", "n")]
TOGGLED = [pair for pair in range(post.STEP_PAIRS) if pair != post.STEP_HELD]


def _time_axis():
    coarse = np.arange(0, 60e-9 + 1e-15, 100e-12)
    fine = [np.arange(edge - 0.2e-9, edge + 5e-9, 10e-12) for edge in (UP, DOWN)]
    return np.unique(np.round(np.concatenate([coarse, *fine]), 15))


def _clock(time):
    # falls at 5 ns, then rises at 10, 20, ... ns with 100 ps edges
    level = np.full_like(time, VDDD)
    for start in np.arange(5e-9, 60e-9, 10e-9):
        falling = np.clip((time - (start - 50e-12)) / 100e-12, 0, 1)
        rising = np.clip((time - (start + 5e-9 - 50e-12)) / 100e-12, 0, 1)
        level -= VDDD * (falling - rising)
    return level


def _output(time, output, settle):
    """Output that jumps 0.3 ns after each edge to 20 LSB beyond its final value and
    enters the 0.5 LSB band exactly settle[(edge, output)] after the edge."""
    signal = np.full_like(time, FINALS[f"{output}0"])
    for name, edge, before, after in (("up", UP, 0, 255), ("down", DOWN, 255, 0)):
        start_time = edge + 0.3e-9
        final = FINALS[f"{output}{after}"]
        start = final + 20 * LSB_A * np.sign(final - FINALS[f"{output}{before}"])
        span = (settle[(name, output)] - 0.3e-9) / (1 - 0.5 / 20)
        fraction = np.clip((time - start_time) / span, 0, 1)
        signal = np.where(time >= start_time, start + (final - start) * fraction, signal)
    return signal


def _bump(time, edge, height, width=1e-9):
    return height * np.clip(1 - np.abs(time - edge - width) / width, 0, None)


def _gates(time, delays):
    """GP and GN of every pair, both ramping over 200 ps centred on the pair's crossing."""
    gates = {}
    for pair in range(post.STEP_PAIRS):
        if pair == post.STEP_HELD:
            gates[pair] = (np.full_like(time, VDDD), np.zeros_like(time))
            continue
        on = np.clip((time - (UP + delays[0][pair] - 100e-12)) / 200e-12, 0, 1)
        off = np.clip((time - (DOWN + delays[1][pair] - 100e-12)) / 200e-12, 0, 1)
        gates[pair] = (VDDD * (1 - on + off), VDDD * (on - off))
    return gates


def _delays(subarray_up=None, subarray_down=None, edge_offsets=None):
    delays = np.full((2, post.STEP_PAIRS), 450e-12)
    for index, offsets in enumerate((subarray_up, subarray_down)):
        if offsets is not None:
            for subarray, offset in enumerate(offsets):
                delays[index, 8 * subarray:8 * subarray + 8] += offset
    for pair, offset in (edge_offsets or {}).items():
        delays[1, pair] += offset
    return delays


def _write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _record(folder, settle=None, kick=(0.01e-3, 0.01e-3), swing=None, pair=None, delays=None,
            finals=FINALS, gates=None):
    """Write step.txt, step_final.txt and step_gates.txt of a known step."""
    settle = settle or {slot: 1.0e-9 for slot in SLOTS}
    swing = swing or {}
    pair = pair or {}
    delays = _delays() if delays is None else delays
    time = _time_axis()

    columns = {"v(clk)": _clock(time), "vddd": np.full_like(time, VDDD)}
    for output in ("p", "n"):
        columns[f"i(vm{output})"] = _output(time, output, settle)
    columns["vbp"] = 0.5 + _bump(time, UP, kick[0]) - _bump(time, DOWN, kick[1])
    for probe in post.STEP_PROBES:
        common = np.full_like(time, 0.75)
        current = np.full_like(time, 31.25e-6)
        for name, edge in (("up", UP), ("down", DOWN)):
            common -= _bump(time, edge, swing.get((name, probe), 10e-3), 0.2e-9)
            current -= 31.25e-6 * _bump(time, edge, 1 - pair.get((name, probe), 0.95), 0.2e-9)
        columns[f"common_{probe}"] = common
        columns[f"pair_{probe}"] = current
    names = ["v(clk)", "i(vmp)", "i(vmn)", "vbp", "vddd"]
    names += [f"{kind}_{probe}" for probe in post.STEP_PROBES for kind in ("common", "pair")]
    _write(folder / "step.txt", ["time"] + names, [time] + [columns[name] for name in names])

    final_names = ["final_p0", "final_n0", "final_p255", "final_n255"]
    _write(folder / "step_final.txt", ["number"] + final_names,
           [[0.0]] + [[finals[name[6:]]] for name in final_names])

    gates = gates or _gates(time, delays)
    gate_names, gate_columns = [], []
    for index in range(post.STEP_PAIRS):
        gate_names += [f"v(xdut.gp{index})", f"v(xdut.gn{index})"]
        gate_columns += list(gates[index])
    _write(folder / "step_gates.txt", ["time"] + gate_names, [time] + gate_columns)
    return time, delays


def _figures(folder, capsys):
    post.step(folder)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# KNOWN RECORD

def test_known_step(tmp_path, capsys):
    settle = {slot: 1.0e-9 for slot in SLOTS}
    settle[("down", "n")] = 2.5e-9
    subarray_up = [0, 2e-12, 0, 0, -3e-12, 0, 1e-12, 0]
    _record(tmp_path, settle=settle, kick=(0.02e-3, 0.01e-3),
            swing={("down", "half"): 30e-3}, pair={("up", "u63"): 0.91},
            delays=_delays(subarray_up=subarray_up, edge_offsets={20: 4e-12}))
    figures = _figures(tmp_path, capsys)
    assert figures["settle_ns"] == pytest.approx(2.5, abs=0.002)
    assert figures["vbp_kick_mv"] == pytest.approx(0.02, rel=1e-3)
    assert figures["node_swing_mv"] == pytest.approx(30, rel=1e-3)
    assert figures["pair_current_pct"] == pytest.approx(91, abs=0.01)
    # the up edge spreads the subarray means by 5 ps, the down edge by 4 ps / 8
    assert figures["skew_ps"] == pytest.approx(5, abs=0.05)
    assert figures["edge_skew_ps"] == pytest.approx(4, abs=0.05)


# WORST PICKS

@pytest.mark.parametrize("slow", SLOTS)
def test_settling_is_the_slowest_slot(tmp_path, capsys, slow):
    settle = {slot: 1.2e-9 for slot in SLOTS}
    settle[slow] = 3.1e-9
    _record(tmp_path, settle=settle)
    assert _figures(tmp_path, capsys)["settle_ns"] == pytest.approx(3.1, abs=0.002)


@pytest.mark.parametrize("kick, worst", [((0.03e-3, 0.01e-3), 0.03), ((0.01e-3, 0.03e-3), 0.03)])
def test_kick_is_the_larger_edge(tmp_path, capsys, kick, worst):
    _record(tmp_path, kick=kick)
    assert _figures(tmp_path, capsys)["vbp_kick_mv"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("where", [("up", "u0"), ("down", "quarter"), ("up", "quarter"), ("down", "u0")])
def test_swing_and_pair_current_are_the_worst_probe(tmp_path, capsys, where):
    _record(tmp_path, swing={where: 42e-3}, pair={where: 0.88})
    figures = _figures(tmp_path, capsys)
    assert figures["node_swing_mv"] == pytest.approx(42, rel=1e-3)
    assert figures["pair_current_pct"] == pytest.approx(88, abs=0.01)


@pytest.mark.parametrize("late_edge", [0, 1])
def test_skew_is_the_worse_edge(tmp_path, capsys, late_edge):
    small = [0, 1e-12, 0, 0, 0, 0, 0, 0]
    large = [0, 0, 0, 6e-12, 0, 0, 0, 0]
    offsets = (large, small) if late_edge == 0 else (small, large)
    _record(tmp_path, delays=_delays(*offsets))
    figures = _figures(tmp_path, capsys)
    assert figures["skew_ps"] == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("offset", [5e-12, -5e-12])
def test_edge_skew_takes_either_sign(tmp_path, capsys, offset):
    _record(tmp_path, delays=_delays(edge_offsets={3: offset / 2, 40: offset, 65: -offset / 3}))
    assert _figures(tmp_path, capsys)["edge_skew_ps"] == pytest.approx(5, abs=0.05)


def test_skew_is_measured_from_the_clock_edge(tmp_path, capsys):
    # every pair 80 ps later on the down edge: no subarray skew, 80 ps between edges
    _record(tmp_path, delays=_delays(edge_offsets={pair: 80e-12 for pair in TOGGLED}))
    figures = _figures(tmp_path, capsys)
    assert figures["skew_ps"] == pytest.approx(0, abs=0.05)
    assert figures["edge_skew_ps"] == pytest.approx(80, abs=0.05)


# REFUSED RECORDS

def test_swapped_outputs_are_refused(tmp_path):
    swapped = {"p0": FINALS["n0"], "n0": FINALS["p0"], "p255": FINALS["n255"], "n255": FINALS["p255"]}
    _record(tmp_path, finals=swapped)
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def test_held_unit_must_stay_on_ioutn(tmp_path):
    time = _time_axis()
    gates = _gates(time, _delays())
    gates[post.STEP_HELD] = gates[0]
    _record(tmp_path, gates=gates)
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def test_pair_switching_the_wrong_way_is_refused(tmp_path):
    time = _time_axis()
    gates = _gates(time, _delays())
    gates[12] = gates[12][::-1]     # GN where GP belongs
    _record(tmp_path, gates=gates)
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def test_pair_that_never_switches_is_refused(tmp_path):
    time = _time_axis()
    gates = _gates(time, _delays())
    gates[30] = gates[post.STEP_HELD]
    _record(tmp_path, gates=gates)
    with pytest.raises(MeasureError):
        post.step(tmp_path)


@pytest.mark.parametrize("name", ["step.txt", "step_final.txt", "step_gates.txt"])
def test_missing_file_is_refused(tmp_path, name):
    _record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        post.step(tmp_path)


@pytest.mark.parametrize("name", ["step.txt", "step_final.txt", "step_gates.txt"])
def test_garbled_file_is_refused(tmp_path, name):
    _record(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def test_missing_gate_column_is_refused(tmp_path):
    _record(tmp_path)
    path = tmp_path / "step_gates.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.gn65)", "v(xdut.gn66)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def test_record_that_ends_unsettled_is_refused(tmp_path):
    settle = {slot: 1.0e-9 for slot in SLOTS}
    settle[("down", "p")] = 30e-9
    _record(tmp_path, settle=settle)
    with pytest.raises(MeasureError):
        post.step(tmp_path)


# HELPERS

def test_switching_time_of_a_known_crossing():
    time = np.linspace(0, 2e-9, 201)
    gate_p = np.clip(1.8 - (time - 0.5e-9) * 1.8 / 0.3e-9, 0, 1.8)
    gate_n = np.clip((time - 0.7e-9) * 1.8 / 0.3e-9, 0, 1.8)
    # gate_p = gate_n where 1.8 - 6e9 (t - 0.5n) = 6e9 (t - 0.7n), at 0.75 ns
    assert measure.switching_time(time, gate_p, gate_n, 0, 2e-9, True) == pytest.approx(0.75e-9, abs=1e-14)
    assert measure.switching_time(time, gate_n, gate_p, 0, 2e-9, False) == pytest.approx(0.75e-9, abs=1e-14)
    with pytest.raises(MeasureError):
        measure.switching_time(time, gate_p, gate_n, 0, 2e-9, False)


def test_switching_time_refuses_a_double_crossing():
    time = np.linspace(0, 3e-9, 301)
    difference = np.interp(time, [0, 1e-9, 1.5e-9, 2e-9, 3e-9], [1.8, -0.1, 0.1, -1.8, -1.8])
    with pytest.raises(MeasureError):
        measure.switching_time(time, difference, np.zeros_like(time), 0, 3e-9, True)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_means_in_both_orders(order):
    values = np.array([1.0, 3.0, 10.0, 12.0, 5.0, 5.0])[::order]
    groups = np.array([0, 0, 1, 1, 2, 2])[::order]
    assert measure.spread_of_means(values, groups) == pytest.approx(9.0)
    with pytest.raises(MeasureError):
        measure.spread_of_means(values, groups[:-1])
