* ----------------------------------------------------------------------------
* boslf_ota.sp  degenerated PMOS-input integrator OTA
* ----------------------------------------------------------------------------
.subckt boslf_ota inp inn out vbp vdd vss

* tail
* W/L 2, 512 um2: two strings of two W 16 L 8, a 1:1 copy of the trim DAC
* output diode. A single device of the same W/L has about seven times the
* output conductance in the kit's model, so its current followed the supply.
* The area holds the tail's share of the common Gm error small enough that a
* die at an end code still trims into the window.
xmtaila tla    vbp    vdd    vdd    sky130_fd_pr__pfet_01v8    w=16 l=8  ad=4.64  as=4.64  pd=32.58  ps=32.58
xmtailb tail   vbp    tla    vdd    sky130_fd_pr__pfet_01v8    w=16 l=8  ad=4.64  as=4.64  pd=32.58  ps=32.58
xmtailc tlc    vbp    vdd    vdd    sky130_fd_pr__pfet_01v8    w=16 l=8  ad=4.64  as=4.64  pd=32.58  ps=32.58
xmtaild tail   vbp    tlc    vdd    sky130_fd_pr__pfet_01v8    w=16 l=8  ad=4.64  as=4.64  pd=32.58  ps=32.58

* input pair, each device in its own n-well tied to its source
* W/L 200 as twenty fingers of W 5 L 0.5, as drawn: weak inversion, gm/I near
* 24.3 at 70 nA; L 0.5 keeps the gate load near 0.11 pF
xmp1_01 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_02 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_03 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_04 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_05 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_06 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_07 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_08 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_09 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_10 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_11 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_12 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_13 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_14 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_15 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_16 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_17 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_18 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_19 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp1_20 drive  inp    src1   src1   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58

xmp2_01 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_02 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_03 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_04 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_05 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_06 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_07 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_08 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_09 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_10 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_11 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_12 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_13 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_14 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_15 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_16 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_17 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_18 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_19 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58
xmp2_20 out    inn    src2   src2   sky130_fd_pr__pfet_01v8    w=5  l=0.5  ad=1.45  as=1.45  pd=10.58  ps=10.58

* degeneration legs, R/2 = 500 kOhm each
* 0.69 x 211 um: 100 kOhm unit, shared with the mirror resistors
xrd1a   src1   leg1a  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd1b   leg1a  leg1b  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd1c   leg1b  leg1c  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd1d   leg1c  leg1d  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd1e   leg1d  tail   vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd2a   src2   leg2a  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd2b   leg2a  leg2b  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd2c   leg2b  leg2c  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd2d   leg2c  leg2d  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrd2e   leg2d  tail   vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit

* mirror load
* W/L 4/4, 16 um2: weak inversion, so the output device stays saturated with
* 0.14 V across it at a 0.21 V input, code 15 and 70 C
xmn1    drive  drive  mir1   vss    sky130_fd_pr__nfet_01v8    w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58
* W/L 4/4: matched to xmn1
xmn2    out    drive  mir2   vss    sky130_fd_pr__nfet_01v8    w=4  l=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* mirror source resistors, 500 kOhm each, 35 mV at 70 nA
* 0.69 x 211 um: 100 kOhm unit
xrm1a   mir1   mir1a  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm1b   mir1a  mir1b  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm1c   mir1b  mir1c  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm1d   mir1c  mir1d  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm1e   mir1d  vss    vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm2a   mir2   mir2a  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm2b   mir2a  mir2b  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm2c   mir2b  mir2c  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm2d   mir2c  mir2d  vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit
xrm2e   mir2d  vss    vss    sky130_fd_pr__res_high_po  w=0.69  l=211  $ 100 kOhm unit

.ends boslf_ota
