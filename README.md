# boslf

boslf is a fourth-order Butterworth low-pass filter with a 10.0 kHz cutoff, built as a leap-frog OTA-C ladder in SKY130. It is the always-on anti-aliasing stage in front of the voice-activity ADC of a low-power microcontroller, which samples a 2 pF capacitor at 80 kS/s. It draws about 1.4 uA from 1.62 V to 1.98 V over 0 C to 70 C.

Four source-degenerated transconductors integrate on grounded MIM capacitors, and the fourth is closed by its own damping input. A constant-gm beta multiplier sets every gm from the same poly resistor that degenerates the OTAs, so the degeneration factor holds over process and temperature and the cutoff follows 1/(RC). A 4-bit three-way current-steering trim DAC, whose ratio (A + 1.2 c)/(B + 15 - c) gives equal steps of 3.3% after the OTA's degeneration, takes out the R x C spread. A folded flipped-voltage follower drives the sampling capacitor. Every analog block is drawn, the four leaves are assembled into one macro with a supply ring, its pins and a LEF abstract, and every figure below is simulated on the extractions of the core, bias and buffer, with the trim DAC as its schematic.

## 1. Block diagram

```
  in --[10k]--+->|+ OTA1 |--v1-+->|+ OTA2 |--v2-+->|+ OTA3 |--v3-+->|+ OTA4 |--v4-+--> buffer --> out --> 2 pF at 80 kS/s
                 |-      |    C1  |-      |    C2  |-      |    C3  |-      |    C4
                  ^ v2             ^ v3             ^ v4             ^ v4
  boslf_bias --idac--> boslf_trim_dac (t[3:0]) --vbp--> tails of OTA1 to OTA4
  boslf_bias --ibuf--> boslf_buffer
```

The blocks are listed below, one subcircuit a file in `netlist/`.

| Cell | Function | Current at tt |
|---|---|---|
| `boslf_ota` | PMOS pair of twenty W 5 L 0.5 fingers a device, each device in its own n-well tied to its source, two 500 kOhm legs to the tail, NMOS mirror W/L 4/4 over 500 kOhm, tail of two strings of two W 16 L 8 | 140 nA |
| `boslf_core` | four `boslf_ota` and four MIM arrays of 20 um x 20 um units, common-centroid with a dummy ring (21.6, 22.2, 15.2 and 5.2 pF), damping input `inn4` brought out | 560 nA |
| `boslf_bias` | PMOS beta multiplier in weak inversion, pair W/L 260/1 at 100 nA, K = 8, R_b 0.8 MOhm of res_high_po, start-up and DAC-line boost | 400 nA |
| `boslf_trim_dac` | 86.5 self-cascoded NMOS cells of 400 um2 (A = 57.5, B = 14) and 15 extra fifth-cells that go to the output or to VDD, code inverters, PMOS output diode of two strings of two W 16 L 8 | 140 nA |
| `boslf_buffer` | folded flipped-voltage follower, 200 nA follower sink, 300 nA output source, 3.3 pF compensation, the follower's drain `fd` and node `x` brought out as two ports | 340 nA |
| `boslf` | top level, the four leaves with `inn4` joined to v4 and `fd` to `x` | |

## 2. Ports

The ports are given in the table below.

| Port | Direction | Level |
|---|---|---|
| `in` | input | 0.33 V +/- 0.05 V common mode, 60 mV peak, source up to 10 kOhm |
| `out` | output | in + one PMOS V_SG, 1.0 V to 1.45 V, drives the ADC's 2 pF sampling capacitor |
| `t0` to `t3` | input | static CMOS trim code, 0 or VDD, reset code 8 |
| `vdd`, `vss` | supply | 1.62 V to 1.98 V, 0 V |

The ADC resets its sampling capacitor to its reference, between 0.8 V and 1.0 V, before each acquisition, and an acquisition lasts 6.25 us (half the 80 kS/s period).

The trim code comes from the register `boslf_trim_reg` (`rtl/boslf_trim_reg.sv`), which sits outside the analog top level in the microcontroller's digital domain, on its 50 MHz bus clock. Its ports are given below. A reset returns the code to 8 and clears the lock, and firmware must then load the die's code and set the lock, after which writes are ignored until the next reset. A write and a lock in the same cycle load the code and then lock it.

