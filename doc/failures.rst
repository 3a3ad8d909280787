==============
boslf failures
==============

Each entry is a design or bench failure met while building the circuit, closing
its corners and drawing its core, with its cause and the fix taken. Figures are from
schematic simulations, from the bench named with them or, where none is named,
from block runs made while sizing that are not kept. Entries marked open still
stand.

1. Integrators
==============

1.1 Low gm/I of the input pair
   An input pair of W/L 48/1 gave gm/I of 21.4 at 70 nA, so x = gm R/2 was
   0.74 and Gm 0.81 uS. The slope factor of pfet_01v8 at this current is
   larger than the plan assumed (n UT near 41 mV). The pair was changed to
   W/L 100/0.5, where gm/I is 24.5 and the gate load lower. x is 0.84 at the
   reset code, not 1.0, and the capacitors are sized to the measured Gm of
   0.912 uS.

1.2 Pair not in deep weak inversion
   An inversion coefficient below 0.05 is not reached at a usable size, and
   gm/I falls 9% from code 0 to code 15. The Gm span is 1.62 against the
   1.64 of the plan. The trim still covers the simulated spread at 27 C
   (``trim`` bench, codes 15 and 0 at slow and fast), so A and B were kept.

1.3 Mirror pole raised the cutoff
   A mirror of W/L 4/16 put about 1 pF on its diode node, with a pole near
   0.2 MHz, and its excess phase raised the cutoff 3.7% above tau Gm sizing.
   The mirror was changed to W/L 2/8 (pole near 0.5 MHz) and the remaining
   +1.2% is absorbed in the capacitors.

1.4 Buffer input counted as 0.3 pF on v4
   C4 was first sized with 0.3 pF of buffer input on v4. The buffer's
   follower is bootstrapped by its own source and adds only 3 fF, so C4 was
   short by 0.3 pF. Its trimmed plate was enlarged by 0.3 pF, which took the
   passband deviation at tt from 0.041 dB to 0.012 dB (``ac`` bench).

2. Bias and trim DAC
====================

2.1 NMOS mirror ratio moved with its drain
   The output conductance of nfet_01v8 is about 11%/V even at L = 20 in weak
   inversion, so plain units gave 146 nA at code 8 and a ratio that moved
   with vbp and the supply. Every unit is now self-cascoded (a wide device on
   the same gate), giving 140.3 nA and 0.2% over vbp from 0.9 V to 1.5 V.

2.2 False supply current in a transient
   Trapezoidal integration reported a bias supply current of 97 nA to 204 nA,
   depending on the time step, against 150 nA at DC. The start-up bench of the
   bias uses gear integration.

2.3 Start-up released too early
   A diode-chain pull-up against a pull-down driven from the NMOS gate let go
   at a few percent of the final current, and the loop then crept up for
   0.4 ms to 1 ms while nA currents charged large gates. The start-up now
   compares a quarter copy of the diode side with an eighth copy of the K
   side and stays on while the loop is still growing.

2.4 Kick too strong
   A kick near 1 uA pulled the K side's source well below vdd through R_b and
   the loop undershot. The kick device is now W/L 0.02.

2.5 Slow DAC gate line
   The 44 nA input alone took 270 us at tt to charge the gates of 84 units
   of 100 um2. A switched boost in the bias block drives the line until it
   reaches about a third of its final current, and draws nothing after.

2.6 Cascode on the K side stopped start-up
   A cascode on the K side starved it at low current, and the loop stayed at
   zero at 0 C and 27 C. The cascode was removed.

2.7 Start-up detector not scaled with the pair
   After the pair was resized, the quarter copy in the detector was not, and
   the start-up never fired. The copy is now derived from the pair device.

3. Output buffer
================

3.1 Loop gain read low
   A 1 MH loop-break inductor is only 6 MOhm at 1 Hz against the high
   impedance at X, so a 45 dB loop read 28 dB. The breaks use 1 TH.

3.2 Phase margin overstated
   A break at the shunt's gate left the path from X to the source gate closed
   and read 65 degrees where the true margin was 36 degrees. The loop is now
   broken at the follower's drain, a current output, which opens both paths.

