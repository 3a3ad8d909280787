=================
boslf plan review
=================

The plan was reviewed by reading, against the specification, before any
design work, in two rounds. No simulation was part of either round. The steps
that closed the corners and drew the core were reviewed in a third round, and
the change of the trim DAC's law in a fourth. The cases of the third round that
concern the model are in section 5 with the benches that now cover them, and
the loop-break ports of the drawn buffer were reviewed in a fifth round
(section 6). Each
table gives every failing
case found, its severity, the fix taken into the design, and the bench or run
that covers it. Where the cover is still to be built, the case also stands in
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
     - ``logic`` bench: the self-checking testbench runs the sequence trim,
       lock, write attempt, reset, reload and 4,000 fixed-seed random cycles
       against a reference model (``logic_bench`` row), and the reset test
       counts unknown outputs (``logic_reset`` row).

3. Corners, mismatch and the drawn core
=======================================

The third round read the first circuit against the specification and the
steps that close its corners and draw its core. The failing cases below were
worked by hand there, or found in the runs of the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ``stability`` bench broke OTA4's damping loop by rewriting its
       instance line in the core's schematic. On the flat extraction of the
       drawn core that line no longer exists, so the loop could not be
       broken and both phase-margin rows would fail.
     - major
     - The core has a port for OTA4's damping input (``inn4``), joined to
       v4 in the top level. The bench breaks the loop at the core's
       instance, and block benches include the schematic they need.
     - ``integrator_phase_margin`` and ``buffer_phase_margin`` at every
       corner in ``signoff run signoff/boslf.toml``, on the extracted core.
   * - Once the core is drawn, a patch to its schematic changes nothing that
       is simulated, so the landed fault (C2 and C4 swapped) could no longer
       fail ``attenuation``.
     - major
     - The capacitor slip became the layout fault (one unit of C4 drawn as
       C3). The circuit fault of the filter's configuration reverses the trim
       pins at the top level, a netlist that is still simulated.
     - ``faults`` in ``signoff run signoff/boslf_core.toml`` (LVS) and in
       ``signoff run signoff/boslf.toml`` (``trim_step``).
   * - The trim window was short of the crossed spread: g15 = 1.2585 and
       g0 = 0.7764 against the 1.632 that the crossed corners needed with
       the temperature drift of the first circuit.
     - major
     - Drift cut by the bias pair's density, steps made equal by the new DAC
       law (fourth round), capacitors sized to the extracted wiring so that
       the window is centred on the crossed corners.
     - ``make crossings`` and ``make spread`` (``trim`` and ``ac`` benches),
       recorded in ``doc/crossings.rst``.
   * - The cutoff fell 3.0% from 0 C to 70 C, because Gm followed the
       resistor's rise.
     - major
     - Bias pair at W/L 260/1 and 100 nA, deep in weak inversion, so x
       rises 6.8% from 0 C to 70 C. The drift is now -0.11% to -0.97%
       against the 0.5% aimed for (listed as pending).
     - ``make spread`` (``trim`` bench at 0 C, 27 C and 70 C over the nine
       process and R/C combinations).
   * - At an end code the trim cannot correct mismatch, so the common Gm
       error reaches the cutoff unchecked.
     - major
     - Bias pair at 260 um2 per device, the PMOS bias cells at W 8 L 8, the
       OTA tail and DAC diode at 128 um2.
     - ``make f3db-mismatch`` (30 samples at tt and at four crossed
       corners, the count inside 9.5 kHz to 10.5 kHz).
   * - At code 15, 70 C and high R the OTA mirror left 0.12 V to 0.13 V
       across its output device and the DC gain at a 0.21 V input fell to
       0.922.
     - major
     - Mirror W/L 4/4 in weak inversion over 500 kOhm.
     - ``input_range`` row at every corner, and the ``range`` bench in
       ``make crossings``.
   * - From code 7 to 8 fifteen cells change sides, and 4 of 30 samples
       stepped more than 3.5%.
     - major
     - Cells of 400 um2 and the three-way law, whose largest nominal step is
       3.37% against 3.45% before.
     - ``make trim-mismatch`` (30 samples at tt).

4. Trim DAC law
===============

