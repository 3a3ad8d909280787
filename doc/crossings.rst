===============
boslf crossings
===============

The sign-off corners pair slow transistors with high R and C, low supply and
0 C, and fast transistors with low R and C, high supply and 70 C. The runs
below cross those pairings, sweep every process and R/C combination, and draw
fixed-seed mismatch samples where the trim has no room left. None of them is
part of CI. Sections 1 to 5 were run on the design before the bias, trim DAC
and buffer were drawn and before the OTA tails and the DAC diode were
enlarged, and have not been rerun since (listed in ``signoff/pending``).
Section 6 holds the runs made on the drawn leaves. In sections 1 to 5 every
figure comes from ``signoff sim`` with the core simulated on its extraction
from the drawn layout and the bias, trim DAC and buffer as schematics, except where a block bench (``ota``, ``dac``, ``bias``) names its
own schematic. The code is chosen at 27 C and 1.8 V for the corner's process
and held at the corner.

1. Untrimmed spread
===================

``make spread`` runs the ``trim`` bench (``bench/spread.toml``) at 1.8 V for
every process section against every R/C section, at 0 C, 27 C and 70 C. The
untrimmed cutoff at code 8 and 27 C is given below in kHz.

.. list-table::
   :header-rows: 1

   * - Process
     - R and C typical
     - R and C high
     - R and C low
   * - tt
     - 9.952
     - 7.803
     - 13.171
   * - ss
     - 10.097
     - 7.917
     - 13.362
   * - ff
     - 9.808
     - 7.690
     - 12.977

The whole spread at 27 C is 13.362/7.690 = 1.738, from ss with low R and C to
ff with high R and C. The R and C sections give 1.688 at tt (13.171/7.803) and
the process sections 1.029 (10.097/9.808), which holds the kit's own -1.6%
and +1.6% shift of res_high_po in ss and ff.

The cutoff's temperature drift with the code held is given below in percent
against 27 C, for 0 C and 70 C, with the code chosen at 27 C.

.. list-table::
   :header-rows: 1

   * - Process
     - Typical
     - High R and C (code 15)
     - Low R and C (code 0)
   * - tt
     - -0.66, -0.30 (code 8)
     - -0.61, -0.28
     - -0.43, -0.57
   * - ss
     - -0.63, -0.28 (code 8)
     - -0.59, -0.28
     - -0.40, -0.55
   * - ff
     - -0.67, -0.27 (code 9)
     - -0.61, -0.29
     - -0.44, -0.56

The drift was +0.9% and -2.1% in the first circuit and -0.11% to -0.97% on
the design before the bias, trim DAC and buffer were drawn. The bias pair
runs at W/L 260/1 and 100 nA, deep in weak inversion, so x = gm R/2 rises
with temperature and offsets most of the resistor's 3.7%. The cutoff sags
towards both ends of the range, by up to 0.67% at 0 C and code 8 or 9 and
0.57% at 70 C and code 0, which still misses the 0.5% aimed for. The three
attempts are recorded in ``doc/failures.rst`` (8.1, 8.2 and 8.7).

2. Trim window
==============

The trim DAC steers three ways, (A + 1.2 c)/(B + 15 - c) with A = 57.5 and
B = 14, so the steps are equal to within 2% after the OTA's 1/(1 + x)
compression. The span g15/g0 is 1.626 at tt and the largest step 3.34% to
3.37% at every process corner (``trim`` bench). The capacitors are sized on
the extracted wiring so that the window is centred on the two far crossings
(ss with low R and C at 1.98 V and ff with high R and C at 1.62 V).

Over 30 fixed-seed mismatch samples at tt (``make trim-mismatch``), the
largest step between adjacent codes ranges from 3.265% to 3.402% (sigma
0.037), so every sample holds the 3.5% limit. The first circuit had 4 of 30
samples over it.

3. Crossed corners
==================

``make crossings`` runs the benches ac, trim, noise, thd, supply, startup,
stability, buffer, range, ota, bias and dac at the crossed corners defined in
``bench/crossings.toml`` and given below.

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
   * - slow_low_rc_high
     - ss
     - low
     - 1.98
     - 0
   * - fast_high_rc_low
     - ff
     - high
     - 1.62
     - 70

Every bench at every crossed corner met every row, its own rows included. The
main figures are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - -3 dB (kHz)
     - 10 samples (kHz)
     - Noise (uV)
     - THD, 0.33 V and 0.28 V (dB)
     - Supply (uA)
     - Start-up, 1 us ramp (us)
     - Buffer PM (deg)
     - Range gain
   * - slow_hot
     - 15
     - 9.903
     - 9.827 to 9.944
     - 86.8
     - -60.9, -55.0
     - 1.80
     - 442
     - 52.9
     - 0.955
   * - fast_cold
     - 0
     - 10.086
     - 9.934 to 10.172
     - 81.7
     - -66.1, -63.1
     - 1.35
     - 278
     - 48.2
     - 0.968
   * - fast_hot_low
     - 0
     - 9.922
     - 9.792 to 9.997
     - 89.2
     - -63.7, -60.1
     - 1.44
     - 292
     - 51.2
     - 0.964
   * - slow_low_rc
     - 0
     - 10.294
     - 10.136 to 10.381
     - 81.6
     - -66.4, -63.3
     - 1.36
     - 355
     - 50.7
     - 0.969
   * - fast_high_rc
     - 15
     - 9.648
     - 9.575 to 9.687
     - 87.1
     - -60.8, -54.9
     - 1.77
     - 367
     - 50.8
     - 0.953
   * - slow_low_rc_high
     - 0
     - 10.401
     - 10.245 to 10.491
     - 81.3
     - -66.4, -63.3
     - 1.40
     - 287
     - 48.8
     - 0.969
   * - fast_high_rc_low
     - 15
     - 9.607
     - 9.535 to 9.646
     - 87.1
     - -60.9, -55.0
     - 1.74
     - 423
     - 52.2
     - 0.953

