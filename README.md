# boslf

boslf is a fourth-order Butterworth low-pass filter with a 10.0 kHz cutoff, built as a leap-frog OTA-C ladder in SKY130. It is the always-on anti-aliasing stage in front of the voice-activity ADC of a low-power microcontroller, which samples a 2 pF capacitor at 80 kS/s. It draws about 1.2 uA from 1.62 V to 1.98 V over 0 C to 70 C.

Four source-degenerated transconductors integrate on grounded MIM capacitors, and the fourth is closed by its own damping input. A constant-gm beta multiplier sets every gm from the same poly resistor that degenerates the OTAs, so the degeneration factor holds over process and temperature and the cutoff follows 1/(RC). A 4-bit current-steering trim DAC, whose ratio (A + c)/(B + 15 - c) is geometric to within 3.5% a step, takes out the R x C spread. A folded flipped-voltage follower drives the sampling capacitor.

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
| `boslf_ota` | PMOS pair W/L 100/0.5, each device in its own n-well tied to its source, two 500 kOhm legs to the tail, NMOS mirror with 700 kOhm source resistors | 140 nA |
| `boslf_core` | four `boslf_ota` and four MIM arrays of 20 um x 20 um units (22.3, 22.9, 15.7 and 5.4 pF) | 560 nA |
| `boslf_bias` | PMOS beta multiplier in weak inversion, K = 8, R_b 3.45 MOhm of res_high_po, start-up and DAC-line boost | 176 nA |
| `boslf_trim_dac` | 84 self-cascoded NMOS units of 100 um2, A = 56, B = 13, code inverters, PMOS output diode | 140 nA |
| `boslf_buffer` | folded flipped-voltage follower, 200 nA follower sink, 300 nA output source, 3.3 pF compensation | 340 nA |
| `boslf` | top level | |

## 2. Ports

The ports are given in the table below.

| Port | Direction | Level |
|---|---|---|
| `in` | input | 0.33 V +/- 0.05 V common mode, 60 mV peak, source up to 10 kOhm |
| `out` | output | in + one PMOS V_SG, 1.0 V to 1.45 V, drives the ADC's 2 pF sampling capacitor |
| `t0` to `t3` | input | static CMOS trim code, 0 or VDD, reset code 8 |
| `vdd`, `vss` | supply | 1.62 V to 1.98 V, 0 V |

The ADC resets its sampling capacitor to its reference, between 0.8 V and 1.0 V, before each acquisition, and an acquisition lasts 6.25 us (half the 80 kS/s period). The trim code comes from a register outside this top level, which firmware loads after every reset.

## 3. Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no layout yet), in the `signoff run signoff/boslf.toml` of the commit it is published with, unless another run is named. The code is chosen at 27 C and 1.8 V for each process corner and held at the corner. Corners are tt (1.8 V, 27 C), slow (ss with high R and C, 1.62 V, 0 C) and fast (ff with low R and C, 1.98 V, 70 C).

| Row | Limit | tt | slow | fast | Unit | Bench |
|---|---|---|---|---|---|---|
| -3 dB frequency after trim | 9.5 to 10.5 | 9.994 | 9.990 | 9.921 | kHz | `ac` |
| Passband deviation from the Butterworth prototype to 5 kHz | at most 0.5 | 0.012 | 0.018 | 0.010 | dB | `ac` |
| Passband deviation, worst of 10 mismatch samples at tt | at most 0.5 | 0.086 | | | dB | `ac` |
| Attenuation at 40 kHz | at least 42 | 49.5 | 49.0 | 50.4 | dB | `ac` |
| Output noise, 10 Hz to 20 kHz, from .noise | at most 150 (stretch 100) | 99.3 | 94.9 | 104.2 | uV rms | `noise` |
| THD, 1 kHz, 60 mV peak | at most -40 (stretch -46) | -65.0 | -62.6 | -63.6 | dB | `thd` |
| THD at 0.28 V and 0.38 V common mode | at most -40 | -59.4, -68.5 | -54.7, -67.6 | -58.8, -66.8 | dB | `thd` |
| Output offset before trim, 3 sigma of 30 samples at tt | within +/-40 | -7.7 to +6.0 | | | mV | `offset` |
| Supply current after trim, from a transient | at most 4 | 1.21 | 1.47 | 1.17 | uA | `supply` |
| Largest step between adjacent codes | at most 3.5 | 3.42 | 3.42 | 3.38 | % | `trim` |
| Cutoff at the reset code, 27 C and 1.8 V | printed | 9.994 | 7.920 | 13.093 | kHz | `trim` |
| Code chosen at 27 C and 1.8 V | printed | 8 | 15 | 0 | | `trim` |
| 1 kHz gain of the held ADC samples, from power-up | -1.0 to 0.5 | -0.138 | -0.101 | -0.164 | dB | `function` |
| Settling after a 1 us ramp, within 2 mV of the DC output | at most 1000 | 270 | 366 | 191 | us | `startup` |
| Settling after a 1 ms ramp, from the end of the ramp | at most 1000 | 0 | 131 | 0 | us | `startup` |
| Buffer phase margin with 2 pF | at least 45 | 50.7 | 51.8 | 50.1 | deg | `stability` |
| Damped integrator phase margin, code 15 | at least 60 | 89.0 | 89.2 | 88.8 | deg | `stability` |
| Smallest buffer gain, v4 from 0.19 V to 0.47 V | at least 0.95 | 0.9985 | 0.9986 | 0.9985 | | `buffer` |
| Smallest DC gain, input from 0.21 V to 0.47 V after trim | at least 0.95 | 0.968 | 0.957 | 0.966 | | `range` |

