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

RESULTS_TABLE

The output noise at tt splits by block as follows (root sum of squares, 10 Hz to 20 kHz, `noise` bench).

NOISE_TABLE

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
| `doc/` | design review and failure notes |

The synthesis follows "Synthesis of Leap-Frog Multiple-Loop Feedback OTA-C Filters" (Sun), sections II.A and II.B.
