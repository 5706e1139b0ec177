import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("dem_*.sv"))


def _closing_counts(text):
    match = re.search(r"^(\d+) passed, (\d+) failed$", text, re.M)
    assert match, "no closing count in the output"
    return int(match.group(1)), int(match.group(2))


def test_encoder_self_check_in_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    binary = tmp_path / "encoder_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *RTL,
                    str(ROOT / "tests/cases/encoder_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    passed, failed = _closing_counts(run.stdout)
    assert failed == 0 and passed > 8000


def test_encoder_through_d_cosim():
    # the deck loads build/dem_encoder_cosim.so, which a fresh clone has not built yet
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True)
    run = subprocess.run(["ngspice", "-b", "tests/cases/encoder_cosim.sp"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    passed, failed = _closing_counts(run.stdout)
    assert failed == 0 and passed >= 18
