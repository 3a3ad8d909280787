boslf_bias and boslf_trim_dac start-up from a supply ramp
* ----------------------------------------------------------------------------
* bias_startup.sp  bias chain start-up, settling and idle current
* ----------------------------------------------------------------------------

.param ramp = 1e-6
.param tstop = {ramp + 1.5e-3}

* supply ramp from zero
vdd   vdd   0  pwl(0 0 {ramp} {vdd})
vddb  vddb  vdd 0
vss   vss   0  0
vpar  par   0  {ramp}

* bias and DAC at code 8
xbias idac ibuf vddb vss boslf_bias
xdac  idac vbp vss vss vss vdd vdd vss boslf_trim_dac

* buffer diode stand-in for the ibuf load
xbufd ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* four OTA tail stand-ins, the OTA tail array on vbp, each into a 0.3 V load
xt1a  t1a   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1b  l1    vbp t1a vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1c  t1c   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1d  l1    vbp t1c vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2a  t2a   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2b  l2    vbp t2a vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2c  t2c   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2d  l2    vbp t2c vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt3a  t3a   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt3b  l3    vbp t3a vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt3c  t3c   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt3d  l3    vbp t3c vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt4a  t4a   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt4b  l4    vbp t4a vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt4c  t4c   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt4d  l4    vbp t4c vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
vl1   l1    0  0.3
vl2   l2    0  0.3
vl3   l3    0  0.3
vl4   l4    0  0.3

* start-up and boost copies
* The extraction renames the bias's devices, so their currents come from kit
* copies whose terminals follow the bias's own nodes through unity buffers and
* draw nothing from them. The pull of xsu is read on the pull-downs xsd and xsl,
* which carry all of it once ok has settled and, being saturated, do not follow
* the few millivolts across xsu.
esdg  sdg   0  xbias.gn 0 1
esdd  sdd   0  xbias.ok 0 1
vsd   sdd   sdi  0
xsd   sdi   sdg  0    0    sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copy of the start-up pull-down
vsl   sdd   sli  0
xsl   sli   0    0    0    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the leak
eskg  skg   0  xbias.ok 0 1
eskd  skd   0  xbias.gn 0 1
esks  sks   0  vddb     0 1
vsk   sks   ski  0
xsk   skd   skg  ski  sks  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of the kick
eswd  swd   0  xbias.bb 0 1
eswg  swg   0  xbias.fc 0 1
esws  sws   0  idac     0 1
vsw   swd   swi  0
xsw   swi   swg  sws  0    sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of the boost switch

* Gear integration: the trapezoidal rule leaves a false supply current of tens
* of nA long after the loop has settled.
.option method=gear
.tran 0.1u {tstop} 0 1u

.control
set noaskquit
save par vdd idac ibuf vbp xbias.gp xbias.gn xbias.gq xbias.ok vddb#branch vl1#branch
+ vsd#branch vsl#branch vsk#branch vsw#branch
run

* settling of one tail
let itail = i(vl1)
let n = length(itail)
let ifinal = itail[n-1]
let tramp = par[0]
let k = n - 1
while k > 0
  if abs(itail[k] / ifinal - 1) > 0.01
    break
  end
  let k = k - 1
end
let settle_us = (time[k+1] - tramp) * 1e6

* idle currents after settling
let ibias = -i(vddb)
let idd_bias_na = ibias[n-1] * 1e9
let ipull = i(vsd) + i(vsl)
let ikick = i(vsk)
let istartup_na = (abs(ipull[n-1]) + abs(ikick[n-1])) * 1e9
let iswitch = i(vsw)
let iboost_na = abs(iswitch[n-1]) * 1e9
let itail_na = ifinal * 1e9
let vidac = idac[n-1]
let vibuf = ibuf[n-1]
let vvbp = vbp[n-1]
echo "settle_us = $&settle_us"
echo "idd_bias_na = $&idd_bias_na"
echo "istartup_na = $&istartup_na"
echo "itail_na = $&itail_na"
echo "iboost_na = $&iboost_na"
echo "v_idac = $&vidac"
echo "v_ibuf = $&vibuf"
echo "v_vbp = $&vvbp"
.endc
.end