The fourth round reviewed the change of the DAC from two-way steering,
(A + c)/(B + 15 - c), to three-way steering, (A + (1 + e) c)/(B + 15 - c),
before it was built. The reviewer got only the specification and the changed
plan, and worked the cases by hand and with a short script of the law.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With a span of 1.62 the crossed extremes trim to 9.62 kHz and
       10.42 kHz, and at low supply and 70 C the low one falls under
       9.5 kHz before mismatch is counted.
     - major
     - The capacitors are sized on the extracted wiring so that the window
       is centred, and the crossings at the far supply (ss with low R and C
       at 1.98 V, ff with high R and C at 1.62 V) are run.
     - ``make crossings`` (corners ``slow_low_rc_high`` and
       ``fast_high_rc_low``), recorded in ``doc/crossings.rst``.
   * - Pure 1/(1 + x) compression of the plan's current span gives a Gm span
       of 1.707, not 1.62, so the plan's step figures are not shown by its
       own model.
     - minor
     - The law was chosen from the simulated cutoff at every code, not from
       the compression model.
     - ``trim`` bench, which prints the cutoff at every code at every
       corner.
   * - The step's mismatch at the major carry is about 0.08 points from the
       cells alone, against 0.044 in the plan.
     - minor
     - Measured rather than estimated. Common-centroid placement of bit 3
       against bits 0 to 2 belongs to the DAC's layout, which is not drawn.
     - ``make trim-mismatch``.
   * - Extra cells of W 1.28 L 20 sit in another size bin than the unit
       cells, so e depends on corner and temperature.
     - minor
     - Each extra cell is five unit devices (W 5 L 20) in series, a fifth of
       a cell in the cells' own bin.
     - ``trim`` bench at every corner and crossing.
   * - The drift tuned at code 8 differs at codes 0 and 15.
     - minor
     - The pair was balanced over all nine process and R/C combinations,
       codes 0, 8 and 15 included.
     - ``make spread``.
   * - The DAC's gate line is about four times larger and start-up slows.
     - minor
     - Accepted while the start-up row holds.
     - ``startup`` row at every corner, ``bias`` bench in ``make
       crossings``.
   * - The larger tail may lose current at the input common-mode ceiling at
       ss, 0 C and code 15.
     - minor
     - None needed if the range holds.
     - ``input_range`` row (input swept to 0.47 V at code 15 at slow).
   * - The budget closes only at one sigma of mismatch.
     - minor
     - The trimmed cutoff is reported at the sample count run, with the
       count inside the window.
     - ``make f3db-mismatch``.

5. Model
========

Three cases of the third round concern the Verilog-A model. They are kept
here with the runs that cover them now that the model is built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Once the core is drawn, a model fault in the core's schematic (a
       capacitor array left short, a damping input on the wrong node) no
       longer reaches what is simulated, and a short array is also seen by a
       model that reads its capacitances from the same netlist.
     - major
     - The model fault is a slip in the OTA schematic that the model's fit
       simulates (each degeneration leg keeps four of its five units), so the
       fitted gm moves while the extracted core does not.
     - ``short_degeneration_legs`` in ``signoff run signoff/boslf.toml``:
       at tt gm reads 0.998 uS against 0.906 uS and the model's cutoff
       10.844 kHz against 9.848 kHz, and ``model_f3db`` fails at +8.5%,
       +11.5% and +5.9% at tt, slow and fast.
   * - Node capacitance read from the netlist at the nominal 2 fF/um2 misses
       the capacitor corner (about 11%) and the device capacitance on each
       node (about 2% of C4), so the model's cutoff would read 11% off at
       slow and fast.
     - major
     - Each node's capacitance is fitted at the corner and the chosen code
       as Im(Y)/w at 1 kHz on the extracted core, with every node held.
     - ``model_f3db`` at every corner (-1.44%, -1.14% and -1.72% at tt, slow
       and fast).
   * - A THD curve carried by a differential cubic beyond the input range
       shows the -40 dB limit met at three times the rated amplitude, and
       cannot show the common-mode effect that the ``thd`` bench measures.
     - minor
     - The sweep stops at 120 mV, where the input range row ends. The
       model's THD is compared with the ``thd`` bench at 60 mV and both
       common-mode ends at every corner before the curve is published, and
       the comparison is printed beside it.
     - ``make model-records``, its comparison in section 8 of the datasheet.

6. Drawn leaves and the macro
=============================

