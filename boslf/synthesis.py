# ----------------------------------------------------------------------------
# synthesis.py  leap-frog time constants, node gains and budgets
# ----------------------------------------------------------------------------
"""Fourth-order leap-frog OTA-C synthesis by coefficient matching.

Follows "Synthesis of Leap-Frog Multiple-Loop Feedback OTA-C Filters" (Sun),
section II.A for the N_H and N_G recursions and section II.B for the n = 4
design formulas. Polynomials are numpy coefficient arrays, highest power first.
"""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial as P
from scipy import signal

BOLTZMANN = 1.380649e-23
ORDER = 4


# ----------------------------------------------------------------------------
# Polynomials
# ----------------------------------------------------------------------------

def _ascending(coefficients):
    return np.asarray(coefficients, dtype=float)[::-1]


def _descending(coefficients):
    return np.trim_zeros(np.asarray(coefficients, dtype=float)[::-1], "f")


def _times_s(tau, poly):
    """tau * s * poly, both ascending."""
    return P.polymulx(tau * poly)


def _check_taus(taus):
    taus = np.asarray(taus, dtype=float)
    if taus.ndim != 1 or len(taus) < 2:
        raise ValueError("need at least two time constants")
    if not np.all(np.isfinite(taus)) or np.any(taus <= 0):
        raise ValueError(f"every time constant must be positive and finite, got {taus.tolist()}")
    return taus


def nh_polynomials(taus):
    """N_H1 .. N_Hn by the backward recursion, equation (3)."""
    taus = _check_taus(taus)
    n = len(taus)
    nh = [None] * (n + 1)
    nh[n] = np.array([1.0])
    nh[n - 1] = np.array([1.0, taus[n - 1]])
    for j in range(n - 2, 0, -1):
        nh[j] = P.polyadd(_times_s(taus[j], nh[j + 1]), nh[j + 2])
    return [_descending(nh[j]) for j in range(1, n + 1)]


def ng_polynomials(taus):
    """N_G1 .. N_Gn by the forward recursion, equation (6)."""
    taus = _check_taus(taus)
    n = len(taus)
    ng = [None] * (n + 1)
    ng[1] = np.array([1.0])
    ng[2] = np.array([0.0, taus[0]])
    for j in range(3, n + 1):
        ng[j] = P.polyadd(_times_s(taus[j - 2], ng[j - 1]), ng[j - 2])
    return [_descending(ng[j]) for j in range(1, n + 1)]


def denominator_from_h(taus):
    """D(s) = tau1 s N_H1 + N_H2, equation (4)."""
    taus = _check_taus(taus)
    nh = [_ascending(p) for p in nh_polynomials(taus)]
    return _descending(P.polyadd(_times_s(taus[0], nh[0]), nh[1]))


def denominator_from_g(taus):
    """D(s) = (tau_n s + 1) N_Gn + N_G(n-1), equation (7)."""
    taus = _check_taus(taus)
    ng = [_ascending(p) for p in ng_polynomials(taus)]
    return _descending(P.polyadd(P.polymul([1.0, taus[-1]], ng[-1]), ng[-2]))


# ----------------------------------------------------------------------------
# Coefficient matching
# ----------------------------------------------------------------------------

def butterworth_coefficients(order=ORDER):
    """B_n .. B_1, 1 of the unit-cutoff Butterworth denominator."""
    _, denominator = signal.butter(order, 1.0, analog=True)
    return np.asarray(denominator, dtype=float) / denominator[-1]


def leapfrog_taus(denominator):
    """tau1 .. tau4 from B4 s^4 + B3 s^3 + B2 s^2 + B1 s + 1, equation (24)."""
    coefficients = np.asarray(denominator, dtype=float)
    if coefficients.shape != (ORDER + 1,) or not np.isclose(coefficients[-1], 1.0):
        raise ValueError("need five coefficients B4 B3 B2 B1 1, constant term normalised to 1")
    b4, b3, b2, b1, _ = coefficients
    tau4 = b4 / b3
    rest = b2 - b1 * tau4
    tau3 = b3 / rest if rest > 0 else -1.0
    tau1 = b1 - tau3
    tau2 = rest / tau1 if tau1 > 0 else -1.0
    return _check_taus([tau1, tau2, tau3, tau4])


