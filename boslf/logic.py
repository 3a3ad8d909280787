# ----------------------------------------------------------------------------
# logic.py  Icarus benches of the trim register
# ----------------------------------------------------------------------------
"""Compiles and runs the trim register's benches and prints their counts."""

import os
import re
import subprocess
import sys
from pathlib import Path


RTL = ["rtl/boslf_trim_reg.sv"]

# Bench top, its file and the count that it prints
BENCHES = [
    ("boslf_trim_reg_tb",       "bench/logic/boslf_trim_reg_tb.sv",       "failures"),
    ("boslf_trim_reg_reset_tb", "bench/logic/boslf_trim_reg_reset_tb.sv", "unknown_outputs"),
]

TIMEOUT_S = 300


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def read_count(text, name):
    """The count printed as 'NAME = N', which must appear on exactly one line."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines start with '{name}'")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise LogicError(f"unreadable line '{lines[0]}'")
    return int(match.group(1))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run(command, log_path):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} took more than {TIMEOUT_S} s") from error
    Path(log_path).write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log_path}:\n{result.stdout}")
    return result.stdout


def run_bench(top, source, name, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), source, *RTL],
        work / f"{top}.compile.log")
    output = run(["vvp", "-n", str(image)], work / f"{top}.log")
    if "$finish called" not in output:
        raise LogicError(f"{top} did not reach its $finish")
    return read_count(output, name)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        counts = [(name, run_bench(top, source, name, work)) for top, source, name in BENCHES]
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, count in counts:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