3.3 Slow recovery of node X
   With plain grounded compensation the sink discharged X during slewing and
   X recovered only at the difference current over its capacitance, leaving
   28 mV of settling error. Part of the compensation now couples X to the
   source gate (slew boost), and the grounded part has a series resistor.

3.4 Sampling tail (open)
   The held sample differs from the DC output by 1.61 mV at tt, 2.56 mV at
   slow and 1.03 mV at fast (``sample`` bench on the extracted bias and
   buffer). The coupled source-gate node relaxes slowly after each
   acquisition, and its current at X must come through the follower. No row
   holds this figure, and the sampled 1 kHz gain of the ``function`` bench
   keeps more than 40% of its window, so it is left open. A clamp on X in
   place of the coupling, or a separate slow gate for the boost device, are
   the candidate fixes, and neither was tried.

4. Noise
========

4.1 Bias noise through the buffer (open)
   The buffer's follower current is mirrored from the bias, so the relative
   noise of the bias current reaches the output as n UT times that noise
   through the follower's V_SG. On the extracted core, bias and buffer the
   output noise is 84.0, 80.2 and 88.9 uV at tt, slow and fast, of which the
   bias gives 36.1, 35.7 and 35.9 uV and the buffer 33.3, 33.5 and 32.3 uV
   (``noise`` bench). Most of the buffer's share is the noise of its own
   reference diodes on the same gate (20.4 uV each at tt), so about 46 uV of
   white noise sits on the gate of the follower's sink. The limit of 150 uV
   and the stretch row of 100 uV are met, and 80 uV at every corner is aimed
   for. Three attempts filtered that gate, on the schematic of the buffer
   first.

   a. An NMOS pseudo-resistor (three W 1 L 20 in series) and 1 pF of MIM,
      corner 1.2 kHz to 1.4 kHz, read 84.1 uV at tt, bias 14.2 uV and buffer
      47.3 uV. The filter's own kT/C noise over 2.7 pF (about 39 uV) falls in
      the band, so the corner must lie far below 10 Hz.
   b. A corner far below 10 Hz leaves the sink current tens of milliseconds
      to come up after power-up, against 1 ms allowed, so the filter needs a
      bypass while the bias starts. A PMOS bypass cannot be driven, since the
      nodes sit at 0.41 V to 0.51 V. An NMOS bypass in the substrate leaks
      through its junction on the filtered node and held it 0.22 V below the
      reference.
   c. A PMOS pseudo-resistor (W 1.5 L 20, its n-well on the reference, so
      that its junctions sit at zero bias) with 1 pF, an NMOS bypass of
      W 0.42 L 0.15 in an isolated p-well tied to the reference, and a timer
      armed by the bias (2 nA from the source reference into 0.8 pF, a leak
      that re-arms it, and a six-transistor Schmitt trigger). This change was
      reviewed before it was built (``doc/design_review.rst`` section 7),
      drawn, and signed off on its own extraction. On the extracted leaves it
      read 70.3, 65.9 and 76.6 uV at tt, slow and fast, with the bias at 4.2,
      4.4 and 3.9 uV and the buffer at 17.0, 17.1 and 16.6 uV, and start-up,
      stability, THD and supply were unchanged. Every point of a DC sweep then
      needed gmin stepping, however: the ``buffer`` bench took 8 minutes at
      tt and 25 minutes at slow, and the ``range`` bench at slow had not
      finished after 25 minutes, which would put CI well past its
      30 minutes. The trigger's stacked devices leave their middle nodes held
      only by off devices once the timer rests at vdd, which is the likely
      cause and was not confirmed. The change was not taken into the design.
      A trigger of two plain inverters, with no such node, is the next step.

4.2 Shot noise of the buffer reference
   The buffer alone gives 33 uV against the 20 uV of the plan, because the
   shot noise of its 50 nA reference does not fall with device size.

5. Benches
==========

5.1 Noise analysis with a save list
   A ``.save`` line left the noise analysis without data. The noise bench
   saves everything.