def butterworth_taus(cutoff_hz):
    """Time constants in seconds for a Butterworth cutoff of cutoff_hz."""
    if not cutoff_hz > 0:
        raise ValueError("cutoff must be positive")
    return leapfrog_taus(butterworth_coefficients()) / (2 * np.pi * cutoff_hz)


# ----------------------------------------------------------------------------
# Node gains and noise transfers
# ----------------------------------------------------------------------------

def node_gains(taus, frequencies_hz):
    """|H_j(j w)|, input to integrator j's output, rows j = 1..n."""
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    denominator = np.polyval(denominator_from_h(taus), s)
    return np.array([np.abs(np.polyval(p, s) / denominator) for p in nh_polynomials(taus)])


def noise_transfers(taus, frequencies_hz):
    """|G_j(j w)|, input of OTA j to the filter output, rows j = 1..n."""
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)
    denominator = np.polyval(denominator_from_g(taus), s)
    return np.array([np.abs(np.polyval(p, s) / denominator) for p in ng_polynomials(taus)])


def cutoff_3db(taus):
    """-3 dB frequency of 1/D(s), in Hz, for taus in seconds."""
    frequencies = np.logspace(0, 7, 20001)
    gain = np.abs(1.0 / np.polyval(denominator_from_h(taus), 2j * np.pi * frequencies))
    below = np.nonzero(gain < 10 ** (-3 / 20))[0]
    if len(below) == 0:
        raise ValueError("no -3 dB point below 10 MHz")
    k = below[0]
    return float(np.interp(-3, 20 * np.log10(gain[[k, k - 1]]), frequencies[[k, k - 1]]))


def differential_swings(taus, frequency_hz, amplitude):
    """Peak differential input of each OTA, tau_j w |V_j|, for an input sine."""
    gains = node_gains(taus, [frequency_hz])[:, 0]
    return np.asarray(taus) * 2 * np.pi * frequency_hz * gains * amplitude


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def output_noise(taus, gm, excess=4.0, temperature_k=300.0, band_hz=(10.0, 20e3), points=4000):
    """Integrated output noise in V rms from OTA input noise 4 k T xi / Gm.

    Returns the total and each OTA's share, as rms values.
    """
    if not gm > 0:
        raise ValueError("Gm must be positive")
    frequencies = np.logspace(np.log10(band_hz[0]), np.log10(band_hz[1]), points)
    density = 4 * BOLTZMANN * temperature_k * excess / gm
    shares = np.array([np.sqrt(np.trapezoid(g ** 2 * density, frequencies))
                       for g in noise_transfers(taus, frequencies)])
    return float(np.sqrt(np.sum(shares ** 2))), shares


# ----------------------------------------------------------------------------
# Error split and capacitor sizing
# ----------------------------------------------------------------------------

@dataclass
class Spread:
    """One cause of error: a uniform part and a node-to-node (random) part, in relative units."""

    name: str
    uniform: float
    random: float


def cutoff_sensitivities(taus, step=1e-3):
    """d ln f3dB / d ln tau_j for each node."""
    reference = cutoff_3db(taus)
    result = []
    for j in range(len(taus)):
        moved = np.array(taus, dtype=float)
        moved[j] *= 1 + step
        result.append(np.log(cutoff_3db(moved) / reference) / np.log(1 + step))
    return np.array(result)


def passband_deviation_db(taus, nominal_taus, edge_hz):
    """Largest |H| deviation in dB from the nominal response up to edge_hz."""
    frequencies = np.linspace(1.0, edge_hz, 400)
    s = 2j * np.pi * frequencies
    actual = 20 * np.log10(np.abs(1 / np.polyval(denominator_from_h(taus), s)))
    ideal = 20 * np.log10(np.abs(1 / np.polyval(denominator_from_h(nominal_taus), s)))
    return float(np.max(np.abs(actual - ideal)))


