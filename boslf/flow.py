# ----------------------------------------------------------------------------
# flow.py  OpenROAD flow of the trim register
# ----------------------------------------------------------------------------
"""Runs the stock flow on the trim register and prints violations and slack."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


CONFIG = "flow/config.mk"
TIMING_SCRIPT = "flow/timing.tcl"
CORNERS = ["slow", "fast"]
CORES = 2

# Smallest derate that the figures may be timed with
EARLY_DERATE = 0.95
LATE_DERATE = 1.05

FLOW_TIMEOUT_S = 900
TIMING_TIMEOUT_S = 300


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_make_variables(text, names):
    """Values of 'make print-NAME' lines (NAME: value), each present once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+): ?(.*)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise FlowError(f"{match.group(1)} printed twice")
            values[match.group(1)] = match.group(2).strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"make gave no value for {name}")
    return values


def read_route_violations(text):
    """Routing DRC errors plus antenna nets from the detailed route's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {key} is {value!r}")
        total += value
    return total


def read_worst_slack(text):
    """Setup and hold worst slack in ns from report_worst_slack -max and -min."""
    slack = {}
    for line in text.splitlines():
        match = re.match(r"\s*worst slack (max|min)\b(.*)", line)
        if not match:
            continue
        check = "setup" if match.group(1) == "max" else "hold"
        if check in slack:
            raise FlowError(f"worst {check} slack printed twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise FlowError(f"unreadable slack line '{line.strip()}'") from error
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst {check} slack is {value}, so no path was timed")
        slack[check] = value
    for check in ("setup", "hold"):
        if check not in slack:
            raise FlowError(f"no worst {check} slack")
    return slack


def check_derate(sdc_text):
    """The routed SDC must derate late paths by 5% or more and early ones likewise."""
    early = [float(value) for value in re.findall(r"set_timing_derate\s+-early\s+([0-9.]+)", sdc_text)]
    late = [float(value) for value in re.findall(r"set_timing_derate\s+-late\s+([0-9.]+)", sdc_text)]
    if not early or not late:
        raise FlowError("the routed SDC sets no early and late derate")
    if max(early) > EARLY_DERATE or min(late) < LATE_DERATE:
        raise FlowError(f"derate early {max(early)} late {min(late)} is short of {EARLY_DERATE} and {LATE_DERATE}")


def worst(values):
    """Smallest slack over the corners, every corner present."""
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise FlowError(f"no slack at {', '.join(missing)}")
    return min(values[corner] for corner in CORNERS)


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, log_path, timeout, env=None):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout, env=env)
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} took more than {timeout} s") from error
    Path(log_path).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}:\n{tail}")
    return result.stdout


def flow_make(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={Path(CONFIG).resolve()}",
            f"WORK_HOME={work / 'orfs'}", f"NUM_CORES={CORES}"]


def corner_slack(corner, liberty, results, work):
    env = dict(os.environ, TIMING_LIBERTY=liberty, TIMING_RESULTS=results)
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), TIMING_SCRIPT]
    return read_worst_slack(run(command, work / f"timing_{corner}.log", TIMING_TIMEOUT_S, env))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    try:
        shutil.rmtree(work / "orfs", ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        make = flow_make(work)
        run(make, work / "flow.log", FLOW_TIMEOUT_S)

        names = ["CORNERS", "RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
        variables = read_make_variables(
            run(make + ["-s"] + [f"print-{name}" for name in names], work / "variables.log", 60), names)
        if variables["CORNERS"].split() != CORNERS:
            raise FlowError(f"the flow repaired corners {variables['CORNERS']}, not {' '.join(CORNERS)}")
        results = variables["RESULTS_DIR"]

        route_metrics = Path(variables["LOG_DIR"]) / "5_2_route.json"
        if not route_metrics.is_file():
            raise FlowError(f"{route_metrics}: no such file")
        violations = read_route_violations(route_metrics.read_text())

        check_derate((Path(results) / "6_final.sdc").read_text())
        setup, hold = {}, {}
        for corner in CORNERS:
            slack = corner_slack(corner, variables[f"{corner.upper()}_LIB_FILES"], results, work)
            setup[corner], hold[corner] = slack["setup"], slack["hold"]
        worst_setup, worst_hold = worst(setup), worst(hold)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