The untrimmed cutoff spans 7.92 kHz to 13.09 kHz over the process corners, a ratio of 1.653, and the trim brings every corner within 0.8% of 10.0 kHz. A settling time of 0 us after the 1 ms ramp means that the output was within 2 mV of its final value before the ramp had ended.

The rows of the model, the trim register and its flow, and the area of the drawn core are not measured yet and stand in `signoff/pending`. The 100 uV noise stretch row is missed at fast.

Corners that cross the sign-off pairings were run once outside CI with `make crossings`, and the trim steps over 30 mismatch samples with `make trim-mismatch`. Their results are in `doc/crossings.rst`. Two cases miss there and are listed as pending. At ss with low R and C the cutoff after trim is 10.59 kHz, and at code 15 and 70 C with high R the DC gain at the bottom of the input range falls to 0.922. Under mismatch, 4 of 30 samples step more than 3.5% between adjacent codes.

Block figures that no row holds come from `signoff sim signoff/boslf.toml BENCH --corner tt` (schematic), as `make sim` runs them. The `ota` bench gives gm = 1.687 uS for one input device at 69.6 nA (gm/I = 24.5), x = gm R/2 = 0.843 and Gm = 0.911 uS at code 8, and Gm from 0.706 uS (code 0) to 1.146 uS (code 15), a span of 1.622. The `sample` bench gives a held sample within 1.6 mV of the DC output at tt, with the capacitor reset to 0.8 V and 1.0 V on alternate samples. The `thd` bench gives -65.1 dB at v4 against -65.0 dB at out at tt, so the ladder sets the distortion.

The output noise at tt splits by block as follows (root sum of squares, 10 Hz to 20 kHz, `noise` bench).

| Block | Noise at tt (uV rms) |
|---|---|
| `boslf_bias`, through the buffer's reference current | 70.4 |
| `boslf_core`, four OTAs | 61.5 |
| `boslf_buffer` | 33.3 |
| 10 kOhm source | 1.3 |
| `boslf_trim_dac` | 1.0 |
| Total | 99.3 |

The bias core's relative current noise reaches the output through the follower's V_SG, and it is the first target for the stretch row.

## 4. Set-up and use

Two commands do all the set-up on a fresh machine. The first runs every bench at the typical corner and prints its table, and the second runs the Python tests and the whole sign-off.

```
make sim
make test
```

The project needs ngspice 45, the SKY130 kit in `$PDK_ROOT` and `signoff`, the sign-off command installed on the machine (`signoff help`). Python 3.11 with numpy, scipy and pytest is installed into `.venv` by the Makefile. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI prints and which holds every row and part not met or not built yet, each with its reason.

`make synthesis` prints the time constants, node gains, noise shares and the error split of the synthesis module.

## 5. Repository

The folders are laid out as below.

| Folder | Content |
|---|---|
| `netlist/` | hand-written SPICE subcircuits, one a file |
| `bench/` | ngspice decks, one a measurement, and the shared fixture, bias chain, ADC sampler, loop breaks and trim search |
| `boslf/` | synthesis module (leap-frog time constants, N_H and N_G recursions, budgets) and the waveform measurements |
| `tests/` | pytest tests, written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failure notes and the crossed corners |

The synthesis follows "Synthesis of Leap-Frog Multiple-Loop Feedback OTA-C Filters" (Sun), sections II.A and II.B.
