=========================================================
boslf 10 kHz fourth-order Butterworth low-pass, SKY130
=========================================================

boslf is a fourth-order Butterworth low-pass filter with a 10.0 kHz cutoff,
built as a leap-frog OTA-C ladder. It is the always-on anti-aliasing stage in
front of a voice-activity ADC that samples a 2 pF capacitor at 80 kS/s, and it
draws about 1.5 uA from a 1.62 V to 1.98 V supply over 0 C to 70 C.

Four source-degenerated PMOS-input transconductors integrate on grounded MIM
capacitors, and the fourth is closed by its own damping input. A constant-gm
beta multiplier sets every transconductance from the same poly resistor that
degenerates the OTAs, so the cutoff follows 1/(RC) only. A 4-bit current trim
DAC takes out the R x C spread of the kit in steps of about 3.3%, and its code
comes from a small register outside the analog top level. A folded
flipped-voltage follower drives the sampling capacitor.

1. Block diagram
================

The signal path and the bias path are shown below.

::

   in --[source]--> OTA1 --v1--> OTA2 --v2--> OTA3 --v3--> OTA4 --v4--> buffer --> out --> 2 pF, 80 kS/s
                    - v2  C1     - v3  C2     - v4  C3     - v4  C4
   boslf_bias --idac--> boslf_trim_dac <-- t[3:0] <-- boslf_trim_reg (bus clock)
              \                       \--vbp--> tails of OTA1 to OTA4
               \--ibuf--> boslf_buffer

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - View
     - Function
   * - ``boslf_core``
     - SPICE, drawn
     - four integrators ``boslf_ota`` and their MIM arrays (21.6, 22.2, 15.2
       and 5.2 pF), common-centroid with a dummy ring
   * - ``boslf_bias``
     - SPICE
     - PMOS beta multiplier in weak inversion, 100 nA, with start-up
   * - ``boslf_trim_dac``
     - SPICE
     - 4-bit three-way current steering, (57.5 + 1.2 c)/(14 + 15 - c)
   * - ``boslf_buffer``
     - SPICE
     - folded flipped-voltage follower for the 2 pF sampling load
   * - ``boslf``
     - SPICE, Verilog-A model
     - analog top level
   * - ``boslf_trim_reg``
     - SystemVerilog, sky130hd layout
     - trim register with write lock, in the digital domain

2. Ports
========

The analog top level ``boslf`` has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - ``in``
     - input
     - 0.33 V +/- 0.05 V common mode, 60 mV peak, source up to 10 kOhm
   * - ``out``
     - output
     - in plus one PMOS V_SG, 1.0 V to 1.45 V, into the ADC's 2 pF
   * - ``t0`` to ``t3``
     - input
     - static CMOS trim code, 0 or VDD
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V, 0 V

The ADC must reset its sampling capacitor to a level between 0.8 V and 1.0 V
before each acquisition, and an acquisition lasts 6.25 us.

3. Trim register
================

