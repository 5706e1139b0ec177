"""Run a bench deck as a signoff command bench, with probes into the array's own netlist.

Run as `python3 -m caddis.deckrun BENCH` from the repository root, where signoff sets
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST. The deck benches/BENCH.sp marks where
the array's device probes go; they are found in the netlist of this run, schematic or
extracted, because the extracted array numbers its devices afresh.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from . import post, probes
from .measure import MeasureError

MARKERS = ("* ARRAY SAVES", "* ARRAY PROBES")
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such vector|"
                    r"could not find a valid modelname|^Undefined parameter", re.IGNORECASE | re.MULTILINE)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def probe_lines(bench, devices):
    """Lines for each marker of the bench's deck."""
    if bench == "noise":
        return {"* ARRAY PROBES": probes.noise_lines(devices)}
    if bench == "step":
        saves, lets = probes.step_lines(devices)
        return {"* ARRAY SAVES": saves, "* ARRAY PROBES": lets}
    if bench == "model_skew":
        saves, lets = probes.skew_lines(devices)
        return {"* ARRAY SAVES": saves, "* ARRAY PROBES": lets}
    if bench == "model_static":
        return {}
    raise MeasureError(f"no probes for bench {bench}")


def build(deck, header, netlist, root, lines):
    """The deck with the run's header and netlist, $ROOT filled in and the probes placed."""
    deck_lines = deck.splitlines()
    if not deck_lines or not deck_lines[0].startswith("*"):
        raise MeasureError("the deck has no title line")
    body = []
    placed = set()
    for line in deck_lines[1:]:
        stripped = line.strip()
        if stripped in lines:
            body.extend(lines[stripped])
            placed.add(stripped)
        else:
            body.append(line.replace("$ROOT", str(root)))
    missing = set(lines) - placed
    if missing:
        raise MeasureError(f"the deck has no line {sorted(missing)[0]!r}")
    return "\n".join([deck_lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def simulate(bench, folder, header, netlist, root, stem=None, lines=None):
    """Run benches/BENCH.sp in folder with the run's header and netlist, the probes placed,
    or the given lines at the deck's markers."""
    try:
        netlist_text = netlist.read_text()
        deck = (root / "benches" / f"{bench}.sp").read_text()
    except OSError as error:
        raise MeasureError(str(error)) from None

    if lines is None:
        lines = probe_lines(bench, probes.array_devices(netlist_text))
    stem = stem or bench
    deck_path = folder / f"{stem}.sp"
    log_path = folder / f"{stem}.log"
    deck_path.write_text(build(deck, header, netlist, root, lines))
    with open(log_path, "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed ({reason}), see {log_path}")
    return text


def run(bench):
    folder = Path(_environment("SIGNOFF_DIR"))
    header = _environment("SIGNOFF_HEADER")
    netlist = Path(_environment("SIGNOFF_NETLIST"))
    simulate(bench, folder, header, netlist, Path.cwd(), stem="run")
    post.BENCHES[bench](folder)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("noise", "step"):
        print("usage: python3 -m caddis.deckrun {noise|step}", file=sys.stderr)
        return 2
    try:
        run(argv[1])
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
