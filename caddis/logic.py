import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/logic_tb.sv"
PARAMS_FILE = "logic.params"
FIGURES = ("failures", "checks", "reset_unknowns")
TIMEOUT_S = 300
UNIT_A = 31.25e-6


def nominal_params(path):
    """Nominal currents and small distinct delays, so that a static code gives exactly CODE LSB."""
    currents = np.full(model.ELEMENTS, UNIT_A)
    currents[64] = UNIT_A / 4
    currents[65] = UNIT_A / 2
    index = np.arange(model.ELEMENTS)
    on_delay = 500e-12 + 0.1e-12 * index
    off_delay = 510e-12 + 0.1e-12 * index
    charge = np.zeros(model.ELEMENTS)
    return model.write_params(path, currents, on_delay, off_delay, charge, charge, charge, charge)


def parse(text):
    """The bench's three counts, refusing a missing or repeated one."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise MeasureError(f"the bench printed {len(found)} lines of {name}")
        values[name] = int(found[0])
    return values


def run(folder):
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not on the PATH")
    sources = [ROOT / "rtl" / name for name in model.RTL] + [model.MODEL, BENCH]
    for source in sources:
        if not source.exists():
            raise MeasureError(f"{source} is missing")
    nominal_params(folder / PARAMS_FILE)

    binary = folder / "logic_tb.vvp"
    binary.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise MeasureError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    try:
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the bench did not finish within {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "logic.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log:
        raise MeasureError(f"vvp ended with {result.returncode}:\n{log}")
    return parse(result.stdout), log


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            values, log = run(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
                values, log = run(scratch)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(("FAIL", "pointer counts", "rotation counts")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
