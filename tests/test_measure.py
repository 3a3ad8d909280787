# ----------------------------------------------------------------------------
# test_measure.py  THD and sampled gain on known signals
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from boslf import measure


def sine_with_harmonics(levels_db, periods=5, points=4000, jitter=False):
    time = np.linspace(0, periods * 1e-3, points)
    if jitter:
        time = np.sort(np.concatenate([time[:1], time[1:-1] + 1e-8 * np.sin(np.arange(points - 2)), time[-1:]]))
    values = 0.3 + 0.06 * np.sin(2 * np.pi * 1e3 * time)
    for order, level in levels_db.items():
        values += 0.06 * 10 ** (level / 20) * np.sin(2 * np.pi * order * 1e3 * time + 0.4)
    return time, values


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

def test_thd_of_known_third_harmonic():
    time, values = sine_with_harmonics({3: -50.0})
    assert measure.thd_db(time, values, 1e3) == pytest.approx(-50.0, abs=0.05)


def test_thd_sums_harmonics_by_power():
    time, values = sine_with_harmonics({2: -50.0, 3: -50.0})
    assert measure.thd_db(time, values, 1e3) == pytest.approx(-50.0 + 10 * np.log10(2), abs=0.05)


def test_thd_catches_factor_of_two():
    time, values = sine_with_harmonics({3: -40.0})
    fundamental = 0.06 * np.sin(2 * np.pi * 1e3 * time)
    harmonic = values - 0.3 - fundamental
    assert measure.thd_db(time, 2 * fundamental + harmonic, 1e3) == pytest.approx(-46.02, abs=0.05)


def test_thd_with_uneven_time_step():
    time, values = sine_with_harmonics({3: -60.0}, jitter=True)
    assert measure.thd_db(time, values, 1e3) == pytest.approx(-60.0, abs=0.2)


def test_thd_refuses_short_or_broken_records():
    time, values = sine_with_harmonics({}, periods=1.5)
    with pytest.raises(measure.MeasureError, match="whole periods"):
        measure.thd_db(time, values, 1e3)
    time, values = sine_with_harmonics({})
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.thd_db(time, broken, 1e3)
    with pytest.raises(measure.MeasureError, match="increasing"):
        measure.thd_db(time[::-1], values, 1e3)


# ----------------------------------------------------------------------------
# Sampled gain
# ----------------------------------------------------------------------------

def sampler(gain, phase_deg, track_tau=0.3e-6, precharge=(0.8, 1.0)):
    """A held output that tracks gain * source from its reset level, then holds."""
    period, track = 12.5e-6, 6.25e-6
    time = np.arange(0, 4e-3, 0.05e-6)
    source = 0.33 + 0.06 * np.sin(2 * np.pi * 1e3 * time)
    target = 1.2 + gain * 0.06 * np.sin(2 * np.pi * 1e3 * time + np.radians(phase_deg))
    phase_in_period = np.mod(time, period)
    clock = np.where(phase_in_period < track, 1.8, 0.0)
    held = np.empty_like(time)
    for start in np.arange(0, time[-1], period):
        number = int(round(start / period))
        reset = precharge[number % 2]
        window = (time >= start) & (time < start + period)
        opening = start + track
        settled = 1 - np.exp(-(time[window] - start) / track_tau)
        tracking = reset + settled * (target[window] - reset)
        value_at_open = reset + (1 - np.exp(-track / track_tau)) * (np.interp(opening, time, target) - reset)
        held[window] = np.where(time[window] < opening, tracking,
                                np.where(time[window] < start + 9.5e-6, value_at_open, reset))
    return time, source, held, clock


SETTINGS = dict(frequency_hz=1e3, delay=1.5e-6, start=1.0e-3, threshold=0.9)


def test_unity_gain_is_zero_db():
    gain, phase, count = measure.sampled_gain(*sampler(1.0, 0.0), **SETTINGS)
    assert gain == pytest.approx(0.0, abs=0.01)
    assert phase == pytest.approx(0.0, abs=0.5)
    assert count >= 200


def test_half_gain_is_minus_six_db():
    gain, _, _ = measure.sampled_gain(*sampler(0.5, -15.0), **SETTINGS)
    assert gain == pytest.approx(-6.02, abs=0.02)


def test_sign_shows_in_phase():
    _, phase, _ = measure.sampled_gain(*sampler(1.0, 180.0), **SETTINGS)
    assert abs(phase) == pytest.approx(180.0, abs=0.5)
    _, phase, _ = measure.sampled_gain(*sampler(1.0, -20.0), **SETTINGS)
    assert phase == pytest.approx(-20.0, abs=0.5)


def test_incomplete_settling_lowers_gain():
    gain, _, _ = measure.sampled_gain(*sampler(1.0, 0.0, track_tau=6.25e-6 / np.log(2)), **SETTINGS)
    assert gain == pytest.approx(20 * np.log10(0.5), abs=0.1)


def test_wrong_edge_reads_the_reset_level():
    time, source, held, clock = sampler(1.0, 0.0, track_tau=1e-6)
    right, _, _ = measure.sampled_gain(time, source, held, clock, **SETTINGS)
    wrong, _, _ = measure.sampled_gain(time, source, held, 1.8 - clock, **SETTINGS)
    assert right == pytest.approx(0.0, abs=0.02)
    assert wrong < -1.5


def test_whole_periods_alone_are_fitted():
    time, source, held, clock = sampler(0.5, -15.0)
    gain, phase, count = measure.sampled_gain(time, source, held, clock, periods=1, **SETTINGS)
    assert count == 80
    assert gain == pytest.approx(-6.02, abs=0.02)
    assert phase == pytest.approx(-15.0, abs=0.5)
    _, _, count = measure.sampled_gain(time, source, held, clock, periods=2, **SETTINGS)
    assert count == 160


def test_record_short_of_its_periods_fails():
    time, source, held, clock = sampler(1.0, 0.0)
    keep = time < 1.9e-3
    with pytest.raises(measure.MeasureError, match="before the last period"):
        measure.sampled_gain(time[keep], source[keep], held[keep], clock[keep], periods=1, **SETTINGS)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "absent.txt"), 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-6 x 1e-6 2\n" * 10)
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(str(garbled), 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2 0 3\n" * 20)
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(str(short), 2)


def test_post_without_run_directory_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["thd"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert measure.main(["nothing"]) == 2


# ----------------------------------------------------------------------------
# Noise split
# ----------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(__file__), "cases")
with open(os.path.join(CASES, "noise_summary.txt")) as handle:
    NOISE_SUMMARY = handle.read()


def test_noise_split_by_block(tmp_path):
    path = tmp_path / "noise_split.txt"
    path.write_text(NOISE_SUMMARY)
    split, total = measure.noise_split(measure.read_noise_summary(str(path)))
    assert total == pytest.approx(50e-6)
    assert split["core"] == pytest.approx(30e-6)
    assert split["buffer"] == pytest.approx(40e-6)
    assert split["source"] == 0.0


def test_noise_split_must_add_up(tmp_path):
    path = tmp_path / "noise_split.txt"
    path.write_text(NOISE_SUMMARY.replace("onoise_total = 5.000000e-05", "onoise_total = 1.000000e-04"))
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.noise_split(measure.read_noise_summary(str(path)))


def test_noise_summary_garbled(tmp_path):
    path = tmp_path / "noise_split.txt"
    path.write_text("onoise_total = 5e-05\nsomething odd\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_noise_summary(str(path))
    path.write_text("inoise_total = 5e-05\n")
    with pytest.raises(measure.MeasureError, match="onoise_total"):
        measure.read_noise_summary(str(path))
