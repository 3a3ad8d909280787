=================
boslf plan review
=================

The plan was reviewed by reading, against the specification, before any
design work, in two rounds. No simulation was part of either round. The table below gives every failing case found,
its severity, the fix taken into the design, and the bench or run that covers
it. Where the cover is still to be built, the case also stands in
``signoff/pending``.

1. First round
==============

The first round worked headroom, range, budgets and the trim through the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A shared n-well under the PMOS pair lets the sources act through
       n gm, so Gm = gm/(1 + n gm R/2). The reset code then gives a cutoff
       near 8.5 kHz and a trim span of 1.54, and slow reaches only 8.4 kHz.
     - blocker
     - Each input device sits in its own n-well tied to its own source.
     - ``ota`` bench (Gm and x = gm R/2 at code 8); ``trim`` bench at every
       corner (untrimmed cutoff).
   * - Fifteen steps under 3.5% span at most 1.675 against a kit R x C spread
       of 1.673. A range centred on nominal leaves fast at +3.5% after trim,
       and moderate inversion of the pair shrinks the span to 1.55.
     - major
     - The range is centred on the simulated spread, the pair runs in deep
       weak inversion (W/L of 40 or more), and A and B are set from
       simulated ss, tt and ff cutoffs.
     - ``trim`` bench at every corner (untrimmed cutoff, code, largest step);
       slow-hot and fast-cold crossings run outside CI before the corners
       close.
   * - In the plain PMOS flipped-voltage follower the follower's V_SD is
       v4 + V_SG1 + V_SG2 - VDD, which at ff, 70 C, 1.98 V and v4 = 0.24 V
       puts the follower in triode (gain 0.06).
     - major
     - Folded follower: NMOS shunt and PMOS source, so the follower's V_SD is
       v4 + V_SG1 - V_GS2 and does not depend on the supply.
     - ``buffer`` bench (smallest gain over the v4 sweep, every corner);
       ``function`` and ``thd`` rows at the fast corner.
   * - From code 7 to 8 fifteen DAC units change sides, so the step error is
       sqrt(15) sigma_u of one step. With 10 um2 units a third of dies step
       more than 3.5%, and no row sees it.
     - major
     - Units sized for sigma_u of 1.5% or less.
     - A fixed-seed mismatch sweep of the trim steps, kept as a make target
       with recorded results (not built yet, listed as pending).
   * - The input ceiling was taken at typical. At slow with code 15 it is
       0.466 V, and with 0.35 V + 0.05 V and the 69 mV peak of v1, OTA2's
       input reaches 0.469 V.
     - minor
     - Input common mode 0.33 V +/- 0.05 V.
     - Every bench drives 0.33 V. The ``range`` bench sweeps the input from
       0.21 V to 0.47 V after trim (code 15 at slow), held as a row of the
       project's own at every corner.
   * - The output is v4 plus the follower's V_SG, so relative noise of the
       buffer's bias current reaches the output unfiltered, 18 to 44 uV from a
       50 nA branch.
     - minor
     - The buffer's mirror devices are sized for noise (large area, long L).
       The pseudo-resistor filter of the plan was dropped, see case 8.
     - ``noise`` bench, split by block in the README.
   * - Third harmonics of ladder and buffer were added as powers. They add as
       phasors, so -52 dB and -50 dB give -44.9 dB in the worst phase.
     - minor
     - Ladder -60 dB, buffer -52 dB, -49 dB in the worst phase.
     - ``thd`` bench prints THD at v4 and at out.

2. Second round
===============

The second round looked for cases that a short bench passes while the circuit
fails.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A bias filter with a corner below 10 Hz has a time constant of at least
       16 ms, and its pseudo-resistor is slow near the end, so the output
       would take about 50 ms to settle within 2 mV. A bench that takes its
       last value as final passes with the output 50 mV wrong.
     - major
     - No pseudo-resistor filter in the buffer's bias. Settling is measured
       against the DC operating point at the corner, not the end of the
       transient.
     - ``startup`` bench, 1 us and 1 ms ramps, every corner.
   * - The ports allow v4 from about 0.19 V to 0.47 V (common mode, signal
       and 3-sigma offset), but the buffer was planned and swept for 0.26 V
       to 0.40 V only.
     - major
     - The buffer is designed and swept from 0.19 V to 0.47 V.
     - ``buffer`` bench, smallest gain over 0.19 V to 0.47 V, and the
       ``thd`` bench at 0.28 V and 0.38 V common mode, both held as rows of
       the project's own at every corner.
   * - The function bench's capacitor kept its last sample, so it could not
       see a buffer that fails to charge the ADC's capacitor from the ADC's
       own reset level.
     - major
     - The port table states the reset level (0.8 V to 1.0 V) and the
       acquisition time (6.25 us). The function bench resets the sampling
       capacitor to 0.8 V and 1.0 V on alternate samples.
     - ``function`` bench (1 kHz gain of the held samples); ``sample``
       bench (held samples against the DC output, printed).
   * - The trim register has no defined ports or lock rule, and one reading
       puts it inside the IP while ``t[3:0]`` is an input.
     - major
     - The register sits outside the analog top level and drives
       ``t[3:0]``. Reset returns the code to 8 and clears the lock, and
       firmware must then reload the code.
     - The register is not built yet (pending). Its bench must test the
       sequence trim, lock, reset, reload.
