"""Makes the datasheet's plots from the run folders of a sign-off run.

Run from the repository root after `signoff run signoff/caddis_nest.toml`:
    python3 doc/plots.py [build/signoff/caddis_nest]
It writes doc/linearity.png, doc/step.png and doc/spectrum.png.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from caddis import measure  # noqa: E402
from caddis.spicedata import read_wrdata  # noqa: E402

DOC = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
STAMP = "made by doc/plots.py from the sign-off run's folders"


def _runs(root, bench, name):
    runs = sorted((root / "spec" / bench).glob(f"*/{name}"))
    if not runs:
        raise SystemExit(f"no {bench} runs with {name} under {root}")
    return runs


def array_netlist(folder):
    """Which unit array a run folder simulated, from the cell list that signoff wrote there."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("* unit_array"):
            if "extracted" in line:
                return "extracted array, capacitance only"
            if line.strip() == "* unit_array":
                return "schematic array"
            break
    raise SystemExit(f"{path} does not say which unit array it holds")


def _finish(figure, path, title):
    figure.suptitle(title, fontsize=10)
    figure.text(0.99, 0.01, STAMP, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


# LINEARITY

def linearity(root):
    worst = None
    for path in _runs(root, "ramp", "ramp.txt"):
        data = read_wrdata(path, ["i(vmp)", "i(vmn)"])
        dnl, inl = measure.endpoint_linearity(data["i(vmp)"])
        if worst is None or np.max(np.abs(inl)) > worst[0]:
            worst = (float(np.max(np.abs(inl))), path.parent.name, dnl, inl, path.parent)
    _, where, dnl, inl, folder = worst
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(np.arange(1, 256), dnl, lw=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(256), inl, lw=0.8, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    _finish(figure, DOC / "linearity.png",
            f"IOUTP linearity, pointer frozen, worst run ({where}), {array_netlist(folder)}")


# STEP

def step(root):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    netlists = {array_netlist(root / "spec" / "step" / corner) for corner in CORNERS}
    if len(netlists) != 1:
        raise SystemExit(f"the step runs simulated different arrays: {sorted(netlists)}")
    for corner in CORNERS:
        path = root / "spec" / "step" / corner / "step.txt"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        data = read_wrdata(path, ["i(vmp)"])
        time = data["scale"] * 1e9
        window = (time > 18) & (time < 50)
        axis.plot(time[window] - 20, data["i(vmp)"][window] * 1e3, lw=0.9, label=corner)
    axis.set_xlabel("time from the rising CLK pin edge (ns)")
    axis.set_ylabel("IOUTP (mA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    _finish(figure, DOC / "step.png", f"full-scale step up and down at pointer 0, {netlists.pop()}")


# SPECTRUM

def _spectrum_dbfs(record):
    window = record - np.mean(record)
    spectrum = np.abs(np.fft.rfft(window)) ** 2
    return 10 * np.log10(spectrum / np.max(spectrum) + 1e-30)


def spectrum(root):
    worst = None
    for path in _runs(root, "model", "model_sine.txt"):
        data = np.loadtxt(path)
        level = _spectrum_dbfs(data[:, 1])
        spur = np.max(np.delete(level, [0, int(np.argmax(level))]))
        if worst is None or spur > worst[0]:
            worst = (spur, path.parent.name, data, path.parent)
    _, where, data, folder = worst
    bins = np.arange(data.shape[0] // 2 + 1) / data.shape[0]
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for axis, column, label in ((axes[0], 1, "DEM on"), (axes[1], 2, "pointer frozen, worst pointer")):
        axis.plot(bins, _spectrum_dbfs(data[:, column]), lw=0.5)
        axis.set_ylabel("dBc")
        axis.set_ylim(-120, 5)
        axis.grid(alpha=0.3)
        axis.text(0.02, 0.9, label, transform=axis.transAxes, fontsize=8)
    axes[1].set_xlabel("frequency / fs")
    _finish(figure, DOC / "spectrum.png",
            f"model output, 1843/4096 fs, 4096 samples, worst run ({where}), parameters from the {array_netlist(folder)}")


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/caddis_nest")
    linearity(root)
    step(root)
    spectrum(root)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
