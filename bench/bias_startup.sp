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
xt1a  t1a   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1b  l1    vbp t1a vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1c  t1c   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1d  l1    vbp t1c vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2a  t2a   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2b  l2    vbp t2a vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2c  t2c   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2d  l2    vbp t2c vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3a  t3a   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3b  l3    vbp t3a vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3c  t3c   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt3d  l3    vbp t3c vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt4a  t4a   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt4b  l4    vbp t4a vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt4c  t4c   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt4d  l4    vbp t4c vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vl1   l1    0  0.3
vl2   l2    0  0.3
vl3   l3    0  0.3
vl4   l4    0  0.3

* Gear integration: the trapezoidal rule leaves a false supply current of tens
* of nA long after the loop has settled.
.option method=gear
.tran 0.1u {tstop} 0 1u

.control
set noaskquit
save par vdd idac ibuf vbp xbias.gp xbias.gn xbias.gq xbias.ok vddb#branch vl1#branch
+ @m.xbias.xsu.msky130_fd_pr__pfet_01v8[id] @m.xbias.xsk.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xbsw.msky130_fd_pr__nfet_01v8[id]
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
let ipull = @m.xbias.xsu.msky130_fd_pr__pfet_01v8[id]
let ikick = @m.xbias.xsk.msky130_fd_pr__pfet_01v8[id]
let istartup_na = (abs(ipull[n-1]) + abs(ikick[n-1])) * 1e9
let iswitch = @m.xbias.xbsw.msky130_fd_pr__nfet_01v8[id]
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
