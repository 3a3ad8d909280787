# ----------------------------------------------------------------------------
# test_synthesis.py  leap-frog recursions, matching and sizing
# ----------------------------------------------------------------------------
import numpy as np
import pytest
from scipy import signal

from boslf import synthesis


def explicit_denominator(t1, t2, t3, t4):
    return np.array([t1 * t2 * t3 * t4, t1 * t2 * t3, t1 * t2 + t1 * t4 + t3 * t4, t1 + t3, 1.0])


# ----------------------------------------------------------------------------
# Recursions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("taus", [(2.0, 3.0, 5.0, 7.0), (7.0, 5.0, 3.0, 2.0), (0.1, 4.0, 0.3, 9.0)])
def test_both_recursions_rebuild_equation_19(taus):
    expected = explicit_denominator(*taus)
    assert np.allclose(synthesis.denominator_from_h(taus), expected)
    assert np.allclose(synthesis.denominator_from_g(taus), expected)


@pytest.mark.parametrize("taus", [(2.0, 3.0, 5.0, 7.0), (0.5, 0.25, 4.0, 1.5)])
def test_chosen_taus_are_recovered(taus):
    recovered = synthesis.leapfrog_taus(synthesis.denominator_from_h(taus))
    assert np.allclose(recovered, taus)


def test_h_and_g_satisfy_equation_8():
    taus = (1.3, 2.1, 0.7, 0.4)
    nh = synthesis.nh_polynomials(taus)
    ng = synthesis.ng_polynomials(taus)
    d = synthesis.denominator_from_h(taus)
    for j in range(1, 4):
        assert np.allclose(np.polyadd(np.polymul(ng[j], nh[j - 1]), np.polymul(ng[j - 1], nh[j])), d)


@pytest.mark.parametrize("bad", [(1.0, 0.0, 1.0, 1.0), (1.0, 1.0, -2.0, 1.0), (1.0, np.nan, 1.0, 1.0)])
def test_non_positive_tau_is_rejected(bad):
    with pytest.raises(ValueError, match="positive"):
        synthesis.denominator_from_h(bad)
    with pytest.raises(ValueError, match="positive"):
        synthesis.size_capacitors(bad, 1e-6, [0, 0, 0, 0])


def test_unreachable_coefficients_are_rejected():
    # B1 = tau3 leaves tau1 at zero
    with pytest.raises(ValueError, match="positive"):
        synthesis.leapfrog_taus([1.0, 1.0, 2.0, 1.0, 1.0])


# ----------------------------------------------------------------------------
# Butterworth
# ----------------------------------------------------------------------------

def test_normalised_taus_match_scipy_butterworth():
    taus = synthesis.leapfrog_taus(synthesis.butterworth_coefficients())
    assert np.allclose(taus, [1.5307, 1.5772, 1.0824, 0.3827], atol=1e-4)

    # independent check: the rebuilt response against scipy's own
    frequencies = np.logspace(-1, 1, 50)
    b, a = signal.butter(4, 1.0, analog=True)
    _, reference = signal.freqs(b, a, worN=frequencies)
    rebuilt = 1 / np.polyval(synthesis.denominator_from_h(taus), 1j * frequencies)
    assert np.allclose(np.abs(rebuilt), np.abs(reference), rtol=1e-4)


def test_cutoff_of_10khz_design():
    taus = synthesis.butterworth_taus(10e3)
    assert synthesis.cutoff_3db(taus) == pytest.approx(10e3, rel=1e-3)
    assert synthesis.cutoff_3db(taus * 2) == pytest.approx(5e3, rel=1e-3)


def test_node_peaks_and_swings():
    taus = synthesis.butterworth_taus(10e3)
    frequencies = np.logspace(2, 5, 3001)
    peaks = synthesis.node_gains(taus, frequencies).max(axis=1)
    assert np.allclose(peaks, [1.145, 1.069, 1.018, 1.000], atol=2e-3)
    swings = synthesis.differential_swings(taus, 1e3, 60e-3)
    assert np.allclose(swings * 1e3, [9.2, 9.5, 6.5, 2.3], atol=0.05)


def test_last_noise_transfer_is_the_filter():
    taus = synthesis.butterworth_taus(10e3)
    frequencies = [1e3, 1e4]
    assert np.allclose(synthesis.noise_transfers(taus, frequencies)[0],
                       synthesis.node_gains(taus, frequencies)[3])


def test_output_noise_scales_with_gm():
    taus = synthesis.butterworth_taus(10e3)
    total, shares = synthesis.output_noise(taus, 1e-6)
    assert total == pytest.approx(54.4e-6, rel=0.01)
    assert np.sqrt(np.sum(shares ** 2)) == pytest.approx(total)
    half, _ = synthesis.output_noise(taus, 0.5e-6)
    assert half / total == pytest.approx(np.sqrt(2), rel=1e-6)


# ----------------------------------------------------------------------------
# Budgets and sizing
# ----------------------------------------------------------------------------

def test_uniform_spread_moves_cutoff_one_for_one():
    taus = synthesis.butterworth_taus(10e3)
    assert np.sum(synthesis.cutoff_sensitivities(taus)) == pytest.approx(-1.0, abs=0.01)
    rows = synthesis.error_split(taus, [synthesis.Spread("gm spread", 0.05, 0.0)], samples=1)
    assert rows[0]["cutoff_uniform_pct"] == pytest.approx(100 * (1 - 1 / 1.05), rel=1e-6)
    assert rows[0]["passband_99pct_db"] == 0.0


def test_capacitors_less_parasitics():
    taus = synthesis.butterworth_taus(10e3)
    mim = synthesis.size_capacitors(taus, 1e-6, [0.6e-12, 0.6e-12, 0.6e-12, 0.9e-12])
    assert np.allclose(mim * 1e12, [23.76, 24.50, 16.63, 5.19], atol=0.01)
    mim, units, rest = synthesis.size_capacitors(taus, 1e-6, [0, 0, 0, 0], unit_farad=1e-12)
    assert units.tolist() == [24, 25, 17, 6]
    assert np.all(rest < 1e-12)


def test_parasitic_larger_than_node_is_rejected():
    taus = synthesis.butterworth_taus(10e3)
    with pytest.raises(ValueError, match="parasitic"):
        synthesis.size_capacitors(taus, 1e-6, [0, 0, 0, 7e-12])
    with pytest.raises(ValueError, match="one non-negative"):
        synthesis.size_capacitors(taus, 1e-6, [0, 0, 0])
