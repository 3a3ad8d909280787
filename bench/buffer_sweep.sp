boslf buffer over the v4 range
* ----------------------------------------------------------------------------
* buffer_sweep.sp  buffer transfer and follower headroom, v4 0.19 to 0.47 V
* ----------------------------------------------------------------------------

.include $ROOT/bench/bias_chain.inc
xtail    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ a tail device of W/L 2 as the DAC's load
vtail    tail  0     dc 1.0

vin      in    0     dc 0.33
xdut     in    out   x     x     ibuf  vdd   0     boslf_buffer
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.control

op
let idd_buffer_na = -i(vsupply) * 1e9
let out_typ_v = v(out)
echo "out_typ_v = $&out_typ_v"

* sweep over the v4 range
dc vin 0.19 0.47 0.002
let gain = deriv(v(out))
let gain_min = vecmin(gain)
let out_min_v = vecmin(v(out))
let out_max_v = vecmax(v(out))
let vsd_follower = v(out) - v(x)
let vsd_follower_min_v = vecmin(vsd_follower)
let vsd_source = v(vdd) - v(out)
let vsd_source_min_v = vecmin(vsd_source)
echo "gain_min = $&gain_min"
echo "out_min_v = $&out_min_v"
echo "out_max_v = $&out_max_v"
echo "vsd_follower_min_v = $&vsd_follower_min_v"
echo "vsd_source_min_v = $&vsd_source_min_v"

.endc
.end
