"""Production tester procedure: every unit and LSB current from code differences.

With the pointer frozen at p, code 4(k+1) less code 4k is unit k of subarray p
(k < 7), and code 32m less code 32(m-1) is the whole of subarray p+m. Unit 7 is
its subarray less the other seven. The quarter and half cells come from codes
1 and 2.
"""
import numpy as np

from .measure import MeasureError

ULSB_CODES = [0, 4, 8, 12, 16, 20, 24, 28]
MSB_CODES = [0, 32, 64, 96, 128, 160, 192, 224]
CODE_SET = sorted({0, 1, 2, *ULSB_CODES, *MSB_CODES})
POINTERS = range(8)


def recover(readings):
    """Element currents from tester readings.

    readings maps (pointer, code) to the IOUTP current for every pointer and
    every code of CODE_SET. Returns 66 currents in control order: unit k of
    subarray s at 8*s + k, then the quarter cell and the half cell.
    """
    missing = [(p, c) for p in POINTERS for c in CODE_SET if (p, c) not in readings]
    if missing:
        raise MeasureError(f"tester readings missing, first {missing[0]}")
    for key, value in readings.items():
        if not np.isfinite(value):
            raise MeasureError(f"tester reading {key} is not a number")

    units = np.zeros(64)
    totals = [[] for _ in range(8)]
    for p in POINTERS:
        for k in range(7):
            units[8 * p + k] = readings[(p, 4 * (k + 1))] - readings[(p, 4 * k)]
        for m in range(1, 8):
            subarray = (p + m) % 8
            totals[subarray].append(readings[(p, 32 * m)] - readings[(p, 32 * (m - 1))])

    # each subarray total is seen from the seven other pointers
    for s in range(8):
        units[8 * s + 7] = np.mean(totals[s]) - units[8 * s:8 * s + 7].sum()

    quarter = np.mean([readings[(p, 1)] - readings[(p, 0)] for p in POINTERS])
    half = np.mean([readings[(p, 2)] - readings[(p, 0)] for p in POINTERS])
    return np.concatenate((units, [quarter, half]))


def hold_voltages(voltages):
    """Output voltage at which each element is recovered.

    voltages maps (pointer, code) to the IOUTP voltage of a tester reading.
    Each element gets the mean of the two readings whose difference recovers
    it; unit 7 of subarray s is taken where subarray s is the first MSB
    subarray (pointer s - 1, codes 0 and 32).
    """
    holds = np.zeros(66)
    for s in range(8):
        for k in range(7):
            holds[8 * s + k] = (voltages[(s, 4 * k)] + voltages[(s, 4 * (k + 1))]) / 2
        before = (s - 1) % 8
        holds[8 * s + 7] = (voltages[(before, 0)] + voltages[(before, 32)]) / 2
    holds[64] = np.mean([(voltages[(p, 0)] + voltages[(p, 1)]) / 2 for p in POINTERS])
    holds[65] = np.mean([(voltages[(p, 0)] + voltages[(p, 2)]) / 2 for p in POINTERS])
    return holds


def element_currents(selected, hold, current, holds):
    """Each element's own current at its hold voltage.

    selected, hold and current come from a sweep of every element alone
    (selected 0 to 65) and of none (66) at two output voltages. The element's
    current is its reading less the idle one, interpolated linearly between the
    two voltages; the output impedance of the array keeps that dependence linear.
    """
    selected = np.rint(np.asarray(selected, dtype=float)).astype(int)
    hold = np.asarray(hold, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (selected.shape == hold.shape == current.shape) or not np.all(np.isfinite(current)):
        raise MeasureError("element sweep is garbled")
    levels = np.unique(np.round(hold, 6))
    if levels.size != 2:
        raise MeasureError("element sweep must hold the output at exactly two voltages")
    table = {}
    for sel, volt, amp in zip(selected, np.round(hold, 6), current):
        table[(sel, volt)] = amp
    result = np.zeros(66)
    for element in range(66):
        try:
            own = [table[(element, level)] - table[(66, level)] for level in levels]
        except KeyError:
            raise MeasureError(f"element {element} is missing from the sweep") from None
        result[element] = np.interp(holds[element], levels, own, left=np.nan, right=np.nan)
        if np.isnan(result[element]):
            raise MeasureError(f"hold voltage of element {element} lies outside the sweep")
    return result


def reference_currents(selected, hold, current, voltages):
    """Netlist currents at the output voltages that the recovery of each element uses.

    Units 0 to 6 and the LSB cells are taken at the mean of their two readings.
    Unit 7 is recovered from seven subarray totals less units 0 to 6, so its
    reference repeats that arithmetic on the netlist currents, each total at the
    mean voltage of its own pair of readings.
    """
    holds = hold_voltages(voltages)
    reference = element_currents(selected, hold, current, holds)
    for s in range(8):
        totals = []
        for p in POINTERS:
            if p == s:
                continue
            m = (s - p) % 8
            level = (voltages[(p, 32 * m)] + voltages[(p, 32 * (m - 1))]) / 2
            at_level = element_currents(selected, hold, current, np.full(66, level))
            totals.append(at_level[8 * s:8 * s + 8].sum())
        reference[8 * s + 7] = np.mean(totals) - reference[8 * s:8 * s + 7].sum()
    return reference


def worst_error(recovered, netlist, lsb):
    """Worst |recovered - netlist| over the 66 elements, in LSB."""
    recovered = np.asarray(recovered, dtype=float)
    netlist = np.asarray(netlist, dtype=float)
    if recovered.shape != (66,) or netlist.shape != (66,):
        raise MeasureError("expected 66 element currents on both sides")
    if not (np.all(np.isfinite(recovered)) and np.all(np.isfinite(netlist))):
        raise MeasureError("element currents contain NaN")
    if not lsb > 0:
        raise MeasureError("lsb must be positive")
    return float(np.max(np.abs(recovered - netlist)) / lsb)


def frozen_controls(code, pointer):
    """The 66 control bits for a code with the pointer frozen (rotation 0)."""
    if not 0 <= code < 256 or not 0 <= pointer < 8:
        raise MeasureError("code or pointer out of range")
    msb, ulsb = code >> 5, (code >> 2) & 7
    on = np.zeros(66, dtype=int)
    for k in range(ulsb):
        on[8 * pointer + k] = 1
    for m in range(1, msb + 1):
        s = (pointer + m) % 8
        on[8 * s:8 * s + 8] = 1
    on[64] = code & 1
    on[65] = (code >> 1) & 1
    return on
