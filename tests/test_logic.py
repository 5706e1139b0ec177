import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from caddis import logic
from caddis.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def _run(cwd, env=None):
    return subprocess.run([sys.executable, "-m", "caddis.logic"], cwd=cwd, capture_output=True, text=True,
                          timeout=300, env=env)


def _copy(destination):
    for folder in ("caddis", "rtl", "model"):
        shutil.copytree(ROOT / folder, destination / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (destination / "benches").mkdir()
    shutil.copy(ROOT / "benches/logic_tb.sv", destination / "benches")


def test_logic_bench_passes():
    run = _run(ROOT)
    assert run.returncode == 0, run.stderr
    values = logic.parse(run.stdout)
    assert values["failures"] == 0
    assert values["reset_unknowns"] == 0
    assert values["checks"] > 50000


def test_rotator_fault_fails_the_bench(tmp_path):
    assert shutil.which("patch"), "patch is missing"
    _copy(tmp_path)
    patch = ROOT / "tests/faults/rotator_off_by_one.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    run = _run(tmp_path)
    assert run.returncode == 0, run.stderr
    values = logic.parse(run.stdout)
    assert values["failures"] > 100
    assert values["reset_unknowns"] == 0


def test_broken_bench_exits_non_zero(tmp_path):
    _copy(tmp_path)
    bench = tmp_path / "benches/logic_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", ""))
    run = _run(tmp_path)
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_missing_icarus_exits_non_zero(tmp_path):
    run = _run(ROOT, env={"PATH": str(tmp_path)})
    assert run.returncode != 0
    assert "iverilog" in run.stderr


@pytest.mark.parametrize("text", [
    "failures = 0\nchecks = 10\n",
    "failures = 0\nchecks = 10\nreset_unknowns = 0\nfailures = 3\n",
    "failures = 0\nchecks = ten\nreset_unknowns = 0\n",
])
def test_parse_refuses_missing_or_repeated_counts(text):
    with pytest.raises(MeasureError):
        logic.parse(text)
