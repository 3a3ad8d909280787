boslf_trim_dac code sweep
* ----------------------------------------------------------------------------
* dac_codes.sp  trim DAC output current at every code
* ----------------------------------------------------------------------------

* supplies
vdd   vdd   0  {vdd}
vdac  vdda  0  {vdd}
vss   vss   0  0

* ideal 43.75 nA input standing in for boslf_bias
iin   vdd   iin  43.75n

* code pins
vt0   t0    0  0
vt1   t1    0  0
vt2   t2    0  0
vt3   t3    0  0

xdut  iin vbp t0 t1 t2 t3 vdda vss boslf_trim_dac

* replica of the output diode, its drain held at vbp
* The DAC's supply pin also carries the dumped extra strings, so the diode
* current is read from this copy at the diode's own bias.
xra   ra    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ W 16 L 8: the output diode, first of a string
xrb   rd    vbp  ra   vdd  sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ second in series
xrc   rc    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ second string
xrd   rd    vbp  rc   vdd  sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ second in series
vrep  rd    rx   0
erep  rx    0    vbp  0    1

.control
set noaskquit
save vdd iin vbp vdac#branch vrep#branch
op
let vnow = v(vdd)
setplot const
let vsup = op1.vnow
let iout = vector(16)
let step = vector(15)

* code sweep
let c = 0
while c < 16
  let b0 = (c - 2*floor(c/2)) * vsup
  let b1 = (floor(c/2) - 2*floor(c/4)) * vsup
  let b2 = (floor(c/4) - 2*floor(c/8)) * vsup
  let b3 = floor(c/8) * vsup
  alter vt0 = $&b0
  alter vt1 = $&b1
  alter vt2 = $&b2
  alter vt3 = $&b3
  op
  let iout[c] = abs(i(vrep)) * 1e9
  let inow = const.iout[c]
  echo iout_c{$&c}_na = $&inow
  let c = c + 1
end

* span and largest step
let span = iout[15] / iout[0]
let c = 0
while c < 15
  let step[c] = (iout[c+1] / iout[c] - 1) * 100
  let c = c + 1
end
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
echo "span = $&span"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
.endc
.end