| Port | Direction | Width | Reset value | Function |
|---|---|---|---|---|
| `clk` | input | 1 | | bus clock, 50 MHz |
| `rst_n` | input | 1 | | asynchronous active-low reset, released synchronously to `clk` |
| `write` | input | 1 | | write strobe, loads `write_data` into `t` while unlocked |
| `write_data` | input | 4 | | code to load |
| `lock` | input | 1 | | lock strobe, sets `locked` |
| `t` | output | 4 | 8 (4'b1000) | trim code to the pins `t0` to `t3` |
| `locked` | output | 1 | 0 | lock bit, readable |

## 3. Results

Every figure below comes from the filter with its core (`boslf_core`), bias (`boslf_bias`) and buffer (`boslf_buffer`) simulated on their extractions from the drawn layout, the trim DAC (`boslf_trim_dac`) as its schematic with junction areas, and the top level's wiring set from the macro's flat extraction. The DAC is drawn and signed off on its own extraction and inside the macro's. On its extraction the whole filter now powers up at tt and slow from both supply ramps, but at fast the 1 ms ramp still did not finish in 26 minutes, so the filter's benches keep the DAC's schematic, which stands in `signoff/pending`. The figures were taken from the `signoff run signoff/boslf.toml` of the `.ci/run` made on a clean clone of the commit they are published with. Except in the two start-up rows, the code is chosen at 27 C and 1.8 V for each process corner and held at the corner. Corners are tt (1.8 V, 27 C), slow (ss with high R and C, 1.62 V, 0 C) and fast (ff with low R and C, 1.98 V, 70 C). The last column gives the margin at the worst corner as a share of the limit's width, for one-sided limits as a share of the limit, and for the two gain rows as a share of the gap between the limit and a gain of 1. The trim step has 3% in hand, which is all that the span needed by the crossed corners leaves.

| Row | Limit | tt | slow | fast | Unit | Bench | Margin |
|---|---|---|---|---|---|---|---|
| -3 dB frequency after trim | 9.5 to 10.5 | 9.952 | 9.820 | 10.038 | kHz | `ac` | 32% |
| Passband deviation from the Butterworth prototype to 5 kHz | at most 0.5 | 0.020 | 0.027 | 0.016 | dB | `ac` | 95% |
| Passband deviation, worst of 10 mismatch samples at tt | at most 0.5 | 0.068 | | | dB | `ac` | 86% |
| Attenuation at 40 kHz | at least 42 | 50.3 | 50.2 | 50.7 | dB | `ac` | 20% |
| Output noise, 10 Hz to 20 kHz, from .noise | at most 150 (stretch 100) | 84.0 | 80.3 | 88.9 | uV rms | `noise` | 41% |
| THD, 1 kHz, 60 mV peak | at most -40 (stretch -46) | -65.7 | -65.3 | -64.3 | dB | `thd` | 61% |
| THD at 0.28 V and 0.38 V common mode | at most -40 | -61.5, -68.5 | -60.2, -68.7 | -60.4, -66.9 | dB | `thd` | 50% |
| Output offset before trim, 30 samples at tt | 3 sigma within +/-40 | 3 sigma 7.27 | | | mV | `offset` | 82% |
| Supply current after trim, from a transient | at most 4 | 1.43 | 1.61 | 1.47 | uA | `supply` | 60% |
| Largest step between adjacent codes | at most 3.5 | 3.37 | 3.38 | 3.34 | % | `trim` | 3% |
| Cutoff at the reset code, 27 C and 1.8 V | printed | 9.952 | 7.917 | 12.977 | kHz | `trim` |  |
| Code chosen at 27 C and 1.8 V | printed | 8 | 15 | 0 | | `trim` | |
| 1 kHz gain of the held ADC samples, from power-up | -1.0 to 0.5 | -0.178 | -0.140 | -0.203 | dB | `function` | 43% |
| Settling after a 1 us ramp at the reset code 8, within 2 mV of the DC output | at most 1000 | 388 | 541 | 270 | us | `startup` | 46% |
| Settling after a 1 ms ramp at the reset code 8, from the end of the ramp | at most 1000 | 172 | 384 | 0 | us | `startup` | 62% |
| Buffer phase margin with 2 pF | at least 45 | 51.7 | 52.9 | 50.8 | deg | `stability` | 13% |
| Buffer loop gain at 10 Hz, loop broken at its ports | at least 20 | 42.4 | 41.6 | 42.9 | dB | `stability` | 108% |
| Damped integrator phase margin, code 15 | at least 60 | 89.2 | 89.4 | 89.1 | deg | `stability` | 48% |
| Smallest buffer gain, v4 from 0.19 V to 0.47 V | at least 0.95 | 0.9985 | 0.9986 | 0.9985 |  | `buffer` | 97% |
| Smallest DC gain, input from 0.21 V to 0.47 V after trim | at least 0.95 | 0.966 | 0.965 | 0.964 |  | `range` | 28% |
| Supply rejection at 1 kHz, 10 kHz and 80 kHz, after trim | printed | 50.7, 29.9, 22.6 | 49.9, 28.0, 20.2 | 51.5, 32.1, 25.0 | dB | `psrr` | |
| Model -3 dB frequency against the transistors, fitted at the corner | -3 to 3 | -1.44 | -1.17 | -1.73 | % | `model` | 42% |
| Failed checks of the trim register's self-checking testbench | 0 | 0 | | | | `logic` | |
| Unknown outputs after reset in Icarus | 0 | 0 | | | | `logic` | |
| Routing DRC and antenna violations of the trim register | 0 | 0 | | | | `flow` | |
| Worst setup slack, slow and fast Liberty, 5% derate, 50 MHz | at least 0 | 13.195 | | | ns | `flow` | |
| Worst hold slack, slow and fast Liberty, 5% derate, 50 MHz | at least 0 | 0.451 | | | ns | `flow` | |
| Area of the drawn core | printed | 119,439 | | | um2 | layout | |

The untrimmed cutoff spans 7.92 kHz to 12.98 kHz over the sign-off corners, and the trim brings every sign-off corner within 1.8% of 10.0 kHz. No row uses the supply-rejection bench, so its figures come from the `make datasheet` run of this release on the same netlists. A settling time of 0 us after the 1 ms ramp means that the output was within 2 mV of its final value before the ramp had ended. Every stretch row is met. The figures below that miss what was aimed for, and the runs not made on this design, stand in `signoff/pending`.

The model, logic and flow rows have no process corner of their own in the table's sense. The `model` bench fits the Verilog-A model (`model/boslf.va`) at each sign-off corner from the OTA and buffer schematics at the chosen code and from each node of the extracted core, and compares its cutoff with the transistor filter's, so its figures sit under the corner they were fitted at. They come from the model against the extracted core. The model reads 1.1% to 1.7% low because it has no excess phase, while each OTA lags by 0.37 to 0.58 degrees at 10 kHz. The `logic` bench runs the register's testbench (4,000 fixed-seed random cycles and the sequence trim, lock, reset, reload against a reference model) and its reset test in Icarus. The `flow` bench runs the stock OpenROAD flow on sky130hd and times the routed register at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, with setup slack 13.195 and 14.946 ns and hold slack 1.804 and 0.451 ns there. These three rows are judged at tt only, as the specification's lock sets.

Each drawn leaf and the macro are signed off on their own extractions, with zero DRC errors in KLayout and Magic, an LVS match and one row each at tt, slow and fast. The figures below come from the `signoff run` of each configuration in the same `.ci/run`, on the flat extraction of the cell named.

| Configuration | Row | Limit | tt | slow | fast | Unit | Area (um2) |
|---|---|---|---|---|---|---|---|
| `signoff/boslf_core.toml` | v4 against a Butterworth at the core's own cutoff | at most 0.5 | 0.026 | 0.029 | 0.024 | dB | 119,439 |
| `signoff/boslf_trim_dac.toml` | largest step of the four tails' current between codes | at most 9.1 | 8.88 | 8.91 | 8.86 | % | 67,731 |
| `signoff/boslf_bias.toml` | settling of idac and ibuf after a 1 us supply ramp | at most 800 | 134 | 201 | 90 | us | 21,211 |
| `signoff/boslf_buffer.toml` | smallest gain over v4 from 0.19 V to 0.47 V | at least 0.95 | 0.9985 | 0.9986 | 0.9985 | | 5,768 |
| `signoff/boslf_macro.toml` | -3 dB frequency after trim, whole macro extracted | 9.5 to 10.5 | 9.955 | 9.819 | 10.045 | kHz | 247,712 |

The macro (`layout/boslf.py`) stacks the trim DAC, turned a quarter, under the buffer in its left column, places the core beside it with its capacitor array at the right and the bias along the top edge over the core, joins them with straight wires on fixed tracks and draws a ring of metal4 and metal5, 2 um wide, vss outside and vdd inside. It measures 693.6 um x 357.1 um, 247,712 um2 against the 250,000 um2 aimed for. Magic writes its LEF, with `vdd` and `vss` as the supply pins (`USE POWER` and `USE GROUND`), `in` and `t0` to `t3` as inputs and `out` as the output, and signoff checks its size and pin metal. The macro and the core are shown in `doc/boslf_layout.png` and `doc/boslf_core_layout.png`, made by `make layout-png` from the built GDS.

Runs too long for CI are make targets, recorded in `doc/crossings.rst`. Each was run once on this release's drawn leaves, with the core, bias and buffer on their extractions and the trim DAC as its schematic, as `signoff/boslf.toml` simulates them.

- `make crossings` runs twelve benches at seven corners that cross the sign-off pairings, the far ones at both supplies, without mismatch samples. All 84 runs were made, bench by bench with the target's own `signoff sim` command, and every row held at every one of them.
- `make f3db-mismatch` gives the trimmed cutoff over 30 fixed-seed samples. All 30 hold at tt (9.881 kHz to 10.091 kHz, code 8), at ss with low R and C, 1.62 V and 0 C (10.064 kHz to 10.366 kHz, code 0) and at ff with high R and C, 1.98 V and 70 C (9.614 kHz to 9.743 kHz, code 15). At the same pairings with the other supply and 0 C, 4 of 30 fall outside the window at each: 10.274 kHz to 10.573 kHz at ss with low R and C and 1.98 V (code 0), and 9.475 kHz to 9.629 kHz at ff with high R and C and 1.62 V (code 15). These two corners were run alone with the target's command on the build of the clean `.ci/run` of commit 7be0c05, and stand in `signoff/pending`.
- `make spread` runs the trim bench over every process and R/C combination at 0 C, 27 C and 70 C. The untrimmed cutoff spans 7.690 kHz to 13.362 kHz at 27 C, and with the code held the cutoff moves -0.27% to -0.67% over temperature, against the 0.5% aimed for, which stands in `signoff/pending`.
- `make trim-mismatch` gives the largest step of 30 fixed-seed samples at tt between 3.288% and 3.409% (read from each sample's log), all under 3.5%. The untrimmed cutoff varies by 0.52% (1 sigma).
- `make model-records` fits the model at tt, slow and fast, runs the `thd` bench at 0.28 V, 0.33 V and 0.38 V common mode, and uses the model for THD against amplitude up to 120 mV and a sampled record of 8192 points at 80 kS/s. The model reads within -2.3 dB to +0.4 dB of the transistors at 60 mV. These are model figures, in section 8 of the datasheet.
- `make datasheet` runs the `ac`, `noise`, `startup`, `trim` and `psrr` benches at the three corners and draws the datasheet's curves.

The `sample` bench gives a held sample within 1.61 mV of the DC output at tt, 2.56 mV at slow and 1.03 mV at fast (`signoff sim`, this release). Block figures of the `ota` bench were not rerun on this release and are left out.

The output noise splits by block as follows (root sum of squares, 10 Hz to 20 kHz, `noise` bench of the same `.ci/run`, the core, bias and buffer extracted). The last three columns give the filtered sink line of `doc/failures.rst` 4.1 c, built and signed off on its own extraction but not taken into the design, from a `signoff sim` of the `noise` bench on the same netlists with that buffer's extraction.

| Block | tt | slow | fast | tt, filtered sink | slow, filtered sink | fast, filtered sink |
|---|---|---|---|---|---|---|
| `boslf_core`, four OTAs | 68.1 | 63.5 | 74.7 | 68.1 | 63.5 | 74.6 |
| `boslf_bias`, through the buffer's reference current | 36.2 | 35.9 | 35.9 | 4.2 | 4.4 | 3.9 |
| `boslf_buffer` | 33.3 | 33.5 | 32.3 | 17.0 | 17.1 | 16.6 |
| 10 kOhm source | 1.3 | 1.3 | 1.3 | 1.3 | 1.3 | 1.3 |
| `boslf_trim_dac` | 0.7 | 0.6 | 0.8 | 0.7 | 0.6 | 0.8 |
| Total (uV rms) | 84.0 | 80.3 | 88.9 | 70.3 | 65.9 | 76.6 |

The design misses the 80 uV aimed for at tt and fast. The filtered sink line meets it at every corner, but it made every point of a DC sweep need gmin stepping, so that the `range` bench at slow did not finish in 25 minutes, and it was left out. This stands in `signoff/pending`.

## 4. Views

The IP ships the views below. The datasheet, `doc/datasheet.rst`, gives the figures at every corner with their runs and the main curves.

| View | Files |
|---|---|
| Schematics | `netlist/*.sp`, hand-written ngspice subcircuits on the SKY130 devices |
| Layout | `layout/boslf_core.py`, `layout/boslf_trim_dac.py`, `layout/boslf_bias.py`, `layout/boslf_buffer.py` and the macro `layout/boslf.py`, which `make layout` runs into `build/layout/` |
| Macro GDS and LEF | `build/layout/boslf.gds`, and `build/layout/boslf.lef` written by Magic, both built by `make layout` |
| Behavioural model | `model/boslf.va`, compiled by OpenVAF with `make model` and fitted at each corner by the `model` bench |
| Trim register | `rtl/boslf_trim_reg.sv`, with its OpenROAD flow set-up in `flow/` |
| Testbenches | `bench/` |
| Datasheet | `doc/datasheet.rst` and its curves in `doc/` |

## 5. Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the five layouts (about a minute) and the model, then runs every bench of `signoff/boslf.toml` at the typical corner in one `signoff sim` call over the machine's cores, and prints one table when the last bench ends. The `function` bench, a 2.2 ms transient of the whole filter from power-up, with the ADC's sampler clocked from 1.1 ms and one period of its samples read from 1.2 ms, is its longest run and sets how long it takes. On a clean clone with an empty HOME, `make sim` took 8 minutes 37 seconds on 8 cores, its Python environment included. The second runs the Python tests and then every configuration in `signoff/` in two streams side by side (the filter on six cores, the drawn leaves, the macro and the differential mode one after another on two), printing each log whole at the end. On a clean clone of commit 7be0c05 with an empty HOME, the `.ci/run` took 47 minutes on 8 cores, in which the `function` bench ran for 651 s, 626 s and 671 s at tt, slow and fast (20,178, 19,271 and 20,405 timepoints, printed in its log). The run before it, on commit 176c06d, took 27 minutes, with the `function` bench at 407 s, 381 s and 447 s over the same counts of timepoints.

```
make sim
make test
```

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), ngspice 45, OpenVAF, Magic, netgen and KLayout (with `klayout.db` in `$PYTHON_EXE`), Icarus Verilog, Yosys and OpenROAD with its flow scripts in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`. Python 3.11 with numpy, scipy, pytest and matplotlib is installed into `.venv` by the Makefile. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI prints and which holds every row and part not met or not built yet, each with its reason.

`make datasheet` runs `make model-records`, then the `ac`, `noise`, `startup`, `trim` and `psrr` benches at tt, slow and fast into `build/datasheet`, and draws the curves of the datasheet into `doc/`. Each plot names its bench and run, and which cells were simulated on their extraction. It takes a few minutes on 8 cores.

`make synthesis` prints the time constants, node gains, noise shares and the error split of the synthesis module.

## 6. Repository

The folders are laid out as below.

| Folder | Content |
|---|---|
| `netlist/` | hand-written SPICE subcircuits, one a file |
| `model/` | Verilog-A model of the ladder |
| `rtl/` | trim register in SystemVerilog |
| `flow/` | OpenROAD flow settings and constraints of the trim register |
| `bench/` | ngspice decks, one a measurement, the shared fixture, bias chain, ADC sampler, loop breaks and trim search, the model's fitting decks, the register's testbenches, and the corner sets of the long runs |
| `boslf/` | synthesis module (leap-frog time constants, N_H and N_G recursions, budgets), the waveform measurements, the model fit and records, the logic and flow runners and the datasheet plots |
| `tests/` | pytest tests, written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `layout/` | one klayout.db script for each drawn leaf and one for the macro, the drawing primitives they share, and the generator of the layout pictures |
| `signoff/` | sign-off configurations of the filter, of each drawn leaf, of the macro and of the differential mode, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, the crossed corners and mismatch runs, and the curves and layout picture |

Five faults are planted as patches in `tests/faults/`, each applied by `signoff run` to a copy: the trim pins reversed at the top level (fails `trim_step`), the OTA's degeneration legs one unit short (fails `model_f3db`), a capacitor unit drawn on the wrong node (fails LVS of the core), two trim pins given one track in the macro (fails LVS of the macro) and a lock that survives reset (fails `logic_bench`).

The synthesis follows "Synthesis of Leap-Frog Multiple-Loop Feedback OTA-C Filters" (Sun), sections II.A and II.B.