5.2 Start-up settled before the ramp ended
   With a 1 ms ramp the output is within 2 mV before the supply has finished
   rising, and the settling time read negative. It now counts as zero, and
   the absolute settling time is printed beside it.

5.3 Trim bench ran at 27 C only
   The code search runs at 27 C and 1.8 V by definition, so the trim bench
   made no analysis at its corner. It now also measures the trimmed cutoff at
   the corner's own supply and temperature (``f3db_corner_khz``).

5.4 Loop break on a port node
   A node that is a port of a subcircuit takes its parent's name, so
   ``xdut.xcore.v4`` made a new floating node and the operating point was
   singular. The break uses ``xdut.v4``.

5.5 ngspice control language
   Vectors made after an analysis vanish when the next analysis starts a new
   plot, so values that must survive are kept in ``set`` variables. The
   ``shell`` command strips quotes and ``$``, so commands are wrapped in
   ``sh -c``.

6. Crossings
============

6.1 Trim range short of the crossed spread
   At ss with low R and C, 1.62 V and 0 C the cutoff after trim is 10.59 kHz,
   above the 10.5 kHz limit. The untrimmed cutoff there is 13.52 kHz, beyond
   what code 0 can pull down, and the cutoff rises about 0.9% from 27 C to
   0 C (tt, ``trim`` bench). The transistors move the cutoff by about 3% on top
   of the R x C spread. Closed by the changes of sections 7 to 9, see
   ``doc/crossings.rst``.

6.2 Mirror headroom at code 15 and 70 C
   At slow_hot and fast_high_rc the DC gain at a 0.21 V input falls to 0.922.
   The mirror's source-resistor drop grows with the code-15 current and the
   high-R corner, and the output devices are left with 0.124 V to 0.135 V of
   V_DS, about 4 UT at 70 C. A smaller source
   resistor trades this against mirror noise and offset.

6.3 Trim steps under mismatch
   Over 30 fixed-seed samples at tt, 4 steps exceed 3.5% (largest 3.54%) while
   the nominal largest step is 3.42% (``make trim-mismatch``). Closed by
   entries 9.1 to 9.4.

7. Integrators, second pass
===========================

7.1 Mirror headroom
   The W/L 2/8 mirror ran in moderate inversion and its 700 kOhm source
   resistors took 96 mV at code 15 and 70 C, so the DC gain at a 0.21 V input
   was 0.922 at slow_hot. Fewer resistor units alone gave 0.945 to 0.955
   (three to five units, ``range`` bench at slow_hot). The mirror is now
   W/L 4/4 in weak inversion over five units (500 kOhm), which reads 0.957 at
   slow_hot and 0.955 at fast_high_rc. Four units gave 0.958 but 2.5 uV more
   output noise at tt.

7.2 Gain loss that the mirror does not explain
   Even at mid-range the DC gain is 0.974. At a 0.21 V input the diode node
   of the mirror sits near 0.64 V, so the input device on that side has only
   0.19 V across it and its output conductance turns common-mode moves into
   an offset. An input pair of W/L 150/0.75 read 0.965 and one of W/L 200/1
   read 0.968 at fast_high_rc, with no gain in noise. The pair was kept at
   W/L 100/0.5, whose layout was already drawn, and the ``input_range`` row
   holds with 0.005 to spare.

7.3 Long tail device followed the supply
   A single W 16 L 8 tail, four times the area of the old W 8 L 4 for
   matching, has about seven times the output conductance in the kit's model
   at L 8. The tail ran 1.6% below the DAC diode and the cutoff moved -0.94%
   and +0.90% from 1.62 V to 1.98 V. Two parallel strings of two W 8 L 4 keep
   the area and read -0.36% and +0.33%.

8. Bias, second pass
====================

8.1 Mobility estimate did not hold
   Running the bias pair nearer strong inversion was expected to raise x with
   temperature through the mobility. The kit's mobility exponent of a wide
   pfet_01v8 is only -0.2 to -0.4, so a pair of W/L 3/1 made the drift worse
   (-2.9% at 70 C). The slope rises with deeper weak inversion instead, and
   the pair is now W/L 260/1 at 100 nA.

