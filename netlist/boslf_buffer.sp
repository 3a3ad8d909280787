* ----------------------------------------------------------------------------
* boslf_buffer.sp  folded flipped-voltage follower output buffer
* ----------------------------------------------------------------------------
.subckt boslf_buffer in out fd x ibias vdd vss

* ---------------------------------------------------------------------------
* Bias mirrors
* ---------------------------------------------------------------------------

* Reference diode, two units of 25 nA
xmnd1  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ W/L 0.5, 50 um2: weak inversion, long L for flicker and match
xmnd2  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ diode unit, as xmnd1

* Source gate reference, one unit
xmnr   pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit: 25 nA into the source diode
xmpd   pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L 2: weak inversion, small V_SD at the source

* Follower sink at X, eight units
xmns1  x ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the 200 nA sink
xmns2  x ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the 200 nA sink
xmns3  x ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the 200 nA sink
xmns4  x ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the 200 nA sink
xmns5  x ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the 200 nA sink
xmns6  x ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the 200 nA sink
xmns7  x ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the 200 nA sink
xmns8  x ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the 200 nA sink

* ---------------------------------------------------------------------------
* Output source, twelve units
* ---------------------------------------------------------------------------
xmps1  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps2  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps3  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps4  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps5  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps6  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps7  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps8  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps9  out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps10 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps11 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source
xmps12 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the 300 nA source

* ---------------------------------------------------------------------------
* Follower and shunt
* ---------------------------------------------------------------------------

* Follower in its own n-well, tied to its source to avoid body effect. Its
* drain leaves the cell as fd, apart from X, so that a bench can break the
* loop at the instance. The level above joins fd to x.
xm1    fd in out out sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ W/L 20, 80 um2: weak inversion, low offset
xm2    out x vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ W/L 10: weak inversion, low V_GS keeps M1 saturated

* ---------------------------------------------------------------------------
* Compensation at X
* ---------------------------------------------------------------------------
* Most of the compensation goes to the source gate, not to ground. When the
* sampling capacitor pulls the output down, X falls and drags pbias with it,
* so the source delivers several times its 300 nA until the output is back.
* The grounded part has a series resistor, whose zero buys phase margin and
* lets X recover without waiting for its capacitor.
xcb    x pbias sky130_fd_pr__cap_mim_m3_1 w=34 l=34          $ 2.3 pF: coupled part, slew boost and dominant pole
xcx    xz vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22           $ 1.0 pF: grounded part
xrz    x xz vss sky130_fd_pr__res_high_po w=0.35 l=700       $ 2000 squares, about 0.7 MOhm: zero near the unity-gain frequency

.ends boslf_buffer
