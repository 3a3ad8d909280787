# ----------------------------------------------------------------------------
# measure.py  THD, sampled gain and noise split for benches
# ----------------------------------------------------------------------------
"""Bench figures computed from files that ngspice writes in $SIGNOFF_DIR."""

import os
import sys

import numpy as np


# The held value is read 1.5 us into the conversion window, after the
# switch's charge injection has settled and before the next reset.
HOLD_READ_DELAY = 1.5e-6
FUNCTION_START = 1.2e-3
FUNCTION_PERIODS = 1


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Time and signal columns of an ngspice wrdata file (x y x y ... per row)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable table ({error})") from error
    if table.shape[0] < 8 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and at least 8 rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    time = table[:, 0]
    return time, [table[:, 2 * k + 1] for k in range(columns)]


def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 8:
        raise MeasureError("time and values must be equal one-dimensional arrays of 8 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, values


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def harmonic_amplitudes(time, values, fundamental_hz, harmonics=9, periods=None, points_per_period=256):
    """Amplitudes of the fundamental and its harmonics over the last whole periods.

    The waveform is resampled on a uniform grid of whole periods, so a
    transient with a variable time step needs no linearize.
    """
    time, values = _check_waveform(time, values)
    if not fundamental_hz > 0:
        raise MeasureError("fundamental must be positive")
    period = 1.0 / fundamental_hz
    available = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    count = available if periods is None else periods
    if count < 2 or count > available:
        raise MeasureError(f"need at least 2 whole periods, have {available}")
    points = count * points_per_period
    grid = time[-1] - count * period + np.arange(points) * (count * period / points)
    uniform = np.interp(grid, time, values)
    spectrum = np.fft.rfft(uniform) / points * 2
    bins = count * np.arange(1, harmonics + 1)
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few points for the harmonics asked")
    return np.abs(spectrum[bins])


def thd_db(time, values, fundamental_hz, harmonics=9, periods=None):
    amplitudes = harmonic_amplitudes(time, values, fundamental_hz, harmonics, periods)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


# ----------------------------------------------------------------------------
# Sampled gain
# ----------------------------------------------------------------------------

def falling_edges(time, clock, threshold):
    """Times where clock falls through threshold, interpolated."""
    time, clock = _check_waveform(time, clock)
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    c0, c1 = clock[index], clock[index + 1]
    return t0 + (c0 - threshold) * (t1 - t0) / (c0 - c1)


def sine_fit(times, samples, frequency_hz):
    """Amplitude and phase in degrees of a sine with offset, by least squares."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if len(times) < 6:
        raise MeasureError(f"need at least 6 samples, have {len(times)}")
    w = 2 * np.pi * frequency_hz
    basis = np.column_stack([np.sin(w * times), np.cos(w * times), np.ones_like(times)])
    (a, b, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(a, b)), float(np.degrees(np.arctan2(b, a)))


def sampled_gain(time, source, held, clock, frequency_hz, delay, start, threshold, periods=None):
    """Gain in dB and phase in degrees of the held samples against the source.

    Each sample is the held voltage a fixed delay after the sampling switch
    opens (clock falling), and the source is read at the opening instant.
    With periods given, only the samples of that many whole periods from
    start are fitted, and the record must reach their end.
    """
    time, held = _check_waveform(time, held)
    _, source = _check_waveform(time, source)
    edges = falling_edges(time, clock, threshold)
    edges = edges[(edges >= start) & (edges + delay <= time[-1])]
    if periods is not None:
        stop = start + periods / frequency_hz
        if time[-1] < stop * (1 - 1e-9):
            raise MeasureError(f"record ends at {time[-1]:.6g} s, before the last period ends at {stop:.6g} s")
        edges = edges[edges < stop]
    held_samples = np.interp(edges + delay, time, held)
    source_samples = np.interp(edges, time, source)
    amplitude_out, phase_out = sine_fit(edges, held_samples, frequency_hz)
    amplitude_in, phase_in = sine_fit(edges, source_samples, frequency_hz)
    if amplitude_in <= 0:
        raise MeasureError("no source signal")
    phase = (phase_out - phase_in + 180.0) % 360.0 - 180.0
    return float(20 * np.log10(amplitude_out / amplitude_in)), float(phase), len(edges)


# ----------------------------------------------------------------------------
# Noise split
# ----------------------------------------------------------------------------

BLOCKS = {"xcore": "core", "xbuffer": "buffer", "xbias": "bias", "xdac": "dac", "xrsource": "source"}


def read_noise_summary(path):
    """Each device's integrated output noise from ngspice's print of noise2."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, number = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
            try:
                values[name.strip()] = float(number)
            except ValueError as error:
                raise MeasureError(f"{path}: unparsed value in {line.strip()!r}") from error
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    return values


def block_of(device):
    """Block of a device path such as m.xdut.xcore.x1.xm1.msky130_fd_pr__pfet_01v8."""
    parts = device.split(".")
    if "xdut" in parts:
        index = parts.index("xdut")
        return BLOCKS.get(parts[index + 1] if index + 1 < len(parts) else "", "other")
    for part in parts:
        if part in BLOCKS:
            return BLOCKS[part]
    return "other"


def noise_split(values):
    """Root-sum-square output noise of each block, and the total.

    A device's total is the entry whose name heads its own components
    (onoise_total.DEVICE with onoise_total.DEVICE.id, .1overf, ...). ngspice
    joins the parts with '.' in a printed file and with '_' in its plots.
    """
    names = [name[len("onoise_total") + 1:] for name in values
             if name.startswith(("onoise_total.", "onoise_total_"))]
    heads = set()
    for name in names:
        for separator in "._":
            stem, found, _ = name.rpartition(separator)
            if found:
                heads.add(stem)
    devices = [name for name in names if name in heads]
    if not devices:
        raise MeasureError("no device contributions in the noise summary")
    squares = {}
    for device in devices:
        block = block_of(device)
        value = values.get("onoise_total." + device, values.get("onoise_total_" + device))
        squares[block] = squares.get(block, 0.0) + value ** 2
    total = values["onoise_total"]
    if not np.isclose(np.sqrt(sum(squares.values())), total, rtol=0.01):
        raise MeasureError("block shares do not add up to onoise_total")
    return {block: float(np.sqrt(square)) for block, square in squares.items()}, total


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

def _run_directory():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set")
    return directory


def post_thd():
    """thd.txt holds v(out) and v4 over whole periods of the 1 kHz input."""
    time, (out, node4) = read_wrdata(os.path.join(_run_directory(), "thd.txt"), 2)
    print(f"thd_db = {thd_db(time, out, 1e3):.2f}")
    print(f"thd_v4_db = {thd_db(time, node4, 1e3):.2f}")


def post_function():
    """function.txt holds the source, the held capacitor and the sampling clock."""
    time, (source, held, clock) = read_wrdata(os.path.join(_run_directory(), "function.txt"), 3)
    settings = dict(frequency_hz=1e3, delay=HOLD_READ_DELAY, start=FUNCTION_START,
                    threshold=0.5 * float(np.max(clock)), periods=FUNCTION_PERIODS)
    gain, phase, count = sampled_gain(time, source, held, clock, **settings)
    print(f"gain_1k_db = {gain:.3f}")
    print(f"phase_1k_deg = {phase:.2f}")
    print(f"samples_used = {count}")


def post_noise():
    """noise_split.txt is ngspice's print of the noise2 plot."""
    split, _ = noise_split(read_noise_summary(os.path.join(_run_directory(), "noise_split.txt")))
    for block in sorted(split):
        print(f"vn_{block}_uv = {split[block] * 1e6:.2f}")


def main(arguments):
    posts = {"thd": post_thd, "function": post_function, "noise": post_noise}
    if len(arguments) != 1 or arguments[0] not in posts:
        print(f"usage: python3 -m boslf.measure {'|'.join(posts)}", file=sys.stderr)
        return 2
    try:
        posts[arguments[0]]()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
