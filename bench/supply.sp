boslf supply current after trim
* ----------------------------------------------------------------------------
* supply.sp  supply current from a transient after power-up
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33 ac 1
.include $ROOT/bench/fixture.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(out) i(vsupply)
.include $ROOT/bench/trim_search.inc

.control

* power-up from zero, 10 us ramp, then average over the last 0.5 ms
alter @vsupply[pwl] = [ 0 0 10u $trim_vcorner ]
tran 1u 2m 0 2u uic
meas tran idd_avg avg i(vsupply) from=1.5m to=2m > /dev/null
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "code = $trim_code"

.endc
.end
