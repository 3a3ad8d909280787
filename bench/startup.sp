boslf start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  output settling after a supply ramp from zero, code 8
* ----------------------------------------------------------------------------

vin        src        0   dc 0.33 ac 1
.include $ROOT/bench/fixture.inc
xcload     out        0   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load
vrampvalue rampvalue  0   {ramp}                                       $ carries the ramp time into .control

.save v(out) v(vdd)

.control

* final value from the operating point at the corner
op
let out_dc = v(out)
let ramp_time = @vrampvalue[dc]
let supply = @vsupply[dc]
let stop_time = ramp_time + 1.6e-3
set startup_dc = "$&out_dc"
set startup_ramp = "$&ramp_time"
set startup_supply = "$&supply"
set startup_stop = "$&stop_time"

alter @vsupply[pwl] = [ 0 0 $startup_ramp $startup_supply ]
tran 1u $startup_stop 0 2u uic

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(vdd)

let error = abs(v(out) - $startup_dc)
meas tran settled when error=2e-3 cross=last > /dev/null
* an output already settled when the ramp ends counts as zero
let settle_us = (settled - $startup_ramp) * 1e6
let settle_us = (abs(settle_us) + settle_us) / 2
let settled_at_us = settled * 1e6
echo "settle_us = $&settle_us"
echo "settled_at_us = $&settled_at_us"

.endc
.end
