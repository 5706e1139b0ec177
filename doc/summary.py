"""Prints the least, nominal and greatest value of every figure of a sign-off run, for the datasheet,
and the four redraw and thermal noise terms of every corner and seed with their RSS.

Run from the repository root after `signoff run` of signoff/caddis_nest.toml and signoff/unit_array.toml:
    python3 doc/summary.py [build/signoff/caddis_nest [build/signoff/unit_array]]
A figure is every `name = number` line that a bench printed in a run folder (run.log for
decks, post.log for their post scripts, command.log for command benches).
"""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?|nan|inf)\s*$", re.M)


def figures(folder):
    """Every figure printed in one run folder."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for figure, value in FIGURE.findall(path.read_text(errors="replace")):
                found[figure] = float(value)
    return found


def collect(root):
    """{bench.figure: {where: value}} over every run folder under root/spec."""
    table = {}
    for folder in sorted((root / "spec").glob("*/*")):
        if not folder.is_dir():
            continue
        bench, where = folder.parent.name, folder.name
        for figure, value in figures(folder).items():
            table.setdefault(f"{bench}.{figure}", {})[where] = value
    if not table:
        raise SystemExit(f"no figures under {root / 'spec'}")
    return table


def noise_terms(table, array_table):
    """Rows (where, thermal, bench redraw, model mismatch redraw, IR redraw, skew redraw, RSS) for
    every run that has both a noise and a model figure; the IR term is the drawn array's own at
    the run's corner, nominal devices."""
    rows = []
    thermal, bench = table["noise.thermal_pa"], table["noise.dem_pa"]
    mismatch, skew = table["model.mismatch_noise_pa"], table["model.skew_noise_pa"]
    ir = array_table["array.dem_ir_pa"]
    for where in sorted(set(thermal) & set(skew)):
        corner = where.split("_sample_")[0]
        if corner not in ir:
            raise SystemExit(f"the array's run has no dem_ir_pa at {corner}")
        total = (thermal[where] ** 2 + bench[where] ** 2 + ir[corner] ** 2 + skew[where] ** 2) ** 0.5
        rows.append((where, thermal[where], bench[where], mismatch[where], ir[corner], skew[where], total))
    if not rows:
        raise SystemExit("no run has both noise and model figures")
    return rows


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/caddis_nest")
    array_root = Path(argv[2]) if len(argv) > 2 else root.parent / "unit_array"
    table = collect(root)
    print("| figure | least | where | nominal tt | greatest | where | runs |")
    print("|---|---|---|---|---|---|---|")
    for name, runs in sorted(table.items()):
        least = min(runs, key=runs.get)
        greatest = max(runs, key=runs.get)
        nominal = runs.get("tt")
        nominal = f"{nominal:.4g}" if nominal is not None else ""
        print(f"| {name} | {runs[least]:.4g} | {least} | {nominal} | {runs[greatest]:.4g} | {greatest} | {len(runs)} |")
    print()
    print("| run | thermal | redraw, noise bench | redraw, model currents | IR redraw | skew redraw | RSS |")
    print("|---|---|---|---|---|---|---|")
    for where, *values in noise_terms(table, collect(array_root)):
        print(f"| {where} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
