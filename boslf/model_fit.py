# ----------------------------------------------------------------------------
# model_fit.py  fits the Verilog-A model at one corner
# ----------------------------------------------------------------------------
"""Command bench: transistor trim search, block fits, model against transistors.

Run from the project root by signoff at each corner, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set. Prints the fitted parameters, the
model's own figures and model.f3db_error_pct.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from boslf.measure import MeasureError, read_wrdata


VCM = 0.33
CORE = "boslf_core"
CORE_NODES = ("v1", "v2", "v3")
TRANSFER_SPAN = 0.08
OUTPUT_SPAN = (0.22, 0.44)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """The "name = number" lines of a run, the last of each name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return values


def transfer_points(text):
    """The "transfer = vd i" lines of the blocks deck."""
    points = []
    for line in text.splitlines():
        if line.strip().startswith("transfer ="):
            fields = line.split("=", 1)[1].split()
            if len(fields) != 2:
                raise FitError(f"garbled transfer line: {line.strip()}")
            points.append((float(fields[0]), float(fields[1])))
    return points


def require(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise FitError(f"{deck}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def run_deck(template, run_dir, root, name, preamble=""):
    """Copies a deck into the run folder with $ROOT filled in and runs it.

    preamble goes after the deck's title line.
    """
    with open(template) as handle:
        title, _, body = handle.read().replace("$ROOT", root).partition("\n")
    path = os.path.join(run_dir, name)
    with open(path, "w") as handle:
        handle.write(title + "\n" + preamble + body)
    # included benches name their own includes through $ROOT
    result = subprocess.run(["ngspice", "-b", name], cwd=run_dir, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=root))
    with open(path + ".log", "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        raise FitError(f"{name}: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lstrip().lower().startswith("error"):
            raise FitError(f"{name}: {line.strip()}")
    return result.stdout


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def third_order(points, gm):
    """a3 of i = gm (vd - a3 vd^3) from the odd part of a swept transfer."""
    if len(points) < 9:
        raise FitError(f"transfer has {len(points)} points, too few for a fit")
    vd = np.array([point[0] for point in points])
    current = np.array([point[1] for point in points])
    if vd.min() > -0.5 * TRANSFER_SPAN or vd.max() < 0.5 * TRANSFER_SPAN:
        raise FitError("transfer does not span the fitting range")
    basis = np.column_stack([vd ** 0, vd, vd ** 2, vd ** 3, vd ** 4, vd ** 5])
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return -coefficients[3] / gm


def output_characteristic(voltage, current):
    """go, gq and gc of i_o = go dv + gq dv^2 + gc dv^3, with dv = v - VCM.

    current is what the OTA sources into its output with its inputs on the
    output, so the load that the model subtracts is its negative.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(voltage) < 9 or voltage.min() > OUTPUT_SPAN[0] + 1e-6 or voltage.max() < OUTPUT_SPAN[1] - 1e-6:
        raise FitError("output characteristic does not span the input range")
    inside = (voltage >= OUTPUT_SPAN[0] - 1e-6) & (voltage <= OUTPUT_SPAN[1] + 1e-6)
    cubic, square, linear, _ = np.polyfit(voltage[inside] - VCM, current[inside], 3)
    return -linear, -square, -cubic


def core_with_nodes(netlist_path, out_path):
    """The drawn core's subcircuit with v1 to v3 brought out as ports."""
    with open(netlist_path) as handle:
        lines = handle.read().splitlines()
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == CORE:
            start = index
        elif start is not None and words[:1] and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise FitError(f"{netlist_path}: no subcircuit {CORE}")
    body = lines[start + 1:end]
    nets = {word for line in body for word in line.split()[1:]}
    for node in CORE_NODES:
        if node not in nets:
            raise FitError(f"{netlist_path}: {CORE} has no net {node}")
    header = lines[start].split()
    header[1] = CORE + "_nodes"
    header += list(CORE_NODES)
    with open(out_path, "w") as handle:
        handle.write("* generated by boslf.model_fit from the extracted core\n")
        handle.write(" ".join(header) + "\n")
        handle.write("\n".join(body) + "\n")
        handle.write(f".ends {CORE}_nodes\n")


def model_card(parameters):
    names = [f"{name}{index}" for name in ("gm", "go", "gq", "gc", "c", "a3") for index in range(1, 5)]
    names += ["vcm", "shift", "gain"]
    fields = " ".join(f"{name}={parameters[name]:.6e}" for name in names)
    return f".model boslf_fit boslf_model {fields}\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def fit(root, run_dir, header, netlist):
    osdi = os.path.join(root, "build", "boslf.osdi")
    if not os.path.isfile(osdi):
        raise FitError(f"{osdi}: not built (make model)")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(run_dir, "corner.inc"), "w") as handle:
        handle.write(f".include {header}\n.include {netlist}\n")
    bench = os.path.join(root, "bench", "model")

    # trim search on the transistors, the ac bench itself
    text = run_deck(os.path.join(root, "bench", "ac.sp"), run_dir, root, "ac.sp",
                    preamble=".include corner.inc\n")
    transistor_khz, transistor_gain_db, code = require(
        figures(text), ["f3db_khz", "gain_dc_db", "code"], "ac.sp")
    code = int(round(code))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # blocks at the chosen code
    with open(os.path.join(run_dir, "code.inc"), "w") as handle:
        for bit in range(4):
            handle.write(f".param code_v{bit} = {supply * ((code >> bit) & 1)}\n")
    core_with_nodes(netlist, os.path.join(run_dir, "core_nodes.spice"))
    text = run_deck(os.path.join(bench, "blocks.sp"), run_dir, root, "blocks.sp")
    values = figures(text)
    gm, phase, gain, shift, *capacitance = require(
        values, ["gm_s", "gm_phase_10k_deg", "buffer_gain", "buffer_shift",
                 "c1_f", "c2_f", "c3_f", "c4_f"], "blocks.sp")
    voltage, (current,) = read_wrdata(os.path.join(run_dir, "output_characteristic.txt"), 1)
    go, go_square, go_cubic = output_characteristic(voltage, current)
    if gm <= 0 or go <= 0 or min(capacitance) <= 0:
        raise FitError(f"blocks.sp: non-positive fit (gm {gm}, go {go}, C {capacitance})")
    a3 = third_order(transfer_points(text), gm)

    parameters = {"vcm": VCM, "shift": shift, "gain": gain}
    for index in range(4):
        parameters[f"gm{index + 1}"] = gm
        parameters[f"go{index + 1}"] = go
        parameters[f"gq{index + 1}"] = go_square
        parameters[f"gc{index + 1}"] = go_cubic
        parameters[f"a3{index + 1}"] = a3
        parameters[f"c{index + 1}"] = capacitance[index]
    with open(os.path.join(run_dir, "parameters.inc"), "w") as handle:
        handle.write(model_card(parameters))

    # the model against the transistors
    text = run_deck(os.path.join(bench, "model_ac.sp"), run_dir, root, "model_ac.sp")
    model_khz, model_gain_db = require(figures(text), ["f3db_khz", "gain_dc_db"], "model_ac.sp")

    return {
        "code": code,
        "transistor_f3db_khz": transistor_khz,
        "transistor_gain_dc_db": transistor_gain_db,
        "gm_us": gm * 1e6,
        "gm_phase_10k_deg": phase,
        "go_ns": go * 1e9,
        "gq_ns_per_v": go_square * 1e9,
        "gc_ns_per_v2": go_cubic * 1e9,
        "a3_per_v2": a3,
        "c1_pf": capacitance[0] * 1e12,
        "c2_pf": capacitance[1] * 1e12,
        "c3_pf": capacitance[2] * 1e12,
        "c4_pf": capacitance[3] * 1e12,
        "buffer_gain": gain,
        "buffer_shift_v": shift,
        "f3db_khz": model_khz,
        "gain_dc_db": model_gain_db,
        "f3db_error_pct": 100.0 * (model_khz / transistor_khz - 1.0),
    }


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model_fit: {missing} is not set", file=sys.stderr)
        return 2
    try:
        results = fit(os.getcwd(), run_dir, header, netlist)
    except (FitError, MeasureError, OSError, ValueError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
