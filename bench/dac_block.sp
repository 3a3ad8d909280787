boslf_trim_dac code steps into the OTA tails
* ----------------------------------------------------------------------------
* dac_block.sp  trim DAC tail current at every code and its steps
* ----------------------------------------------------------------------------

* supplies and code pins
vdd      vdd   0     {vdd}
vss      vss   0     0
vt0      t0    0     0
vt1      t1    0     0
vt2      t2    0     0
vt3      t3    0     0

* input current as boslf_bias delivers it
* One bias cell on a 6.25 nA reference feeds seven copies, the 43.75 nA of the
* bias's DAC output with its output resistance.
iref     gq    0     6.25n
xpd      yd    gq    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8  l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 1: the bias's PMOS cell
xqd      gq    gq    yd    vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 80: its cascode
xpo0     yo0   gq    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8  l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xqo0     iin   gq    yo0   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same cell
xpo1     yo1   gq    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8  l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xqo1     iin   gq    yo1   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same cell
xpo2     yo2   gq    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8  l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xqo2     iin   gq    yo2   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same cell
xpo3     yo3   gq    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8  l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xqo3     iin   gq    yo3   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same cell
xpo4     yo4   gq    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8  l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xqo4     iin   gq    yo4   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same cell
xpo5     yo5   gq    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8  l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xqo5     iin   gq    yo5   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same cell
xpo6     yo6   gq    vdd   vdd   sky130_fd_pr__pfet_01v8 w=8  l=8   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same cell
xqo6     iin   gq    yo6   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same cell

xdut     iin vbp t0 t1 t2 t3 vdd vss boslf_trim_dac

* four OTA tails on vbp
* Each drain is held at 1.0 V, where the OTA's tail node sits at code 8
* (0.93 V to 1.10 V over the corners).
xt1a     t1a   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W 16 L 8: the OTA tail, first of a string
xt1b     l1    vbp   t1a   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second in series
xt1c     t1c   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second string
xt1d     l1    vbp   t1c   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ second in series
xt2a     t2a   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt2b     l2    vbp   t2a   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt2c     t2c   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt2d     l2    vbp   t2c   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt3a     t3a   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt3b     l3    vbp   t3a   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt3c     t3c   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt3d     l3    vbp   t3c   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt4a     t4a   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt4b     l4    vbp   t4a   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt4c     t4c   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
xt4d     l4    vbp   t4c   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8   ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same tail
vl1      l1    0     1.0
vl2      l2    0     1.0
vl3      l3    0     1.0
vl4      l4    0     1.0

.control
set noaskquit
save vl1#branch vl2#branch vl3#branch vl4#branch
setplot const
let supply = @vdd[dc]
let itail = vector(16)
let step = vector(15)

* code sweep, the four tails' total
let c = 0
while c < 16
  let b0 = (c - 2*floor(c/2)) * supply
  let b1 = (floor(c/2) - 2*floor(c/4)) * supply
  let b2 = (floor(c/4) - 2*floor(c/8)) * supply
  let b3 = floor(c/8) * supply
  alter vt0 = $&b0
  alter vt1 = $&b1
  alter vt2 = $&b2
  alter vt3 = $&b3
  op
  let itail[c] = (abs(i(vl1)) + abs(i(vl2)) + abs(i(vl3)) + abs(i(vl4))) * 1e9
  let inow = const.itail[c]
  echo itail_c{$&c}_na = $&inow
  let c = c + 1
end

* span and steps
let span = itail[15] / itail[0]
let c = 0
while c < 15
  let step[c] = (itail[c+1] / itail[c] - 1) * 100
  let c = c + 1
end
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
echo "span = $&span"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
.endc
.end
