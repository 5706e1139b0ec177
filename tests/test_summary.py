import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("summary", ROOT / "doc" / "summary.py")
summary = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(summary)


def _run(root, bench, where, log, text):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


@pytest.mark.parametrize("first, second", [(3.5, -1.25), (-1.25, 3.5)])
def test_least_and_greatest_in_both_orders(tmp_path, first, second):
    _run(tmp_path, "noise", "tt", "command.log", f"inoise_pa = {first}\nnote: text\n")
    _run(tmp_path, "noise", "ss_cold", "command.log", f"inoise_pa = {second}\n")
    _run(tmp_path, "ramp", "tt", "post.log", "dnl_lsb = 2.5e-02\n")
    table = summary.collect(tmp_path)
    runs = table["noise.inoise_pa"]
    assert min(runs, key=runs.get) == ("tt" if first < second else "ss_cold")
    assert runs["tt"] == first and runs["ss_cold"] == second
    assert table["ramp.dnl_lsb"] == {"tt": 0.025}


def test_garbled_lines_are_not_figures(tmp_path):
    _run(tmp_path, "step", "tt", "command.log", "settle_ns = 1.5 ns\nskew_ps = 2.0\n")
    assert summary.collect(tmp_path) == {"step.skew_ps": {"tt": 2.0}}


def test_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit):
        summary.collect(tmp_path)


def test_noise_terms_add_in_rss_with_the_corner_ir_term(tmp_path):
    root, array = tmp_path / "dac", tmp_path / "array"
    _run(root, "noise", "ss_cold_sample_1", "command.log", "thermal_pa = 3\ndem_pa = 4\n")
    _run(root, "model", "ss_cold_sample_1", "command.log", "mismatch_noise_pa = 4.2\nskew_noise_pa = 12\n")
    _run(root, "noise", "tt", "command.log", "thermal_pa = 1\ndem_pa = 0\n")
    _run(array, "array", "ss_cold", "command.log", "dem_ir_pa = 0\n")
    rows = summary.noise_terms(summary.collect(root), summary.collect(array))
    assert rows == [("ss_cold_sample_1", 3.0, 4.0, 4.2, 0.0, 12.0, 13.0)]


def test_noise_terms_need_the_array_corner(tmp_path):
    root, array = tmp_path / "dac", tmp_path / "array"
    _run(root, "noise", "tt", "command.log", "thermal_pa = 1\ndem_pa = 0\n")
    _run(root, "model", "tt", "command.log", "mismatch_noise_pa = 0\nskew_noise_pa = 3\n")
    _run(array, "array", "ss_cold", "command.log", "dem_ir_pa = 0.1\n")
    with pytest.raises(SystemExit):
        summary.noise_terms(summary.collect(root), summary.collect(array))
