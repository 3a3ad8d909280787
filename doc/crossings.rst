===============
boslf crossings
===============

The sign-off corners pair slow transistors with high R and C, low supply and
0 C, and fast transistors with low R and C, high supply and 70 C. The runs
below cross those pairings, sweep every process and R/C combination, and draw
fixed-seed mismatch samples where the trim has no room left. None of them is
part of CI. Every run was made on the current design with ``boslf_core``,
``boslf_bias`` and ``boslf_buffer`` simulated on their extractions from the
drawn layout and ``boslf_trim_dac`` as its schematic with junction areas,
because its extraction still stalls from power-up at one corner
(``doc/failures.rst`` 15.3). The ``ota`` bench takes the OTA from its
schematic, and the ``dac`` bench simulates the DAC alone. Section 1 holds
``make spread``, section 2 the ``trim`` bench of ``make datasheet`` and
``make crossings``, section 3 ``make crossings``, section 4
``make f3db-mismatch``, section 5 ``make model-records`` and section 6
``make trim-mismatch``. The code is chosen at 27 C and 1.8 V for the corner's
process and held at the corner.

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
compression. The cutoff at code 15 is 1.627 times that at code 0 at tt
(1.624 to 1.629 at every corner), and the largest step lies between
3.34% and 3.38% at the three sign-off corners and every crossed corner
(``trim`` bench). The capacitors are sized on the extracted wiring to centre
the window on the two far crossings, ss with low R and C at 1.98 V and ff
with high R and C at 1.62 V. These trim to 10.371 kHz and 9.576 kHz, 1.2% and
0.8% inside the window.

3. Crossed corners
==================

``make crossings`` runs the benches ac, trim, noise, thd, supply, startup,
stability, buffer, range, ota, bias and dac at the crossed corners defined in
``bench/crossings.toml`` and given below. Each bench at each corner is one
``signoff sim bench/crossings.toml BENCH --corner CORNER --samples 0``, so no
mismatch samples are drawn.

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

Every bench ran at every crossed corner, and every row was met at every
corner, the stretch rows (100 uV noise and -46 dB THD) included. The figure
of each row is given below, with the corners in the order of the table
above (sh slow_hot, fc fast_cold, fhl fast_hot_low, slr slow_low_rc, fhr
fast_high_rc, slrh slow_low_rc_high, fhrl fast_high_rc_low).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - sh
     - fc
     - fhl
     - slr
     - fhr
     - slrh
     - fhrl
   * - Code chosen
     - none
     - 15
     - 0
     - 0
     - 0
     - 15
     - 0
     - 15
   * - Cutoff at code 8 before trim (kHz)
     - none
     - 7.917
     - 12.977
     - 12.977
     - 13.362
     - 7.690
     - 13.362
     - 7.690
   * - Largest trim step (%)
     - at most 3.5
     - 3.38
     - 3.34
     - 3.34
     - 3.34
     - 3.35
     - 3.34
     - 3.35
   * - -3 dB frequency after trim (kHz)
     - 9.5 to 10.5
     - 9.864
     - 10.067
     - 9.885
     - 10.163
     - 9.660
     - 10.371
     - 9.576
   * - Passband deviation to 5 kHz (dB)
     - at most 0.5
     - 0.030
     - 0.016
     - 0.016
     - 0.013
     - 0.037
     - 0.013
     - 0.037
   * - Attenuation at 40 kHz (dB)
     - at least 42
     - 50.0
     - 50.6
     - 51.3
     - 50.2
     - 50.7
     - 49.4
     - 51.1
   * - Output noise (uV rms)
     - at most 150
     - 86.7
     - 81.6
     - 89.2
     - 81.6
     - 86.9
     - 81.3
     - 87.0
   * - THD, 0.33 V common mode (dB)
     - at most -40
     - -61.1
     - -67.1
     - -64.3
     - -67.3
     - -60.9
     - -67.3
     - -61.1
   * - THD, 0.28 V common mode (dB)
     - at most -40
     - -55.1
     - -63.8
     - -60.5
     - -63.9
     - -54.9
     - -63.9
     - -55.1
   * - THD, 0.38 V common mode (dB)
     - at most -40
     - -65.1
     - -69.3
     - -66.8
     - -69.5
     - -64.9
     - -69.6
     - -65.0
   * - Supply current (uA)
     - at most 4
     - 1.79
     - 1.35
     - 1.44
     - 1.35
     - 1.78
     - 1.40
     - 1.74
   * - Settling after a 1 us ramp (us)
     - at most 1000
     - 477
     - 302
     - 318
     - 390
     - 385
     - 313
     - 454
   * - Settling after a 1 ms ramp (us)
     - at most 1000
     - 270
     - 65
     - 91
     - 242
     - 92
     - 82
     - 228
   * - Buffer phase margin with 2 pF (deg)
     - at least 45
     - 53.7
     - 49.4
     - 52.3
     - 51.8
     - 51.7
     - 49.9
     - 53.1
   * - Damped integrator phase margin (deg)
     - at least 60
     - 89.4
     - 89.1
     - 89.1
     - 89.0
     - 89.5
     - 89.0
     - 89.5
   * - Buffer loop gain at 10 Hz (dB)
     - at least 20
     - 41.9
     - 42.8
     - 42.1
     - 41.7
     - 42.8
     - 42.7
     - 41.9
   * - Buffer gain over v4, 0.19 V to 0.47 V
     - at least 0.95
     - 0.9985
     - 0.9986
     - 0.9985
     - 0.9986
     - 0.9985
     - 0.9986
     - 0.9985
   * - DC gain over the input range
     - at least 0.95
     - 0.955
     - 0.968
     - 0.964
     - 0.969
     - 0.953
     - 0.969
     - 0.953

