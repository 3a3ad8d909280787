boslf loop stability
* ----------------------------------------------------------------------------
* stability.sp  damped integrator and buffer loops, broken in the IP
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33
.include $ROOT/bench/fixture.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.control

* Both loops close inside the IP, so the deck as simulated is copied with the
* core's damping input inn4 moved off v4 and the buffer's fd port moved off X
* to a new node xd. The buffer's instance line must match exactly once. A grep
* that finds no such line, or two, leaves no copy, and the run fails at the
* source below rather than measuring a closed loop.
shell sh -c "grep -q '^xcore *in *v4 *v4 ' run.sp && grep -c '^xbuffer  *v4  *out  *xb  *xb ' run.sp | grep -qx 1 && sed -n '1,/^\.control/p' run.sp | sed -e '/^\.control/d' -e 's/^xcore *in *v4 *v4 /xcore in inn4 v4 /' -e 's/^xbuffer  *v4  *out  *xb  *xb /xbuffer v4 out xd xb /' > open_body.spice"
shell sh -c "test -s open_body.spice && cat open_body.spice $ROOT/bench/loop_breaks.inc > open.sp && echo .end >> open.sp"
shell sh -c "test -s open.sp && grep -v '^xcload ' open.sp > open_noload.sp"

* integrator loop at code 15, the fastest integrators
source open.sp
let supply = @vsupply[dc]
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
alter @vota[acmag] = 1
ac dec 50 10 100meg
let loop = -v(xdut.v4) / v(xdut.inn4)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ota_ugf when loop_db=0 fall=1 > /dev/null
meas ac ota_phase find loop_phase at=ota_ugf > /dev/null
let ota_pm_deg = 180 + ota_phase
let ota_ugf_khz = ota_ugf / 1e3
echo "ota_pm_deg = $&ota_pm_deg"
echo "ota_ugf_khz = $&ota_ugf_khz"

* the same break with the rest of the ladder acting
alter cv3 = 1e-18
ac dec 50 10 100meg
let loop = -v(xdut.v4) / v(xdut.inn4)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ladder_ugf when loop_db=0 fall=1 > /dev/null
meas ac ladder_phase find loop_phase at=ladder_ugf > /dev/null
let ota_ladder_pm_deg = 180 + ladder_phase
echo "ota_ladder_pm_deg = $&ota_ladder_pm_deg"

* buffer loop with the 2 pF load
alter @vota[acmag] = 0
alter @ibuffer[acmag] = 1
ac dec 50 10 100meg
let loop = -i(vbuffer)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac buffer_ugf when loop_db=0 fall=1 > /dev/null
meas ac buffer_phase find loop_phase at=buffer_ugf > /dev/null
meas ac buffer_loop_db find loop_db at=10 > /dev/null
let buffer_pm_deg = 180 + buffer_phase
let buffer_ugf_khz = buffer_ugf / 1e3
echo "buffer_pm_deg = $&buffer_pm_deg"
echo "buffer_ugf_khz = $&buffer_ugf_khz"
echo "buffer_loop_db = $&buffer_loop_db"

* buffer loop with the sampling capacitor disconnected
source open_noload.sp
alter @ibuffer[acmag] = 1
ac dec 50 10 100meg
let loop = -i(vbuffer)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac buffer_noload_ugf when loop_db=0 fall=1 > /dev/null
meas ac buffer_noload_phase find loop_phase at=buffer_noload_ugf > /dev/null
let buffer_pm_noload_deg = 180 + buffer_noload_phase
echo "buffer_pm_noload_deg = $&buffer_pm_noload_deg"

.endc
.end