8.2 Curvature left after sizing
   The cutoff now peaks near 37 C and sags about 0.9% towards both ends, so
   sizing balances it to -0.56% at worst (code 8 at 0 C and code 0 at 70 C)
   against the 0.5% aimed for. The OTA pair's gm/I falls faster above 27 C
   than below, and res_high_po has a second-order term. A small exponential
   current added to the DAC's input reached 0.42%, but it is a current of
   11 pA to 0.64 nA that moves by -22% and +29% at ss and ff, at the level of
   junction leakage, and it was not taken.
   The drift of the drawn design is given in 8.7, which stays open.

8.3 False curvature fix from leakage
   A long, wide K side (L 4, W 640 to 800) seemed to halve the curvature. The
   gain came from drain junction leakage, 1.8% of the channel current at
   70 C, and vanished with zero junction areas. It also put 66 pF on the
   pair's gate line and slowed start-up to 867 us.

8.4 Mixed pair lengths
   With the K side at L 2 and the diode at L 1, the threshold difference
   between lengths raised Gm at ss by 5% against ff, and ss with low R and C
   trimmed to 10.52 to 10.59 kHz.

8.5 Boost detector not scaled with the mirror cell
   With larger PMOS cells the half-cell reference of the DAC-line boost was
   left at its old size, the boost never released and the tail read 332 nA.
   The reference is now half of whatever cell is used.

8.6 Drift balanced on code 8 alone
   The ``ota`` bench sees code 8 only, while code 0 drifts 0.4% more. The
   pair was balanced on the ``trim`` bench over all nine process and R/C
   combinations instead.

8.7 Drift with the drawn pair and the three-way DAC (open)
   With the input pair written as its twenty drawn fingers of W 5 and the
   DAC's new law, the same bias pair read -0.11% to -0.97% over 0 C to 70 C
   (``make spread``). Code 0 lost 1.06% of Gm from 27 C to 70 C against
   0.62% at code 8 and 0.46% at code 15 (``ota`` bench at tt), so the
   compensation through x depends on the tail current, and one pair density
   balances at best near 0.6% over the codes. On the drawn leaves of this
   release, with the tails and the DAC diode at 512 um2, ``make spread``
   reads -0.27% to -0.67%, worst at 0 C and code 8 or 9 (``doc/crossings.rst``
   section 1). The crossings and sign-off corners still trim inside the
   window. Attempts 8.1, 8.2 and this one are the three recorded for the
   0.5% aimed for.

9. Trim DAC, second pass
========================

9.1 Steps unequal with the code-8 current held
   With the code-8 ratio fixed, the two-way law (A + c)/(B + 15 - c) has one
   free parameter, and the largest step stayed at 1.04 to 1.05 times the mean
   step (3.45% at a span of 1.62). A wider span only made the steps less
   equal.

9.2 Cell size alone did not hold the steps
   Cells of four times the area halved the DAC's own step error, but with the
   two-way law 4 of 30 samples still stepped more than 3.5% (largest 3.53%).
   The rest of the spread comes from the common Gm error, which changes the
   1/(1 + x) compression of every step. With the three-way law all 30 samples
   hold (3.265% to 3.402%, ``make trim-mismatch``).

9.3 Mixed cell types
   A string of two W 5 L 20 carries 6% to 11% more than one device of the
   same W/L in the kit's model, and the offset moves 1.5% from 0 C to 70 C.
   With steered cells as arrays and fixed cells single, the code-8 current
   fell to 129.8 nA and drifted -1.2%. Every cell is now the same array.

9.4 Per-code vector lost
   A vector made in an analysis plot vanished at ``destroy all``. The search
   makes it in the const plot.

9.5 Larger gate line slows start-up
   Four times the cell area lengthens the final approach of the DAC's gate
   line after the boost opens (C n UT/idac), about 150 us more at slow. It
   stays within the start-up row.

9.6 Extra cells in another size bin
   The first three-way cells were single W 1.28 L 20 devices, in another size
   bin than the W 5 L 20 cell devices, so their share e would move with corner
   and temperature. Each extra cell is now five cell devices in series.

