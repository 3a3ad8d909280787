# ----------------------------------------------------------------------------
# model_records.py  long records on the fitted model
# ----------------------------------------------------------------------------
"""THD against amplitude and a sampled output spectrum, from the model.

    python3 -m boslf.model_records RECORDS

RECORDS holds `model/` and `thd/`, the output folders of
`signoff sim ... model` and `signoff sim ... thd --at vcm=0.28,0.33,0.38`
at tt, slow and fast. Writes RECORDS/model_records.csv and the two plots.
"""

import csv
import os
import re
import shutil
import sys

import numpy as np

from boslf.measure import MeasureError, read_wrdata, thd_db
from boslf.model_fit import SPICEINIT, FitError, run_deck


CORNERS = ("tt", "slow", "fast")
COMMON_MODES = (0.28, 0.33, 0.38)
# The input range row holds from 0.21 V, 0.12 V under the 0.33 V common mode.
AMPLITUDES_MV = (10, 20, 30, 40, 60, 80, 100, 120)
COMPARED_MV = 60
TONE_HZ = 1e3

# ADC record, coherent: tones on bins 103 and 7681 of 8192 at 80 kS/s
SAMPLE_RATE = 80e3
SAMPLES = 8192
TONE_BIN = 103
BLOCKER_BIN = 7681
TONE_MV = 60
BLOCKER_MV = 10
SETTLE = 5e-3

class RecordError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Inputs from the sign-off runs
# ----------------------------------------------------------------------------

def model_card(records, corner):
    path = os.path.join(records, "model", "spec", "model", corner, "parameters.inc")
    if not os.path.isfile(path):
        raise RecordError(f"{path}: missing, run the model bench at {corner} first")
    with open(path) as handle:
        return handle.read()


THD_LINE = re.compile(r"^\s*thd_db\s*=\s*(\S+)\s*$", re.MULTILINE)


def transistor_thd(records, corner, common_mode):
    """thd_db of the thd bench's run at the corner and common mode."""
    base = os.path.join(records, "thd", "spec", "thd")
    if not os.path.isdir(base):
        raise RecordError(f"{base}: missing, run the thd bench first")
    wanted = f"{corner}_vcm_{common_mode}"
    for name in sorted(os.listdir(base)):
        if name != wanted:
            continue
        for log in ("post.log", "run.log"):
            path = os.path.join(base, name, log)
            if os.path.isfile(path):
                with open(path) as handle:
                    found = THD_LINE.findall(handle.read())
                if found:
                    return float(found[-1])
        raise RecordError(f"{os.path.join(base, name)}: no thd_db")
    raise RecordError(f"{base}: no run {wanted}")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def run_model(work, root, card, common_mode, amplitude, frequency, blocker, blocker_frequency,
              step, stop, start):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(work, "parameters.inc"), "w") as handle:
        handle.write(card)
    with open(os.path.join(work, "signal.inc"), "w") as handle:
        handle.write(f".param vcm = {common_mode} amplitude = {amplitude} frequency = {frequency}\n")
        handle.write(f".param blocker = {blocker} blocker_frequency = {blocker_frequency}\n")
        handle.write(f".tran {step} {stop} {start} {step}\n")
    run_deck(os.path.join(root, "bench", "model", "model_tran.sp"), work, root, "model_tran.sp")
    time, (out,) = read_wrdata(os.path.join(work, "tran.txt"), 1)
    return time, out


def model_thd(work, root, card, common_mode, amplitude_mv):
    time, out = run_model(work, root, card, common_mode, amplitude_mv * 1e-3, TONE_HZ, 0, 1,
                          0.2e-6, 6e-3, 2e-3)
    return thd_db(time, out, TONE_HZ)


