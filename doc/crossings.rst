===============
boslf crossings
===============

The sign-off corners pair slow transistors with high R and C, low supply and
0 C, and fast transistors with low R and C, high supply and 70 C. The corners
below cross those pairings. Each was run once outside CI with
``make crossings`` (``bench/crossings.toml``, benches ac, noise, thd, supply,
startup, stability, buffer and range) and ``make trim-mismatch``. Every figure
is from the schematic, with the code chosen at 27 C and 1.8 V for the corner's
process and held at the corner.

1. Corners
==========

The crossed corners are defined in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - R and C
     - Supply (V)
     - Temperature (C)
   * - slow_hot
     - ss
     - high
     - 1.62
     - 70
   * - fast_cold
     - ff
     - low
     - 1.98
     - 0
   * - fast_hot_low
     - ff
     - low
     - 1.62
     - 70
   * - slow_low_rc
     - ss
     - low
     - 1.62
     - 0
   * - fast_high_rc
     - ff
     - high
     - 1.98
     - 70

2. Results
==========

The main figures are given below. A figure marked (miss) fails its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_low_rc
     - fast_high_rc
   * - Code
     - 15
     - 0
     - 0
     - 0
     - 15
   * - -3 dB frequency (kHz)
     - 9.775
     - 10.359
     - 9.845
     - 10.588 (miss)
     - 9.516
   * - Same, range over 10 mismatch samples (kHz)
     - 9.58 to 9.91
     - 10.11 to 10.65
     - 9.64 to 10.08
     - 10.22 to 10.89
     - 9.33 to 9.65
   * - Attenuation at 40 kHz (dB)
     - 49.8
     - 48.7
     - 50.8
     - 47.9
     - 50.7
   * - Output noise (uV rms)
     - 103.9
     - 93.5
     - 104.4
     - 93.0
     - 104.5
   * - THD at 0.33 V, 0.28 V common mode (dB)
     - -56.2, -47.0
     - -67.7, -63.6
     - -63.7, -58.9
     - -68.1, -63.7
     - -56.2, -47.2
   * - Supply current (uA)
     - 1.56
     - 1.12
     - 1.14
     - 1.13
     - 1.53
   * - Settling after a 1 us ramp (us)
     - 344
     - 206
     - 216
     - 236
     - 299
   * - Buffer, integrator phase margin (deg)
     - 53.2, 89.2
     - 47.9, 88.8
     - 51.5, 88.8
     - 50.4, 88.7
     - 51.1, 89.3
   * - Smallest DC gain over the input range
     - 0.922 (miss)
     - 0.973
     - 0.966
     - 0.974
     - 0.922 (miss)

3. Findings
===========

The cutoff moves with temperature by +0.9% at 0 C and -2.1% at 70 C against
27 C at tt (``trim`` bench with ``--at temp=0,70``), 3.0% over the range
against the 2.3% of the plan.

The untrimmed cutoff at slow_low_rc is 13.52 kHz at 27 C and 1.8 V
(``signoff sim bench/crossings.toml trim --corner slow_low_rc``), above the
13.09 kHz of the fast corner, because the transistors move the cutoff as well
as R and C. The search then stops at code 0, the lowest it has, and the cold
end reads 10.59 kHz. The spread that the trim must cover is therefore wider
than the kit's R x C spread, and the trim range and the cutoff's temperature
coefficient must both be reworked when the corners are closed.

At code 15 and 70 C with high R, the mirror under each OTA's output runs out of
drain voltage at the bottom of the input range, and the DC gain at 0.21 V falls
to 0.922. A copy of the ``range`` deck at slow_hot, with an operating point at
0.21 V added, reads a V_DS of 0.124 V to 0.135 V on the mirror output devices
of OTA1, OTA2 and OTA4, against about 4 UT (0.118 V) at 70 C. THD at 0.28 V
common mode is then -47 dB, still inside the -40 dB limit.

Over 30 fixed-seed mismatch samples at tt (``make trim-mismatch``), the
largest step between adjacent codes ranges from 3.29% to 3.54%, and 4 of the
30 samples step more than 3.5%. The nominal largest step is 3.42%, so the
budget leaves about one sigma (0.064%) of margin.