9.7 DAC bench read the supply
   The ``dac`` bench took the DAC's output current from its supply, which with
   three-way steering also carries the dumped extra cells. It now reads the
   output diode's own current.

10. Drawn core
==============

10.1 Metal3 area at via stacks
   The metal3 pad between via2 and via3 was 0.38 um square, under the
   minimum area in both KLayout and Magic. The pads are now 0.5 um.

10.2 Top-plate contact counted as plate capacitance
   On the first extraction the cutoff fell 5.4%. Magic counts metal4 over
   capm as overlap to metal3, which added 36 fF to each 20 um unit. The top
   plates are contacted by a strip over 10% of the plate, which leaves 6 fF.

10.3 MIM contact width on trimmed plates
   At 10% cover the contact of the 9.88 um plate was under 0.32 um wide. The
   trimmed plates use 20%, and the via4 sits 2.6 um beside the contact strip
   because a via4 stacked on it made Magic split the contact.

10.4 Cutoff fell 3.2% on the extraction
   With the estimated 100 fF wire loads removed, the core's cutoff on the
   extraction was 3.2% under the schematic's (``core_passband`` bench at tt,
   9.682 kHz against 10.006 kHz). The extracted wiring is 0.29 pF to 0.69 pF a
   node, coupling included, and the drawn fingers of W 5 give 0.5% less Gm than
   one W 100 device in the kit's model. The pair is now written as its drawn
   fingers, and the capacitors were resized to 26, 27, 18 and 6 units with new
   trimmed plates. The schematic with the extracted wiring as grounded loads
   then read within 0.1% of the extraction.

11. Benches, second pass
========================

11.1 Parallel runs exhausted the memory
   Each ngspice run with the kit's models takes about 750 MB. Four ``make
   crossings`` streams and three others, each with mismatch samples in
   parallel, reached 22 GB and the kernel killed runs (exit code -9). The long
   targets are run one at a time, each using the cores for its own samples.

11.2 Pair gm from one finger
   With the pair written as fingers, the ``ota`` bench first scaled one
   finger's gm by twenty, which under mismatch read that finger alone. It now
   sums the twenty fingers.

12. Model
=========

12.1 THD of the model 15 dB under the transistors
   With only the differential cubic, the model gave -80.6 dB at 60 mV and tt
   against -65.2 dB from the ``thd`` bench, and 10 dB to 28 dB under it over
   the corners and common modes. At 1 kHz each OTA's differential input is
   about 9 mV, while its inputs and output all move with the 60 mV input. The
   second harmonic at the output (32 uV at tt) follows the OTA's output
   current against that common voltage, which changes by 1.7 times from
   0.28 V to 0.38 V as the transistors' second harmonic does. The model's
   output term is now a cubic in the node voltage (go, gq, gc), fitted with
   the OTA's inputs on its output, and it reads within 0 dB to 3.6 dB of the
   transistors.

12.2 Blocker source at zero in the transient
   The model's transient gave the same THD at every common mode. The blocker
   source carried the common mode as its DC value only, and its sine started
   at 0 V, so every node ran at 0 V in the transient. The sine's offset is
   now the common mode.

12.3 Record started after its first sample
   The first output point of a transient started at its start time lay
   56 ns after it, so the first ADC sample had no waveform under it and the
   record stopped. The saved waveform now starts 20 us before the record.

13. Drawn leaves and the macro
==============================

13.1 Follower fingers outside the kit's size bin
   The follower was first drawn as eight fingers of W 5. In the kit's model
   W 5 falls in another size bin than the schematic's W 40, and the output
   sat 12.6 mV lower on the extraction. It is drawn as four fingers of W 10,
   which leaves 4 mV against the schematic (``buffer`` bench at tt).

13.2 Start-up current read on a single-device copy
   With the bias drawn, the ``bias`` bench can no longer probe its devices.
   A copy of xsu as one device read 1.89 nA against 3.73 nA, because xsu
   sits in triode with about 10 mV across it and its current depends on the
   five drawn fingers. The bench now reads copies of the pull-downs and the
   kick, which carry xsu's current at DC.

