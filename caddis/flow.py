import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from .measure import MeasureError

CONFIG = Path("flow/config.mk")
TIMING_SCRIPT = Path("flow/timing.tcl")
WORK = Path("build/flow")
VARIANT = "base"
THREADS = 2
FLOW_MINUTES = 30
TIMING_MINUTES = 5
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SECTIONS = ("check_setup", "setup", "hold", "end")


# REPORT PARSING

def route_violations(log_text, report_text):
    """Violations left by the last detailed-routing pass, checked against its DRC report."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise MeasureError("the routing log has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type:", report_text, re.MULTILINE))
    if listed != count:
        raise MeasureError(f"the routing log counts {count} violations but its DRC report lists {listed}")
    return count


def sections(text):
    """Lines under each '== NAME' marker that flow/timing.tcl prints."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise MeasureError(f"the timing log has section {current} twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise MeasureError(f"the timing log has no section {missing[0]}, so the script stopped early")
    return found


def path_slacks(lines, path_type):
    """Slack of every path in one report_checks section, all of the given type."""
    types = []
    slacks = []
    for line in lines:
        if "No paths found" in line:
            raise MeasureError(f"report_checks found no {path_type} paths")
        match = PATH_TYPE.match(line)
        if match:
            types.append(match.group(1))
            continue
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise MeasureError(f"unparsed slack line: {line.strip()!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED") and value != 0:
            raise MeasureError(f"slack and verdict disagree: {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise MeasureError(f"no {path_type} path has a slack")
    if len(types) != len(slacks) or set(types) != {path_type}:
        raise MeasureError(f"the {path_type} section holds {len(slacks)} slacks under path types {types}")
    return slacks


def corner_slack(text):
    """Worst of the setup and hold slack in one corner's timing log, in ns."""
    found = sections(text)
    notes = [line.strip() for line in found["check_setup"] if line.strip()]
    if notes:
        raise MeasureError(f"check_setup: {notes[0]}")
    setup = min(path_slacks(found["setup"], "max"))
    hold = min(path_slacks(found["hold"], "min"))
    return min(setup, hold)


# FLOW RUN

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def _run(command, log_path, minutes, env):
    """Run a command into its log; a failure or a time-out raises."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, env=env, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasureError(f"{command[0]} took over {minutes} minutes, see {log_path}") from None
    if code != 0:
        raise MeasureError(f"{command[0]} failed (exit code {code}), see {log_path}")


def _make_variables(make, names, env):
    """Values of the flow's own make variables for this design."""
    done = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True, env=env)
    if done.returncode != 0:
        raise MeasureError(f"make could not read the flow configuration: {done.stderr.strip()[-500:]}")
    values = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise MeasureError(f"the flow configuration has no {name}")
    return values


def run():
    root = Path.cwd()
    if not (root / CONFIG).is_file() or not (root / TIMING_SCRIPT).is_file():
        raise MeasureError(f"run from the repository root: {CONFIG} or {TIMING_SCRIPT} is missing")
    flow_home = Path(_environment("FLOW_HOME"))
    if not (flow_home / "Makefile").is_file():
        raise MeasureError(f"FLOW_HOME {flow_home} holds no Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")

    work = root / WORK
    logs = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else work
    logs.mkdir(parents=True, exist_ok=True)

    # Make flags from a calling make would let the flow run its steps in parallel.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}"]

    names = ["CORNERS", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "ENCODER_SDC"]
    values = _make_variables(make, names, env)
    corners = tuple(values["CORNERS"].split())
    if sorted(corners) != sorted(CORNERS):
        raise MeasureError(f"the flow's corners are {corners}, not {CORNERS}")
    libraries = _make_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners], env)
    for corner in corners:
        for library in libraries[f"{corner.upper()}_LIB_FILES"].split():
            if not Path(library).is_file():
                raise MeasureError(f"the {corner} Liberty {library} is missing")

    # fresh flow
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    start = time.monotonic()
    _run(make + ["finish"], logs / "flow.log", FLOW_MINUTES, env=env)
    print(f"flow: {time.monotonic() - start:.0f} s", file=sys.stderr)

    results = Path(values["RESULTS_DIR"])
    figures = {}
    try:
        log_text = (Path(values["LOG_DIR"]) / "5_2_route.log").read_text(errors="replace")
        report_text = (Path(values["REPORTS_DIR"]) / "5_route_drc.rpt").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(str(error)) from None
    figures["route_violations"] = route_violations(log_text, report_text)

    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"the flow wrote no {results / name}")
    for corner in CORNERS:
        corner_env = dict(env, TIMING_LIB=libraries[f"{corner.upper()}_LIB_FILES"],
                          TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                          TIMING_SDC=values["ENCODER_SDC"])
        log_path = logs / f"timing_{corner}.log"
        _run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(root / TIMING_SCRIPT)],
             log_path, TIMING_MINUTES, env=corner_env)
        figures[f"slack_{corner}_ns"] = corner_slack(log_path.read_text(errors="replace"))
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m caddis.flow", file=sys.stderr)
        return 2
    try:
        figures = run()
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {figures[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