The integrator's phase margin is 89.0 to 89.5 degrees at every crossed corner,
and the buffer's smallest gain over v4 from 0.19 V to 0.47 V is 0.998 or more.
The far crossings trim to 10.401 kHz and 9.607 kHz, 0.9% and 1.1% inside the
window. The smallest DC gain over the input range, 0.953 at fast_high_rc and
fast_high_rc_low, keeps 0.003 above the project's 0.95. The block benches run
at every crossed corner: the bias starts within 220 us to 718 us to 1% of its
final tail current (``bias`` bench), its start-up branch draws 3.4 nA to
4.6 nA once running, and the DAC's output current rises monotonically over the
codes (``dac`` bench).

4. Trimmed cutoff over mismatch
===============================

``make f3db-mismatch`` runs the ``ac`` bench over 30 fixed-seed samples at tt
and at the two crossed extremes (``bench/mismatch.toml``). At tt the search
trims each sample, and at the extremes every sample sits at an end code, so
its own Gm error reaches the cutoff unchecked.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - -3 dB frequency (kHz)
     - Sigma (kHz)
     - Samples inside 9.5 kHz to 10.5 kHz
   * - tt
     - 7 to 8
     - 9.875 to 10.123
     - 0.064
     - 30 of 30
   * - slow_low_rc
     - 0
     - 10.136 to 10.697
     - 0.124
     - 28 of 30 (miss)
   * - fast_high_rc
     - 15
     - 9.575 to 9.815
     - 0.053
     - 30 of 30

Two samples of ss with low R and C at 0 C trim above 10.5 kHz, and the miss
stands in ``signoff/pending``. The common Gm error was traced with the
``ota`` bench over 30 samples at tt (one OTA, schematic): the bias current
varies by 0.98% (1 sigma), the DAC's ratio at code 8 by 0.12%, one tail against
the DAC diode by 1.28%, and the OTA's own Gm per tail current by 0.98%, which
gives 0.97% in Gm. The bias pair (now 260 um2 a device), the PMOS bias cells
(W 8 L 8), the DAC cells (400 um2) and the tail and diode arrays (128 um2)
were all enlarged in this pass. The tail and diode arrays are the next
candidates, at four times their area inside the drawn core.

5. Model records
================

``make model-records`` fits the model with the ``model`` bench at tt, slow and
fast, runs the ``thd`` bench on the extracted core at 0.28 V, 0.33 V and
0.38 V common mode at the same corners, and then uses the model alone for THD
against amplitude (10 mV to 120 mV at 1 kHz) and for a record of 8192 samples
at 80 kS/s with a 75.01 kHz blocker. It was run once on this design. Its
results, model figures against the transistors' at 60 mV, are in section 8 of
``doc/datasheet.rst``. The model reads 0 dB to 3.6 dB under the transistors
at every corner and common mode, so the curve is a close estimate rather than
a bound, and no point of the curve up to 120 mV comes near the -40 dB limit.

6. Trimmed cutoff on the drawn leaves
=====================================

With the tails and the DAC diode at 512 um2 (``doc/failures.rst`` 14), the
crossed extremes of ``make f3db-mismatch`` were run again with the core, the
bias and the buffer simulated on their extractions and the trim DAC as its
schematic, as ``signoff/boslf.toml`` simulates them. Each corner ran the
target's own command, ``signoff sim bench/mismatch.toml ac --samples 30``,
with two cores. The tt corner of the target was not rerun.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Nominal (kHz)
     - 30 samples (kHz)
     - Sigma (kHz)
     - Inside 9.5 kHz to 10.5 kHz
   * - slow_low_rc
     - 0
     - 10.162
     - 9.987 to 10.337
     - 0.079
     - 30 of 30
   * - fast_high_rc
     - 15
     - 9.664
     - 9.598 to 9.743
     - 0.034
     - 30 of 30

Both crossed extremes now hold every sample, against 28 of 30 at slow_low_rc
before. The thinnest margin is 0.098 kHz at fast_high_rc, about three sigma.

``make trim-mismatch`` was run again on the same netlists (its own command,
with two cores): over 30 fixed-seed samples at tt the largest step between
adjacent codes ranges from 3.311% to 3.404% (sigma 0.024), so every sample
holds the 3.5% limit.