Drawing the bias, the trim DAC and the buffer moved every bench of the filter
onto their extractions. The review of the drawn core's landing found that the
buffer's loop break would be lost there, as the core's had been. The buffer
therefore gained two ports, and that change was reviewed before it was built
by one reviewer who got only the specification and the changed plan, and who
worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ``stability`` bench broke the buffer's loop by rewriting the
       follower's device line ``xm1 x in out out``. On the buffer's flat
       extraction that line does not exist, so no open deck is written and
       ``buffer_phase_margin`` fails at every corner.
     - major
     - The buffer has two ports, ``fd`` (the follower's drain) and ``x``
       (node X), joined in the top level. The bench breaks the loop at the
       buffer's instance line.
     - ``buffer_phase_margin`` at every corner in ``signoff run
       signoff/boslf.toml``, on the extracted buffer.
   * - The phase-margin bench has no check that it measured the loop. A
       rewrite that finds nothing, swapped ports, the injection on the wrong
       side or the 1 F on the wrong node each leave a loop gain at or below
       0 dB, which a margin read at the first point under 0 dB can pass.
     - major
     - The rewrite must match exactly one line, or no open deck is written
       and the run fails. The bench prints the loop gain at 10 Hz, and a row
       of the project's own holds it at 20 dB or more. It reads about 42 dB
       (41.6 dB to 42.9 dB over the corners), while each planted slip of the
       break read 0 dB.
     - ``buffer_loop_gain`` row at every corner in ``signoff run
       signoff/boslf.toml``.
   * - The two ports are joined by hand in the top level and in every bench
       that uses the buffer alone. A split join in the ``ota`` bench or the
       model's block deck leaves the follower without a drain path and
       about 0.7 pF of gate capacitance on the node it loads, and nothing in
       those decks looks at the buffer's output.
     - minor
     - A test reads every netlist and deck for instance lines of
       ``boslf_buffer`` and fails on a split join or the old port count. A
       five-port wrapper around the drawn cell, as the reviewer proposed,
       would need the same rewrite one level down, so it was not taken.
     - ``tests/test_decks.py`` in ``make test``.

7. Filtered sink line of the buffer
===================================

The buffer's sink gate was to be filtered far below the band, with a
pseudo-resistor, a bypass in an isolated p-well that holds the filter shorted
while the bias starts, and a timer that releases it. That change was reviewed
before it was built by one reviewer who got only the specification and the
changed plan, and who checked the cases with small ngspice decks of its own
(an ideal bias of 25 nA a unit switched on above 1.0 V). The change was
built and signed off on its own extraction but not taken into the design,
because its DC sweeps ran too slowly for CI (``doc/failures.rst`` 4.1 c), so
the runs below are those of that build.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A supply dip from 1.8 V to 0.9 V for 100 us at tt. The falling
       supply drives the bypass gate to -0.49 V, and on the re-ramp the
       supply step lifts it only to 0.89 V, so the bypass half-conducts
       while the bias is still low and pulls the filtered node to 0.480 V.
       It then recovers only through a reverse-saturated junction (about
       1e-14 A, 3.7 mV a second), so for about 5 s the sink current is 37%
       low and the output 15 mV low.
     - major
     - The bypass is armed by the bias, not by a supply edge. A timer
       capacitor to vss charges from the source reference once the bias
       runs, a leak of 1 pA or less empties it when the bias stops, and a
       trigger with hysteresis drives the bypass fully on or fully off.
     - A block bench of the dips on the schematic at tt: with a dip to half
       the supply the bypass stayed off and the filtered node ended 0.12 mV
       from the reference; with a dip to 0 V the bypass re-armed and
       released 402.5 us after the re-ramp, 0.12 mV from the reference.
       The slow and fast corners were not run.
   * - The pseudo-resistor's channel carries 1.6e-18 A at V_SG = 0.1 V at
       tt, so its DC path is the p+ drain to n-well junction, 3e12 to
       4e12 Ohm, and the corner is 0.015 Hz to 0.02 Hz, not 0.1 Hz to
       0.4 Hz. ngspice's default gmin of 1e-12 S is four times that
       conductance, so a bench shows a faster filter than the device.
     - minor
     - The netlist names the junction as the DC path. The dip bench runs
       with gmin of 1e-15 S.
     - The dip bench above. The filter's own noise in band was about
       1.3 uV (reviewer's deck).