The thinnest margins are the DC gain over the input range at the corners
with high R and C and code 15, where 0.9525 at fast_high_rc keeps 0.0025
above the limit, and the buffer's phase margin at 1.98 V and 0 C, 49.4
degrees at fast_cold and 49.9 degrees at slow_low_rc_high. THD at 0.28 V is
worst at the same code 15 corners (-54.9 dB at fast_high_rc), 14.9 dB inside
the limit.

The block benches have no row of their own and are given as figures. The
bias starts within 359 us (fast_high_rc) to 733 us (slow_hot) to 1% of its
final tail current (``bias`` bench), and its start-up branch draws 3.4 nA to
4.6 nA once running. The DAC's output current rises at every
code at every crossed corner, from 86.8 nA to 87.0 nA at code 0 to 236.7 nA
to 237.4 nA at code 15, a span of 2.73 (``dac`` bench). With the OTA
schematic at each corner's code, the effective Gm at code 15 is 1.617 to
1.643 times that at code 0 (``ota`` bench).

4. Trimmed cutoff over mismatch
===============================

``make f3db-mismatch`` runs the ``ac`` bench over 30 fixed-seed samples at tt
and at four crossed corners (``bench/mismatch.toml``): ss with low R and C at
0 C and at 1.62 V (slow_low_rc) and 1.98 V (slow_low_rc_high), and ff with
high R and C at 1.98 V and 70 C (fast_high_rc) and at 1.62 V and 0 C
(fast_high_rc_low_cold). The held cutoff rises with the supply, so the last
two of each pair sit nearest the window's edges. At tt every sample takes
code 8, and at the crossed corners every sample sits at an end code, so its
own Gm error reaches the cutoff unchecked. The rows of slow_low_rc_high and
fast_high_rc_low_cold come from the target's own ``signoff sim`` command run
for those two corners alone, with 8 cores, on the build of the clean
``.ci/run`` of commit 7be0c05. The results are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Nominal (kHz)
     - 30 samples (kHz)
     - Sigma (kHz)
     - Inside 9.5 kHz to 10.5 kHz
   * - tt
     - 8
     - 9.952
     - 9.881 to 10.091
     - 0.053
     - 30 of 30
   * - slow_low_rc
     - 0
     - 10.163
     - 10.064 to 10.366
     - 0.074
     - 30 of 30
   * - fast_high_rc
     - 15
     - 9.660
     - 9.614 to 9.743
     - 0.034
     - 30 of 30
   * - slow_low_rc_high
     - 0
     - 10.371
     - 10.274 to 10.573
     - 0.074
     - 26 of 30
   * - fast_high_rc_low_cold
     - 15
     - 9.530
     - 9.475 to 9.629
     - 0.040
     - 26 of 30

Every sample holds the window at tt, slow_low_rc and fast_high_rc. The
thinnest margin there is 0.114 kHz at fast_high_rc (sample 25, 3.4 sigma),
and the highest sample at slow_low_rc keeps 0.134 kHz below 10.5 kHz
(sample 18, 1.8 sigma). At the two far-supply corners the end code leaves
too little room, and 4 of 30 samples fall outside the window at each: the
highest at slow_low_rc_high reaches 10.573 kHz (sample 18) and the lowest at
fast_high_rc_low_cold 9.475 kHz (sample 28). These two misses stand in
``signoff/pending`` (``doc/failures.rst`` 14.4), and ``make f3db-mismatch``
exits with an error while they do. The passband deviation of the worst
sample is 0.068 dB at tt, 0.086 dB at slow_low_rc, 0.064 dB at fast_high_rc,
0.082 dB at slow_low_rc_high and 0.066 dB at fast_high_rc_low_cold, against
the 0.5 dB limit.

5. Model records
================

``make model-records`` fits the model with the ``model`` bench at tt, slow and
fast, runs the ``thd`` bench at 0.28 V, 0.33 V and 0.38 V common mode at the
same corners, and then uses the model alone for THD against amplitude (10 mV
to 120 mV at 1 kHz) and for a record of 8192 samples at 80 kS/s with a
75.01 kHz blocker. It ran once in ``make datasheet`` of this release, and its
tables are in sections 8 and 11 of ``doc/datasheet.rst``. The fitted model
reads its cutoff 1.2% to 1.7% under the transistors', against the +/-3%
limit of its own row. At 60 mV the model reads 0.3 dB to 2.3 dB under the
transistors at every corner and common mode except slow at 0.33 V, where it
reads 0.4 dB above. The curve is therefore a close estimate rather than a
bound, and its worst point, -58.7 dB at slow and 120 mV, stays far from the
-40 dB limit.

6. Trim steps over mismatch
===========================

``make trim-mismatch`` runs the ``trim`` bench over 30 fixed-seed samples at
tt. The largest step between adjacent codes and the untrimmed cutoff are
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 30 samples
     - Sigma
   * - Largest step (%)
     - 3.366
     - 3.288 to 3.409
     - 0.029
   * - Cutoff at code 8 before trim (kHz)
     - 9.952
     - 9.881 to 10.091
     - 0.053

Every sample holds the 3.5% limit on the largest step, with 0.091% to spare
in the worst. The first circuit had 4 of 30 samples over it.
