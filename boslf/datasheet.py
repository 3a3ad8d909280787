# ----------------------------------------------------------------------------
# datasheet.py  datasheet curves from a signoff sim run
# ----------------------------------------------------------------------------
"""Plots of the datasheet from the folder of one `signoff sim` run."""

import csv
import math
import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CODES = 16
STARTUP_RAMP = 1e-6
STARTUP_WINDOW = 1e-3
NOISE_TOLERANCE = 0.02

FIGURE_SIZE = (6.4, 4.4)
DPI = 100
CAPTION_POINTS = 6.5


class DatasheetError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_columns(path, names, min_rows=8):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if header != list(names):
            raise DatasheetError(f"{path}: expected columns {' '.join(names)}, got {' '.join(header) or 'none'}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{path}: unreadable table ({error})") from error
    if table.shape[0] < min_rows or table.shape[1] != len(names):
        raise DatasheetError(f"{path}: expected {len(names)} columns and at least {min_rows} rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: {names[0]} is not strictly increasing")
    return [table[:, column] for column in range(len(names))]


def read_figures(path, names):
    """Figures printed as 'name = number' in an ngspice log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) not in names:
                continue
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise DatasheetError(f"{path}: unparsed value in {line.strip()!r}") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: non-finite value in {line.strip()!r}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def read_values(path):
    """Rows of signoff's spec/values.csv, keyed by row and place."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, [])
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {','.join(header)!r}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}: line {number} has {len(fields)} fields")
            try:
                values[(fields[0], fields[1])] = float(fields[2])
            except ValueError as error:
                raise DatasheetError(f"{path}: line {number}: unparsed value {fields[2]!r}") from error
    return values


def run_netlists(run):
    """Drawn cells simulated on their extraction, and cells simulated as schematics."""
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such folder")
    extracted, schematic = [], []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            schematic.append(name[: -len(".schematic.spice")])
        elif name.endswith(".spice"):
            extracted.append(name[: -len(".spice")])
    if not extracted and not schematic:
        raise DatasheetError(f"{folder}: no netlists")
    return extracted, schematic


def startup_folder(run, corner):
    """Run folder of the 1 us supply ramp, named CORNER_ramp_VALUE by signoff."""
    folder = os.path.join(run, "spec", "startup")
    prefix = f"{corner}_ramp_"
    names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    for name in names:
        if not name.startswith(prefix):
            continue
        try:
            ramp = float(name[len(prefix):])
        except ValueError:
            continue
        if math.isclose(ramp, STARTUP_RAMP, rel_tol=1e-6):
            return os.path.join(folder, name)
    raise DatasheetError(f"{folder}: no run of the {STARTUP_RAMP * 1e6:g} us ramp at {corner}")


# ----------------------------------------------------------------------------
# Data of each plot
# ----------------------------------------------------------------------------

def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such folder")
    return folder


def lookup(values, row, corner):
    if (row, corner) not in values:
        raise DatasheetError(f"values.csv: no row {row} at {corner}")
    return values[(row, corner)]


def response_data(run, values):
    data = {}
    for corner in CORNERS:
        folder = bench_folder(run, "ac", corner)
        frequency, gain = read_columns(os.path.join(folder, "ac_response.txt"), ["frequency", "vdb(out)"])
        figures = read_figures(os.path.join(folder, "run.log"), ["code"])
        data[corner] = dict(frequency=frequency, gain=gain - gain[0], code=int(figures["code"]),
                            f3db_khz=lookup(values, "f3db", corner))
    return data


def trim_data(run):
    names = [f"f3db_code{code}_khz" for code in range(CODES)]
    data = {}
    for corner in CORNERS:
        figures = read_figures(os.path.join(bench_folder(run, "trim", corner), "run.log"), names + ["code"])
        data[corner] = dict(cutoff_khz=np.array([figures[name] for name in names]), code=int(figures["code"]))
    return data


def noise_data(run):
    data = {}
    for corner in CORNERS:
        folder = bench_folder(run, "noise", corner)
        frequency, density = read_columns(os.path.join(folder, "noise_density.txt"),
                                          ["frequency", "onoise_spectrum"])
        total_uv = read_figures(os.path.join(folder, "run.log"), ["vn_out_uv"])["vn_out_uv"]
        # The density must add up to the printed total, which catches a wrong plot or band.
        integrated_uv = 1e6 * math.sqrt(np.trapezoid(density ** 2, frequency))
        if not math.isclose(integrated_uv, total_uv, rel_tol=NOISE_TOLERANCE):
            raise DatasheetError(f"{folder}: density integrates to {integrated_uv:.2f} uV, "
                                 f"the bench printed {total_uv:.2f} uV")
        data[corner] = dict(frequency=frequency, density=density, total_uv=total_uv)
    return data


def startup_data(run):
    data = {}
    for corner in CORNERS:
        folder = startup_folder(run, corner)
        time, out, supply = read_columns(os.path.join(folder, "startup.txt"), ["time", "v(out)", "v(vdd)"])
        figures = read_figures(os.path.join(folder, "run.log"), ["settle_us", "settled_at_us"])
        data[corner] = dict(time=time, out=out, supply=supply, **figures)
    return data


def rejection_data(run):
    names = ["psrr_1k_db", "psrr_10k_db", "psrr_80k_db", "code"]
    return {corner: read_figures(os.path.join(bench_folder(run, "psrr", corner), "run.log"), names)
            for corner in CORNERS}


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def caption(bench, run, netlists):
    extracted, schematic = netlists
    parts = [f"Bench {bench} of signoff/boslf.toml at {', '.join(CORNERS)}, signoff sim run "
             f"{os.path.normpath(run)}, plotted by python3 -m boslf.datasheet."]
    if extracted:
        parts.append(f"{', '.join(extracted)} simulated on the extraction of its drawn layout")
    if schematic:
        parts.append(f"{', '.join(schematic)} as schematics")
    return parts[0] + "\n" + "; ".join(parts[1:]) + "."