``boslf_trim_reg`` holds the trim code and drives ``t[3:0]``. It is clocked
by the microcontroller's 50 MHz bus clock. Its ports are given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Reset value
     - Function
   * - ``clk``
     - input
     - 1
     -
     - bus clock, 50 MHz
   * - ``rst_n``
     - input
     - 1
     -
     - asynchronous active-low reset, released synchronously to ``clk``
   * - ``write``
     - input
     - 1
     -
     - write strobe, loads ``write_data`` into ``t`` while unlocked
   * - ``write_data``
     - input
     - 4
     -
     - code to load
   * - ``lock``
     - input
     - 1
     -
     - lock strobe, sets ``locked``
   * - ``t``
     - output
     - 4
     - 8 (4'b1000)
     - trim code to ``t0`` to ``t3``
   * - ``locked``
     - output
     - 1
     - 0
     - lock bit, readable

A reset returns the code to 8 and clears the lock. Firmware must then load the
code found at test for the die and set the lock, after which writes are
ignored until the next reset. A write and a lock in the same cycle load the
code and then lock it.

4. Electrical characteristics
=============================

The table below gives every row of the specification at the three sign-off
corners. Corners are tt (1.8 V, 27 C), slow (ss with high R and C, 1.62 V,
0 C) and fast (ff with low R and C, 1.98 V, 70 C). Except in the start-up
row, the code is chosen at 27 C and 1.8 V for each process corner and held at
the corner. Every figure in this table comes from the
``signoff run signoff/boslf.toml`` of the ``.ci/run`` of this release, with
``boslf_core``, ``boslf_bias`` and ``boslf_buffer`` simulated on their
extractions from the drawn layout, ``boslf_trim_dac`` as
its schematic with junction areas, and the top level's wiring from the
macro's extraction. The text, tables and curves of sections 5 to 11 come
from ``make datasheet`` (which runs ``make model-records``),
``make trim-mismatch`` and ``make f3db-mismatch`` of this release, which
simulate the blocks in the same way. The margin is the distance to the limit
at the worst corner as a share of the limit (of the window for two-sided
limits).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - Bench
     - Margin
   * - -3 dB frequency after trim
     - 9.5 to 10.5
     - 9.952
     - 9.820
     - 10.038
     - kHz
     - ``ac``
     - 32%
   * - Passband deviation from the Butterworth to 5 kHz
     - at most 0.5
     - 0.020
     - 0.027
     - 0.016
     - dB
     - ``ac``
     - 95%
   * - Attenuation at 40 kHz
     - at least 42
     - 50.3
     - 50.2
     - 50.7
     - dB
     - ``ac``
     - 20%
   * - Output noise, 10 Hz to 20 kHz, from .noise
     - at most 150
     - 84.0
     - 80.3
     - 88.9
     - uV rms
     - ``noise``
     - 41%
   * - THD, 1 kHz, 60 mV peak
     - at most -40
     - -65.7
     - -65.3
     - -64.3
     - dB
     - ``thd``
     - 61%
   * - THD at 0.28 V and 0.38 V common mode
     - at most -40
     - -61.5, -68.5
     - -60.2, -68.7
     - -60.4, -66.9
     - dB
     - ``thd``
     - 50%
   * - Output offset before trim, 3 sigma of 30 samples at tt
     - within +/-40
     - 7.27
     -
     -
     - mV
     - ``offset``
     - 82%
   * - Supply current after trim
     - at most 4
     - 1.43
     - 1.61
     - 1.47
     - uA
     - ``supply``
     - 60%
   * - 1 kHz gain of the held ADC samples
     - -1.0 to 0.5
     - -0.178
     - -0.140
     - -0.203
     - dB
     - ``function``
     - 43%
   * - Settling after a 1 us supply ramp at the reset code 8, within 2 mV
     - at most 1000
     - 388
     - 541
     - 270
     - us
     - ``startup``
     - 46%
   * - Buffer phase margin with 2 pF
     - at least 45
     - 51.7
     - 52.9
     - 50.9
     - deg
     - ``stability``
     - 13%
   * - Damped integrator phase margin, code 15
     - at least 60
     - 89.2
     - 89.4
     - 89.1
     - deg
     - ``stability``
     - 48%
   * - Smallest DC gain, input 0.21 V to 0.47 V after trim
     - at least 0.95
     - 0.966
     - 0.965
     - 0.964
     - 
     - ``range``
     - 28%
   * - Model -3 dB frequency against the transistors
     - -3 to 3
     - -1.44
     - -1.17
     - -1.73
     - %
     - ``model``
     - 42%

The output noise is 84.0 uV at tt and the THD -65.7 dB, so both stretch rows
of the specification (100 uV and -46 dB) are met. The passband deviation of
the worst of 10 fixed-seed mismatch samples at tt is 0.068 dB. Over 30
samples, the three-sigma band of the output offset about its mean runs from
-6.9 mV to +7.3 mV.

5. Trim
=======

The untrimmed cutoff and the code chosen at each process corner are given
below (``trim`` bench of ``make datasheet``, 27 C and 1.8 V, core, bias and
buffer extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cutoff at code 8 (kHz)
     - Code chosen
     - Largest step (%)
   * - tt
     - 9.952
     - 8
     - 3.37
   * - slow
     - 7.917
     - 15
     - 3.38
   * - fast
     - 12.977
     - 0
     - 3.34

Each step raises the cutoff by about 3.3%, and the 16 codes span a ratio of
1.63 (7.676 kHz to 12.488 kHz at tt). Over every process and R/C combination
of the kit the untrimmed cutoff lies between 7.690 kHz and 13.362 kHz at
27 C (``make spread``). With the code held, the cutoff at 0 C and at 70 C
lies 0.27% to 0.67% under its value at 27 C. Over 30 fixed-seed mismatch
samples at tt the largest step lies between 3.288% and 3.409%
(``make trim-mismatch``). The trimmed cutoff of 30 samples stays within
9.5 kHz to 10.5 kHz at tt (9.881 kHz to 10.091 kHz) and at the two crossed
corners below (``make f3db-mismatch``). At ss with low R and C, 1.62 V and
0 C, code 0 leaves no room and the samples lie between 10.064 kHz and
10.366 kHz. At ff with high R and C, 1.98 V and 70 C, code 15 holds them
between 9.614 kHz and 9.743 kHz. At ff with high R and C and 1.62 V, code 15
leaves no room, and mismatch samples fall below 9.5 kHz: at 0 C, 4 of 30 lie
between 9.475 kHz and 9.629 kHz. At ss with low R and C and 1.98 V, code 0
leaves no room, and at 0 C 4 of 30 lie between 10.274 kHz and 10.573 kHz,
above the window.

.. figure:: boslf_trim.png

   Cutoff against code at the three corners, with the chosen code circled.
   Generated by ``make datasheet`` (``python3 -m boslf.datasheet``) from the
   ``trim`` bench with the core, bias and buffer extracted.

6. Frequency response
=====================

The response after trim follows the Butterworth within 0.03 dB up to 5 kHz
at every corner (0.020 dB at tt, 0.027 dB at slow and 0.016 dB at fast). The
-3 dB frequency is 9.952 kHz at tt, 9.820 kHz at slow and 10.038 kHz at
fast, and the attenuation at 40 kHz is 50.2 dB or more (``ac`` bench of
``make datasheet`` with the core, bias and buffer extracted).

.. figure:: boslf_response.png

   Response after trim at tt, slow and fast against the 10.0 kHz Butterworth.
   Generated by ``make datasheet`` from the ``ac`` bench with the core, bias
   and buffer extracted.

7. Noise
========

The output noise splits by block as follows (``noise`` bench of ``make
datasheet``, root sum of squares from 10 Hz to 20 kHz, taken from the
bench's post-processing at each corner). ngspice's .noise gives it for the
continuous-time filter, and the ADC's sampling is not included.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (uV rms)
     - slow (uV rms)
     - fast (uV rms)
   * - ``boslf_core``, four OTAs
     - 68.1
     - 63.5
     - 74.7
   * - ``boslf_bias``, through the buffer's reference current
     - 36.2
     - 35.9
     - 35.9
   * - ``boslf_buffer``
     - 33.3
     - 33.5
     - 32.3
   * - 10 kOhm source
     - 1.3
     - 1.3
     - 1.3
   * - ``boslf_trim_dac``
     - 0.65
     - 0.61
     - 0.78
   * - Total
     - 84.0
     - 80.3
     - 88.9

.. figure:: boslf_noise.png

   Output noise density after trim at the three corners. Generated by
   ``make datasheet`` from the ``noise`` bench with the core, bias and buffer
   extracted.

8. Distortion
=============

THD at 60 mV peak and 1 kHz is -65.7 dB at tt on the transistors, with the
core, bias and buffer extracted (``thd`` bench of ``make model-records``). At
1 kHz every ladder node follows the input, so the distortion comes from each
OTA's output current changing with the voltage on its output and inputs,
which move together, more than from its small differential input. The
distortion therefore rises towards the low end of the common-mode range,
where the OTA mirrors approach their floor.

THD against amplitude is a record too long for the transistors and is taken
from the Verilog-A model (section 11) fitted at each corner. It is given up to
120 mV peak, because the input range row holds down to 0.21 V, 0.12 V under
the 0.33 V common mode. Beyond that the transistors stop following and the
model no longer applies. The figures below are the model's, from ``make
model-records``.

.. list-table::
   :header-rows: 1

   * - Amplitude (mV peak)
     - tt (dB)
     - slow (dB)
     - fast (dB)
   * - 10
     - -81.6
     - -80.5
     - -80.6
   * - 20
     - -75.6
     - -74.4
     - -74.6
   * - 40
     - -69.5
     - -68.4
     - -68.6
   * - 60
     - -66.0
     - -64.9
     - -65.0
   * - 80
     - -63.5
     - -62.3
     - -62.5
   * - 100
     - -61.5
     - -60.3
     - -60.5
   * - 120
     - -59.8
     - -58.7
     - -58.8

Before the curve is used, the model is compared at 60 mV with the ``thd``
bench on the transistors at both ends of the common-mode range, in the same
``make model-records`` run. The difference (model minus transistors) is given
below. The model reads up to 2.3 dB low at 0.38 V and up to 1.8 dB low at
0.28 V. At 0.33 V it lies within 0.7 dB of the transistors, and at slow it
reads 0.4 dB high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode (V)
     - Model (dB)
     - Transistors (dB)
     - Difference (dB)
   * - tt
     - 0.28 / 0.33 / 0.38
     - -63.0 / -66.0 / -70.7
     - -61.5 / -65.7 / -68.5
     - -1.5 / -0.3 / -2.2
   * - slow
     - 0.28 / 0.33 / 0.38
     - -61.3 / -64.9 / -70.9
     - -60.2 / -65.3 / -68.7
     - -1.1 / +0.4 / -2.2
   * - fast
     - 0.28 / 0.33 / 0.38
     - -62.2 / -65.0 / -69.2
     - -60.4 / -64.3 / -66.9
     - -1.8 / -0.7 / -2.3

.. figure:: boslf_thd_amplitude.png

   THD against input amplitude from the model (lines) and from the ``thd``
   bench with the core, bias and buffer extracted at 60 mV and three common
   modes (crosses). Generated by ``make model-records`` (``python3 -m
   boslf.model_records``).

The spectrum below is the model's output sampled at 80 kS/s over 8192
samples, with 60 mV at 1005.9 Hz and a 10 mV blocker at 75.01 kHz. The
blocker folds to 4.99 kHz at -70.7 dB of its own input level at tt (-71.0 dB
at slow and -70.5 dB at fast), and the THD of the sampled record is -66.0 dB
at tt.

.. figure:: boslf_spectrum.png

   Output of the model at tt sampled at 80 kS/s, coherent, no window.
   Generated by ``make model-records``.

9. Supply rejection
===================

The rejection of a supply ripple at ``out`` is given below (``psrr`` bench of
``make datasheet``, -20 log10 of v(out)/v(vdd), after trim, input at DC
through 10 kOhm, core, bias and buffer extracted). The specification sets no
limit for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - 1 kHz (dB)
     - 10 kHz (dB)
     - 80 kHz (dB)
   * - tt
     - 8
     - 50.7
     - 29.9
     - 22.6
   * - slow
     - 15
     - 49.9
     - 28.0
     - 20.2
   * - fast
     - 0
     - 51.5
     - 32.1
     - 25.0

The ladder itself rejects the ripple well. In the ``psrr`` run on the design
before the bias, DAC and buffer were drawn, v4 was 36 dB down at 80 kHz at
tt, and this release's run does not record v4. At higher frequencies the
ripple reaches the output through the buffer's bias current, whose mirror
gates follow VDD, and through the follower's own supply. Note that ripple
near 80 kHz folds to near DC in the ADC, so the supply of boslf should be
filtered or taken from a quiet regulator.

10. Start-up
============

The figures are taken with the trim pins at the reset code 8. From a supply
ramp of 1 us the output settles within 2 mV of its final value after 388 us
at tt, 541 us at slow and 270 us at fast (``startup`` bench of
``make datasheet`` with the core, bias and buffer extracted). After a 1 ms
ramp it settles 172 us, 384 us and 0 us after the end of the ramp (a value
of 0 means that the output had settled before the ramp ended). At a corner's
own code the output can take longer to settle (at fast, code 0). The bias
starts from zero at every corner. Firmware must load the trim code after every
reset of the register.

.. figure:: boslf_startup.png

   Output and supply from a 1 us supply ramp at the three corners. Generated
   by ``make datasheet`` from the ``startup`` bench with the core, bias and
   buffer extracted.

11. Model
=========

``model/boslf.va`` models the ladder with four state equations,

   C_k dv_k/dt = gm_k (vd_k - a3_k vd_k^3) - (go_k dv_k + gq_k dv_k^2 + gc_k dv_k^3)

with dv_k = v_k - vcm and vd_k the OTA's input difference, and the buffer as
out = shift + gain v4. It is compiled by OpenVAF (``make model``) and loaded
into ngspice with ``pre_osdi``. The ``model`` bench fits it at each corner from
simulations at that corner: the trim search on the transistor filter, the
OTA schematic at the chosen code with the extracted bias (gm and its phase at
10 kHz, a3 from a differential sweep of +/-80 mV, go, gq and gc from a sweep
of 0.22 V to 0.44 V with the inputs on the output), the extracted buffer
(gain, shift) and each node of the extracted core (C_k as Im(Y)/w at 1 kHz
with the four nodes held). The fitted parameters are given below
(``signoff sim signoff/boslf.toml model --corner tt,slow,fast`` in ``make
model-records``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - Code
     - 8
     - 15
     - 0
     -
   * - gm
     - 0.903
     - 1.002
     - 0.805
     - uS
   * - gm phase at 10 kHz
     - -0.48
     - -0.38
     - -0.58
     - deg
   * - go
     - 11.62
     - 12.73
     - 10.98
     - nS
   * - gq
     - -6.98
     - -8.80
     - -6.96
     - nS/V
   * - gc
     - 21.1
     - 30.8
     - 20.1
     - nS/V^2
   * - a3
     - 6.84
     - 3.20
     - 10.97
     - 1/V^2
   * - C1, C2, C3, C4
     - 22.32, 23.03, 15.86, 5.57
     - 25.03, 25.81, 17.76, 6.22
     - 19.77, 20.41, 14.08, 4.96
     - pF
   * - Buffer gain
     - 0.99875
     - 0.99875
     - 0.99875
     -
   * - Buffer shift
     - 0.894
     - 0.955
     - 0.808
     - V
   * - Model cutoff
     - 9.809
     - 9.705
     - 9.864
     - kHz
   * - Transistor cutoff
     - 9.952
     - 9.820
     - 10.038
     - kHz
   * - Model DC gain
     - -0.236
     - -0.233
     - -0.250
     - dB
   * - Transistor DC gain
     - -0.236
     - -0.233
     - -0.250
     - dB

The model's cutoff reads 1.2% to 1.7% under the transistors'. The model has
no excess phase, while each OTA's transconductance lags by 0.38 to 0.58
degrees at 10 kHz (the mirror pole), which raises the Q of the ladder's
poles. The model is offset-free and holds only the four OTAs' own
nonlinearity, so it shows neither the buffer's distortion nor the mirror floor
below 0.21 V.

12. Layout and area
===================

Every analog block is drawn by its own short klayout.db script in ``layout/``,
with the kit's device generators run in Magic and the shared drawing
primitives of ``layout/primitives.py``. Each leaf is signed off on its own
extraction with zero DRC errors in KLayout and Magic, an LVS match in netgen
and one row of its own at tt, slow and fast. The leaves, their matching and
their areas are listed below (``signoff run`` of each configuration).

.. list-table::
   :header-rows: 1

   * - Cell
     - Matching
     - Own row
     - Area (um2)
   * - ``boslf_core``
     - each input pair A B B A in three wells, resistor arrays with dummy
       ends, one common-centroid MIM array with a dummy ring
     - passband of v4 against a Butterworth at the core's own cutoff
     - 119,440
   * - ``boslf_trim_dac``
     - one array of 29 rows of three cells, every bit point-symmetric about
       the centre cell, extra strings beside their bit, one short dummy
       finger at each row end, the outer fixed rows standing as the bit
       rows' dummies; output diode drawn as the OTA tail
     - largest step of the tail current between codes
     - 67,731
   * - ``boslf_bias``
     - the nine pair units in one row K K K K A K K K K with end dummies,
       R_b in the OTA legs' 100 kOhm unit with dummy strips, each mirror
       group interleaved along its row
     - settling after a 1 us supply ramp
     - 21,211
   * - ``boslf_buffer``
     - sink and reference units interleaved with end dummies, source units
       about their diode, follower in its own well beside the shunt,
       compensation under the vdd rail
     - smallest gain over v4 from 0.19 V to 0.47 V
     - 5,768

``layout/boslf.py`` places the four leaves, joins them with straight wires on
fixed tracks, and draws a supply ring of metal4 and metal5, 2 um wide (vss
outside, vdd inside). The trim DAC, turned a quarter, sits under the buffer in
the left column, the core beside it with its capacitor array at the right,
and the bias along the top edge over the core. The trim pins leave at the
bottom edge under the DAC, ``out`` at the left edge and ``in`` at the top.
Magic writes the LEF abstract, in which ``vdd`` and ``vss`` are the supply
pins (``USE POWER`` and ``USE GROUND``), ``in`` and ``t0`` to ``t3`` inputs and
``out`` the output. The macro is 693.6 um x 357.1 um, 247,712 um2 against the
250,000 um2 aimed for. Its flat extraction is signed off on the cutoff after
trim (``signoff run signoff/boslf_macro.toml``).

.. figure:: boslf_layout.png

   The macro. Generated by ``make layout-png`` from the GDS that ``make
   layout`` builds.

The trim register goes through the kit's stock OpenROAD flow on sky130hd
(``flow`` bench, ``python3 -m boslf.flow``) at a 50 MHz clock, timed after
routing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners with a 5% derate. The results are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Setup slack (ns)
     - 13.195
     - 14.946
     - at least 0
   * - Hold slack (ns)
     - 1.804
     - 0.451
     - at least 0
   * - Routing DRC and antenna violations
     - 0
     - 0
     - 0

The routed register holds 35 logic cells (5 flip-flops) on a 60 um x 60 um
die. Its self-checking testbench predicts ``t[3:0]`` after every clock over a
fixed-seed sequence of 4,000 random cycles and the sequence trim, lock, reset,
reload, with no failure (``logic`` bench), and no output is unknown after
reset in Icarus.

13. Views delivered
===================

The IP ships the views listed below.

.. list-table::
   :header-rows: 1

   * - View
     - Files
   * - Schematics
     - ``netlist/*.sp`` (ngspice, SKY130 devices)
   * - Layout
     - ``layout/*.py``; the macro's GDS ``build/layout/boslf.gds`` and LEF
       ``build/layout/boslf.lef``, with each leaf's GDS, built by ``make
       layout``
   * - Behavioural model
     - ``model/boslf.va``, fitted per corner by the ``model`` bench
   * - Trim register
     - ``rtl/boslf_trim_reg.sv``, flow set-up in ``flow/``
   * - Testbenches
     - ``bench/``
   * - Sign-off
     - ``signoff/boslf.toml``, ``signoff/boslf_macro.toml`` and one
       configuration for each drawn leaf
