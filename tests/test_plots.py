import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def _cells(folder, second_line):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(f"* The cells of bench ramp\n{second_line}\n.subckt unit_array A B\n.ends\n")
    return folder


def test_array_netlist_names_the_extracted_and_the_schematic_array(tmp_path):
    assert plots.array_netlist(_cells(tmp_path / "a", "* unit_array, extracted by Magic")) == \
        "extracted array, capacitance only"
    assert plots.array_netlist(_cells(tmp_path / "b", "* unit_array")) == "schematic array"


def test_array_netlist_refuses_a_missing_or_unlabelled_cell_list(tmp_path):
    with pytest.raises(SystemExit):
        plots.array_netlist(tmp_path)
    with pytest.raises(SystemExit):
        plots.array_netlist(_cells(tmp_path / "c", "* bias_gen"))