def new_figure(title, rows=1, height_ratios=None):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, squeeze=False,
                                gridspec_kw=dict(height_ratios=height_ratios) if height_ratios else None)
    figure.suptitle(title, fontsize=10)
    return figure, axes[:, 0]


def save(figure, path, text):
    figure.text(0.01, 0.01, text, fontsize=CAPTION_POINTS, color="0.3", va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_response(data, path, text):
    figure, (full, passband) = new_figure("boslf response after trim", rows=2, height_ratios=(3, 2))
    frequency = data[CORNERS[0]]["frequency"]
    prototype = -10 * np.log10(1 + (frequency / 10e3) ** 8)
    for axes in (full, passband):
        axes.semilogx(frequency, prototype, color="0.5", linestyle="--", linewidth=1,
                      label="Butterworth, 10.0 kHz")
        for corner in CORNERS:
            entry = data[corner]
            axes.semilogx(entry["frequency"], entry["gain"], linewidth=1.2,
                          label=f"{corner}, code {entry['code']}, {entry['f3db_khz']:.2f} kHz")
        axes.grid(True, which="both", linewidth=0.3)
    full.set_xlim(10, 100e3)
    full.set_ylim(-100, 5)
    full.set_ylabel("Gain to DC (dB)")
    full.legend(fontsize=7, loc="lower left")
    passband.axhline(-3, color="0.5", linewidth=0.8)
    passband.set_xlim(1e3, 20e3)
    passband.set_ylim(-6, 1)
    passband.set_ylabel("Gain to DC (dB)")
    passband.set_xlabel("Frequency (Hz)")
    save(figure, path, text)


def plot_trim(data, path, text):
    figure, (axes,) = new_figure("boslf cutoff against trim code")
    codes = np.arange(CODES)
    for corner in CORNERS:
        entry = data[corner]
        line, = axes.plot(codes, entry["cutoff_khz"], marker="o", markersize=3, linewidth=1, label=corner)
        chosen = entry["code"]
        axes.plot(chosen, entry["cutoff_khz"][chosen], marker="o", markersize=8, fillstyle="none",
                  color=line.get_color())
    axes.axhline(10.0, color="0.5", linestyle="--", linewidth=1)
    axes.set_xticks(codes)
    axes.set_xlabel("Code (27 C, 1.8 V); circled: code chosen at the corner")
    axes.set_ylabel("-3 dB frequency (kHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path, text)


def plot_noise(data, path, text):
    figure, (axes,) = new_figure("boslf output noise density after trim")
    for corner in CORNERS:
        entry = data[corner]
        axes.loglog(entry["frequency"], entry["density"] * 1e6, linewidth=1.2,
                    label=f"{corner}, {entry['total_uv']:.1f} uV rms from 10 Hz to 20 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (uV/sqrt(Hz))")
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, path, text)


def plot_startup(data, path, text):
    figure, (axes,) = new_figure(f"boslf start-up from a {STARTUP_RAMP * 1e6:g} us supply ramp")
    for corner in CORNERS:
        entry = data[corner]
        time_ms = entry["time"] * 1e3
        line, = axes.plot(time_ms, entry["out"], linewidth=1.2,
                          label=f"{corner} out, within 2 mV after {entry['settle_us']:.0f} us")
        axes.plot(time_ms, entry["supply"], linewidth=0.8, linestyle=":", color=line.get_color(),
                  label=f"{corner} supply")
        settled = entry["settled_at_us"] * 1e-6
        axes.plot(settled * 1e3, np.interp(settled, entry["time"], entry["out"]), marker="o",
                  markersize=5, fillstyle="none", color=line.get_color())
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.set_xlim(-0.02, STARTUP_WINDOW * 1e3)
    axes.set_ylim(0, 2.1)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right", bbox_to_anchor=(1, 0.04))
    save(figure, path, text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# THD against amplitude and the sampled spectrum are drawn by boslf.model_records
PLOTS = (
    ("boslf_response.png", "ac", plot_response),
    ("boslf_trim.png", "trim", plot_trim),
    ("boslf_noise.png", "noise", plot_noise),
    ("boslf_startup.png", "startup", plot_startup),
)


def load(run):
    if not os.path.isdir(run):
        raise DatasheetError(f"{run}: no such run folder")
    values = read_values(os.path.join(run, "spec", "values.csv"))
    return {
        "ac": response_data(run, values),
        "trim": trim_data(run),
        "noise": noise_data(run),
        "startup": startup_data(run),
        "psrr": rejection_data(run),
    }


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m boslf.datasheet RUNFOLDER [OUTFOLDER]", file=sys.stderr)
        return 2
    run = arguments[0]
    output = arguments[1] if len(arguments) == 2 else "doc"
    try:
        data = load(run)
        netlists = run_netlists(run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # every input is read before the first file is written
    os.makedirs(output, exist_ok=True)
    for name, bench, plot in PLOTS:
        path = os.path.join(output, name)
        plot(data[bench], path, caption(bench, run, netlists))
        print(f"{path}: {os.path.getsize(path) // 1024} kB")

    print("supply rejection (dB)   1 kHz  10 kHz  80 kHz  code")
    for corner in CORNERS:
        entry = data["psrr"][corner]
        print(f"  {corner:<20} {entry['psrr_1k_db']:6.1f}  {entry['psrr_10k_db']:6.1f}  "
              f"{entry['psrr_80k_db']:6.1f}  {int(entry['code']):4d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
