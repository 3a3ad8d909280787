boslf distortion after trim
* ----------------------------------------------------------------------------
* thd.sp  THD at out and v4 for 60 mV peak at 1 kHz
* ----------------------------------------------------------------------------

vin      src   0     dc {vcm} ac 1 sin({vcm} 0.06 1k)
.param   vcm = 0.33
.include $ROOT/bench/fixture.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(out) v(xdut.v4)
.include $ROOT/bench/trim_search.inc

.control

* two periods to settle from the operating point, four recorded
option reltol=1e-5
tran 0.5u 6m 2m 1u
wrdata thd.txt v(out) v(xdut.v4)
echo "code = $trim_code"

.endc
.end
