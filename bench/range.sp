boslf input range after trim
* ----------------------------------------------------------------------------
* range.sp  DC transfer over the input range after trim
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33 ac 1
.include $ROOT/bench/fixture.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(out) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.xcore.v3) v(xdut.v4) v(src)

.include $ROOT/bench/trim_search.inc

.control

* the slow corner trims to code 15, where each input device runs its largest
* current; the port range with the largest node swing added
dc vin 0.21 0.47 0.002
let gain = deriv(v(out))
let gain_min = vecmin(gain)
let tracking = abs(v(xdut.xcore.v1) - v(src))
let v1_error_max_mv = vecmax(tracking) * 1e3
echo "gain_min = $&gain_min"
echo "v1_error_max_mv = $&v1_error_max_mv"
echo "code = $trim_code"

.endc
.end