def error_split(taus, spreads, edge_hz=5e3, gm=1.0e-6, seed=1, samples=400):
    """Cutoff, passband and noise error of each spread, 3 sigma where random.

    A uniform spread moves every tau together and so shifts the cutoff one for
    one; a random spread moves the nodes apart and shapes the passband. Noise
    follows 1/sqrt(Gm), so only the Gm part of a spread moves it.
    """
    taus = _check_taus(taus)
    generator = np.random.default_rng(seed)
    reference = cutoff_3db(taus)
    reference_noise, _ = output_noise(taus, gm)
    rows = []
    for spread in spreads:
        shift = np.abs(1 / (1 + spread.uniform) - 1)
        cutoffs, deviations = [], []
        for _ in range(samples if spread.random > 0 else 1):
            moved = taus * (1 + spread.random * generator.standard_normal(len(taus)))
            cutoffs.append(cutoff_3db(moved) / reference - 1)
            deviations.append(passband_deviation_db(moved, taus, edge_hz))
        noise = 0.0
        if spread.name.startswith("gm"):
            noise = output_noise(taus, gm * (1 - spread.uniform))[0] / reference_noise - 1
        rows.append({
            "cause": spread.name,
            "cutoff_uniform_pct": 100 * shift,
            "cutoff_random_3sigma_pct": 300 * float(np.std(cutoffs)),
            "passband_99pct_db": float(np.percentile(deviations, 99)),
            "noise_pct": 100 * noise,
        })
    return rows


def size_capacitors(taus, gm, parasitics, unit_farad=None):
    """Grounded MIM capacitance of each node, tau_j Gm less its parasitic.

    With unit_farad, also the number of whole units and the remainder.
    """
    taus = _check_taus(taus)
    parasitics = np.asarray(parasitics, dtype=float)
    if not gm > 0:
        raise ValueError("Gm must be positive")
    if parasitics.shape != taus.shape or np.any(parasitics < 0):
        raise ValueError("need one non-negative parasitic capacitance a node")
    mim = taus * gm - parasitics
    if np.any(mim <= 0):
        raise ValueError(f"parasitic exceeds the integrating capacitance: {mim.tolist()}")
    if unit_farad is None:
        return mim
    units = np.floor(mim / unit_farad).astype(int)
    return mim, units, mim - units * unit_farad


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main():
    cutoff = 10e3
    gm = 1.0e-6
    taus = butterworth_taus(cutoff)
    frequencies = np.logspace(2, 5, 3001)
    gains = node_gains(taus, frequencies)
    total, shares = output_noise(taus, gm)
    swings = differential_swings(taus, 1e3, 60e-3)

    print(f"{'node':>4} {'tau_norm':>9} {'tau_us':>8} {'C_pF':>7} {'peak':>6} {'at_kHz':>7} {'vdiff_mV':>9} {'noise_uV':>9}")
    for j in range(ORDER):
        k = int(np.argmax(gains[j]))
        print(f"{j + 1:>4} {taus[j] * 2 * np.pi * cutoff:9.4f} {taus[j] * 1e6:8.2f} {taus[j] * gm * 1e12:7.2f} "
              f"{gains[j, k]:6.3f} {frequencies[k] / 1e3:7.2f} {swings[j] * 1e3:9.2f} {shares[j] * 1e6:9.1f}")
    print(f"output noise, xi = 4, Gm = {gm * 1e6:.1f} uS: {total * 1e6:.1f} uV rms")

    spreads = [Spread("gm trim residual", 0.017, 0.0), Spread("gm temperature", 0.023, 0.0),
               Spread("gm mismatch", 0.0, 0.01), Spread("MIM mismatch", 0.0, 0.002),
               Spread("parasitic estimate", 0.005, 0.005)]
    print(f"{'cause':<20} {'cutoff_%':>9} {'cutoff_3s_%':>12} {'passband_dB':>12} {'noise_%':>8}")
    for row in error_split(taus, spreads):
        print(f"{row['cause']:<20} {row['cutoff_uniform_pct']:9.2f} {row['cutoff_random_3sigma_pct']:12.2f} "
              f"{row['passband_99pct_db']:12.3f} {row['noise_pct']:8.2f}")


if __name__ == "__main__":
    main()