13.3 Via1 arrays at the supply ring
   The rails were first stacked up to the ring through two-by-two via arrays
   at the primitives' pitch of twice the cut, 0.15 um apart against the
   0.17 um of via.2, and KLayout found 28 errors. One stack a rail is
   enough for the microamps it carries.

13.4 Trim piece shortened under the bias wiring
   Shortening R_b's trim piece from L 220 to L 215, to centre the window on
   the crossed corners, moved the piece's pads under the bias's fixed buses,
   and LVS found gn shorted to gq. The piece was kept at L 220, which puts
   the window 0.2% under the centre that L 215 would give.

14. Trimmed cutoff at the crossed corners
=========================================

At ss with low R and C, 1.62 V and 0 C the trim sits at code 0 and cannot
take out a die's own Gm error. With the window centred, the two corners
leave about 0.2 kHz from their nominal cutoff to each edge of the window, so
three sigma of the cutoff must stay under about 0.07 kHz at code 0, where the
degeneration is weakest (x = 0.62). Before this step the sigma there was
0.124 kHz and 2 of 30 samples trimmed above 10.5 kHz (``make f3db-mismatch``).
Each attempt below ran 30 fixed-seed samples of the ``ac`` bench with
``bench/mismatch.toml`` and is recorded as run.

14.1 Bias pair and bias mirrors at four times their area
   Pair W 520 L 2, NMOS cells W 20 L 20 and PMOS cells W 16 L 16, with the
   same W/L, on the extracted core: sigma 0.114 kHz at slow_low_rc against
   0.124 kHz. The longer pair also moved the nominal cutoff 1.6% up, and 14
   of 30 samples trimmed above 10.5 kHz. The bias current is not the main
   term, and the change was not kept.

14.2 OTA tails and DAC diode at four times their area
   Each tail and the DAC's output diode as two strings of two W 16 L 8
   (512 um2) in place of W 8 L 4, with the core as a schematic: sigma
   0.075 kHz at slow_low_rc against 0.090 kHz for the same schematic before
   the change, and 0.036 kHz at fast_high_rc. The nominal cutoff moved 1.3%
   down at both corners.

14.3 Tails and diode drawn, window recentred
   The change of 14.2 drawn in the core, with R_b's trim piece at L 215, on
   the extracted core: 9.979 kHz to 10.319 kHz at slow_low_rc and 9.579 kHz
   to 9.726 kHz at fast_high_rc, 30 of 30 inside the window at both. This is
   the change taken into the design, with the trim piece kept at L 220 (entry
   13.4). The run on the drawn leaves is recorded in ``doc/crossings.rst``.

14.4 The far-supply crossings, open
   ``make f3db-mismatch`` ran only the crossed corners at their own supply.
   The held cutoff rises with the supply, 2.0% from 1.62 V to 1.98 V at ss
   with low R and C and 0 C, and 0.9% at ff with high R and C and 70 C
   (``make crossings``), so the other supply of each pairing sits nearer
   the window's edge: nominal 10.371 kHz at slow_low_rc_high and 9.530 kHz
   at ff with high R and C, 1.62 V and 0 C. At the end codes the samples
   spread with sigma 0.074 kHz and 0.040 kHz, and 4 of 30 fall outside the
   window at each (``make f3db-mismatch``, which now runs both corners).
   Not mended: the two misses stand in ``signoff/pending``.

15. The whole filter on the drawn leaves
========================================

15.1 Function bench clocked for its whole run
   The ``function`` bench clocked the sampler from power-up and ran for
   4.2 ms, which took 56,233 timepoints and 23 to 39 minutes a corner on the
   extracted core, bias and buffer. The 2 ns clock edges cost about 17
   timepoints a microsecond against 2 without them. The sampler's clocks now
   start at 1.1 ms, 0.1 ms before the first sample that is read, and the run
   ends at 2.2 ms after exactly one period of 80 samples, which a sine fit
   with offset takes exactly. At tt it took 20,178 timepoints and 569 s
   (``signoff sim signoff/boslf.toml function --corner tt``, run beside other
   jobs), with the same gain of -0.178 dB as the 4.2 ms run. In the clean
   ``.ci/run`` it took 407 s, 381 s and 447 s at tt, slow and fast.