def sampled_spectrum(work, root, card):
    """Output sampled at 80 kS/s, in dB of the tone, against frequency."""
    tone = TONE_BIN * SAMPLE_RATE / SAMPLES
    blocker = BLOCKER_BIN * SAMPLE_RATE / SAMPLES
    record = SAMPLES / SAMPLE_RATE
    time, out = run_model(work, root, card, 0.33, TONE_MV * 1e-3, tone, BLOCKER_MV * 1e-3, blocker,
                          0.2e-6, SETTLE + record, SETTLE - 20e-6)
    instants = SETTLE + np.arange(SAMPLES) / SAMPLE_RATE
    if time[0] > instants[0] + 1e-9 or time[-1] < instants[-1] - 1e-9:
        raise RecordError(f"{work}: transient does not cover the record")
    samples = np.interp(instants, time, out)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / SAMPLES * 2
    tone_level = spectrum[TONE_BIN]
    if tone_level <= 0:
        raise RecordError(f"{work}: no tone in the record")
    level_db = 20 * np.log10(np.maximum(spectrum, 1e-15) / tone_level)
    frequency = np.arange(len(spectrum)) * SAMPLE_RATE / SAMPLES
    alias_bin = SAMPLES - BLOCKER_BIN
    harmonics = [(k * TONE_BIN) % SAMPLES for k in range(2, 10)]
    harmonics = [min(h, SAMPLES - h) for h in harmonics]
    thd = 10 * np.log10(np.sum(spectrum[harmonics] ** 2)) - 20 * np.log10(tone_level)
    # the blocker's alias, referred to the blocker's own level at the input
    alias_db = 20 * np.log10(spectrum[alias_bin] / (BLOCKER_MV * 1e-3))
    return frequency, level_db, float(thd), float(alias_db), tone, blocker


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_thd(path, curves, compared):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    figure.suptitle("boslf THD against input amplitude", fontsize=10)
    for corner in CORNERS:
        line, = axes.plot(AMPLITUDES_MV, curves[corner], marker="o", markersize=3,
                          label=f"model, {corner}")
        transistor = [compared[(corner, mode)][1] for mode in COMMON_MODES]
        axes.plot([COMPARED_MV] * len(COMMON_MODES), transistor, linestyle="none", marker="x",
                  color=line.get_color())
    axes.axhline(-40, color="black", linewidth=0.8, linestyle="--", label="limit, 60 mV")
    axes.set_xlabel("input amplitude at 1 kHz (mV peak)")
    axes.set_ylabel("THD at out (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, "Generated by boslf.model_records: Verilog-A model fitted at each corner "
                "(lines), extracted core with\nthe thd bench at 0.28, 0.33 and 0.38 V common mode (x).",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_spectrum(path, frequency, level_db, tone, blocker):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    figure.suptitle("boslf output sampled at 80 kS/s", fontsize=10)
    axes.plot(frequency / 1e3, np.maximum(level_db, -160), linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB of the tone")
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"Generated by boslf.model_records: Verilog-A model at tt, {TONE_MV} mV at "
                f"{tone:.1f} Hz and {BLOCKER_MV} mV at {blocker / 1e3:.2f} kHz,\n"
                f"{SAMPLES} samples at 80 kS/s, no window (coherent).", fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def records(records_dir, root, plots):
    work = os.path.join(records_dir, "runs")
    if os.path.isdir(work):
        shutil.rmtree(work)
    rows = []
    curves = {}
    compared = {}
    spectra = {}
    for corner in CORNERS:
        card = model_card(records_dir, corner)
        curves[corner] = []
        for amplitude in AMPLITUDES_MV:
            value = model_thd(os.path.join(work, f"{corner}_{amplitude}mv"), root, card, 0.33, amplitude)
            curves[corner].append(value)
            rows.append(("thd_amplitude", corner, 0.33, amplitude, value, ""))
        for mode in COMMON_MODES:
            model = model_thd(os.path.join(work, f"{corner}_cm{mode}"), root, card, mode, COMPARED_MV)
            transistor = transistor_thd(records_dir, corner, mode)
            compared[(corner, mode)] = (model, transistor)
            rows.append(("thd_compared", corner, mode, COMPARED_MV, model, transistor))
        spectra[corner] = sampled_spectrum(os.path.join(work, f"{corner}_spectrum"), root, card)
        _, _, thd, alias, _, _ = spectra[corner]
        rows.append(("spectrum_thd", corner, 0.33, TONE_MV, thd, ""))
        rows.append(("spectrum_alias", corner, 0.33, BLOCKER_MV, alias, ""))

    with open(os.path.join(records_dir, "model_records.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["record", "corner", "vcm_v", "amplitude_mv", "model_db", "transistor_db"])
        for row in rows:
            writer.writerow([row[0], row[1], row[2], row[3], f"{row[4]:.2f}",
                             "" if row[5] == "" else f"{row[5]:.2f}"])

    print("THD against amplitude at 1 kHz, 0.33 V common mode, model (dB)")
    print("amplitude_mv " + " ".join(f"{corner:>8}" for corner in CORNERS))
    for index, amplitude in enumerate(AMPLITUDES_MV):
        print(f"{amplitude:12d} " + " ".join(f"{curves[c][index]:8.2f}" for c in CORNERS))
    print(f"THD at {COMPARED_MV} mV, model against the thd bench on the extracted core (dB)")
    print("corner   vcm_v    model  transistor  difference")
    for corner in CORNERS:
        for mode in COMMON_MODES:
            model, transistor = compared[(corner, mode)]
            print(f"{corner:6} {mode:7.2f} {model:8.2f} {transistor:11.2f} {model - transistor:11.2f}")
    print("Sampled record at 80 kS/s, model (dB)")
    print("corner   thd_db   blocker_alias_db")
    for corner in CORNERS:
        _, _, thd, alias, _, _ = spectra[corner]
        print(f"{corner:6} {thd:8.2f} {alias:16.2f}")

    if plots:
        plot_thd(os.path.join(plots, "boslf_thd_amplitude.png"), curves, compared)
        frequency, level, _, _, tone, blocker = spectra["tt"]
        plot_spectrum(os.path.join(plots, "boslf_spectrum.png"), frequency, level, tone, blocker)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m boslf.model_records RECORDS [PLOTS]", file=sys.stderr)
        return 2
    plots = arguments[1] if len(arguments) == 2 else None
    try:
        records(os.path.abspath(arguments[0]), os.getcwd(), plots)
    except (RecordError, FitError, MeasureError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
