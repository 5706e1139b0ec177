"""Prints the least, nominal and greatest value of every figure of a sign-off run, for the datasheet.

Run from the repository root after `signoff run signoff/caddis_nest.toml`:
    python3 doc/summary.py [build/signoff/caddis_nest]
A figure is every `name = number` line that a bench printed in a run folder (run.log for
decks and their post scripts, command.log for command benches).
"""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?|nan|inf)\s*$", re.M)


def figures(folder):
    """Every figure printed in one run folder."""
    found = {}
    for name in ("run.log", "command.log"):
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


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/caddis_nest")
    print("| figure | least | where | nominal tt | greatest | where | runs |")
    print("|---|---|---|---|---|---|---|")
    for name, runs in sorted(collect(root).items()):
        least = min(runs, key=runs.get)
        greatest = max(runs, key=runs.get)
        nominal = runs.get("tt")
        nominal = f"{nominal:.4g}" if nominal is not None else ""
        print(f"| {name} | {runs[least]:.4g} | {least} | {nominal} | {runs[greatest]:.4g} | {greatest} | {len(runs)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