15.2 Fingers of the bias cascodes
   The bias's 144 devices were 703 instances on its extraction, most of them
   W 5 fingers of cascodes that need no matching area. The cascodes are now
   drawn turned across their bands as W 10 and W 8 fingers (four and five a
   cell), and the start-up devices with fewer fingers, which leaves 501
   instances. The first draw left three cascode gates floating, because the
   gate strip ended at the mirror units' contacts (LVS), and it gave each
   PMOS cascode its own n-well 0.045 um from the next (nwell.2a). The strip
   now spans the cascodes and one n-well covers the band. The settling of
   the bias went from 158, 221 and 112 us to 134, 201 and 90 us at tt, slow
   and fast (``signoff run signoff/boslf_bias.toml``).

15.3 Trim DAC extraction slow from power-up (open)
   On the DAC's extraction the bias and DAC alone, powered from zero by a
   10 us ramp, had reached 0.3 us after 150 s, against 26 timepoints with
   the DAC's schematic. Deleting the 195 couplings of the vbp track into the
   unit strings' midpoints cured that run, so vbp was lifted to metal4 over
   the tap channels with vss strips on metal2 and metal3 under it. That run
   then took 26 timepoints, but on a 1 ms ramp the extraction still stalled,
   both in the ``startup`` bench (not done after 30 minutes at tt) and in
   the bias and DAC pair alone, which crept from about 71 us on (0.13 V of
   supply) at about 10 ns a second, against 1,390 timepoints and 33 s with
   the schematic. It stalled the same way with every extracted capacitor
   deleted, and with Gear integration, KLU, trtol of 20, reltol of 1e-3 or
   xmu of 0.3.

   Bisection on the pair (each run cut off after a fixed number of
   timepoints) found two causes, and the run went through only with both
   removed. The two units of a string shared one diffusion stripe, so each
   floating midpoint had half the schematic's junction (ad 0.725 against
   1.45), and inside each cascode the vbp stripes sat beside the source
   stripes, about 2.1 fF into a node that floats at power-up. Without
   capacitors the pair stalled at about 320 us, and with the schematic's
   midpoint junctions it finished in 1,441 timepoints. Every string unit is
   now its own finger, the midpoints are joined in li across a diffusion
   break (ad 1.45), and every cascode is drawn in bare li with its drain
   contacted only under its own track, which takes each source-to-vbp
   coupling from 2.1 fF to about 0.3 fF. The pair now powers up on a 1 ms
   ramp in 1,418 timepoints and 47 s, and the ``startup`` bench with the
   DAC extracted settles in 417.4 us and 189.3 us at tt and 570.8 us and
   409.0 us at slow (1 us and 1 ms ramps). At fast the 1 ms ramp had not
   finished after 26 minutes, against about 3 minutes with the DAC's
   schematic, and the cause is not found, so the filter's benches still
   simulate the DAC's schematic.

15.4 Macro area
   The macro measured 291,894 um2 against the 250,000 um2 aimed for. The
   trim DAC came out at 81,608 um2 with a full-size dummy ring and a 22 um
   column of switches beside its array. Each row end now holds one short
   dummy finger, the outer fixed rows stand as the bit rows' dummies, and the
   output diode sits in the switch column, which brings the DAC to 67,731 um2.
   The macro stacks the DAC, turned a quarter, under the buffer, puts the
   bias along the top edge over the core, and narrows the ring to 2 um, so it
   measures 247,712 um2 (``make layout``).

15.5 Long runs exhausted the memory
   Started side by side, the long make targets ran out of memory and the
   kernel ended three runs of ``make spread``. Each ``signoff sim`` of
   ``make crossings`` took every core and ran the mismatch samples of the
   ``ac`` bench too, so about 29 ngspice processes of about 1 GB each were
   running at once. The crossings now run two cores a bench without
   samples, which the mismatch targets cover, and the mismatch and spread
   targets take their core count from the make call.
