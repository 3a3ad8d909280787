* ----------------------------------------------------------------------------
* boslf_core.sp  leap-frog integrators on grounded MIM capacitors
* ----------------------------------------------------------------------------
.subckt boslf_core in inn4 v4 vbp vdd vss

* integrators
x1  in  v2  v1  vbp  vdd  vss  boslf_ota
x2  v1  v3  v2  vbp  vdd  vss  boslf_ota
x3  v2  v4  v3  vbp  vdd  vss  boslf_ota
x4  v3  inn4  v4  vbp  vdd  vss  boslf_ota

* Node totals are 1.013 to 1.018 tau Gm with Gm = 0.906 uS of the drawn pair at
* a 140 nA tail. The excess is the phase of the OTA mirror pole, and the level is
* set so that the trim window covers the crossed corners. The parasitic of each
* node is its extracted wiring (0.29 pF to 0.69 pF, coupling included) and about
* 0.1 pF of device capacitance.

* C1, 22.36 pF node total less 0.75 pF parasitic
xc1u01   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ 20 x 20 um unit, 0.812 pF
xc1u02   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u03   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u04   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u05   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u06   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u07   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u08   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u09   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u10   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u11   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u12   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u13   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u14   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u15   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u16   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u17   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u18   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u19   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u20   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u21   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u22   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u23   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u24   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u25   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1u26   v1  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc1t     v1  vss  sky130_fd_pr__cap_mim_m3_1  w=15.65  l=15.65  $ trimmed plate, 0.499 pF

* C2, 23.03 pF node total less 0.79 pF parasitic
xc2u01   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ 20 x 20 um unit, 0.812 pF
xc2u02   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u03   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u04   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u05   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u06   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u07   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u08   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u09   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u10   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u11   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u12   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u13   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u14   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u15   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u16   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u17   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u18   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u19   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u20   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u21   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u22   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u23   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u24   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u25   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u26   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2u27   v2  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc2t     v2  vss  sky130_fd_pr__cap_mim_m3_1  w=12.32  l=12.32  $ trimmed plate, 0.311 pF

* C3, 15.86 pF node total less 0.67 pF parasitic
xc3u01   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ 20 x 20 um unit, 0.812 pF
xc3u02   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u03   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u04   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u05   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u06   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u07   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u08   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u09   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u10   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u11   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u12   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u13   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u14   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u15   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u16   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u17   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3u18   v3  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc3t     v3  vss  sky130_fd_pr__cap_mim_m3_1  w=16.85  l=16.85  $ trimmed plate, 0.578 pF

* C4, 5.62 pF node total less 0.39 pF parasitic
* The buffer's follower is bootstrapped by its source, so it adds only 3 fF to v4.
xc4u01   v4  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ 20 x 20 um unit, 0.812 pF
xc4u02   v4  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc4u03   v4  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc4u04   v4  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc4u05   v4  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc4u06   v4  vss  sky130_fd_pr__cap_mim_m3_1  w=20  l=20  $ same unit
xc4t     v4  vss  sky130_fd_pr__cap_mim_m3_1  w=13.30  l=13.30  $ trimmed plate, 0.362 pF

.ends boslf_core
