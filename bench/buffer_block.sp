boslf_buffer gain on its extraction, loop margin at its ports
* ----------------------------------------------------------------------------
* buffer_block.sp  buffer gain over v4 0.19 to 0.47 V, loop margin
* ----------------------------------------------------------------------------

* The reference comes from the bias and DAC schematics, as in the IP. The
* beta multiplier's current follows kT/R_b over the corners, and with it the
* follower's headroom at the ends of the v4 range.
.include $ROOT/netlist/boslf_bias.sp
.include $ROOT/netlist/boslf_trim_dac.sp
.include $ROOT/bench/bias_chain.inc
xtail    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ a tail device of W/L 2 as the DAC's load
vtail    tail  0     dc 1.0

vin      in    0     dc 0.33
xdut     in    out   xb    xb    ibuf  vdd   0     boslf_buffer
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

* loop break, idle until the instance line is rewritten
lbreak   xd    xb    1t                    $ closes the break at DC
cbreak   xd    ret   1                     $ holds fd at AC ground
vret     ret   0     dc 0
ibreak   0     xb    dc 0 ac 0

.control

* gain over the v4 range
dc vin 0.19 0.47 0.002
let gain = deriv(v(out))
let gain_min = vecmin(gain)
echo "gain_min = $&gain_min"

* The deck is copied with fd moved off X to xd. The instance line must match
* exactly once, or no copy is written and the run fails at the source.
shell sh -c "grep -c '^xdut  *in  *out  *xb  *xb ' run.sp | grep -qx 1 && sed -n '1,/^\.control/p' run.sp | sed -e '/^\.control/d' -e 's/^xdut  *in  *out  *xb  *xb /xdut in out xd xb /' > open.sp && echo .end >> open.sp"

* loop gain, current into X returned through the follower
source open.sp
alter @ibreak[acmag] = 1
ac dec 50 10 100meg
let loop = -i(vret)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_ugf when loop_db=0 fall=1 > /dev/null
meas ac loop_phase_ugf find loop_phase at=loop_ugf > /dev/null
meas ac loop_low_db find loop_db at=10 > /dev/null
let loop_pm_deg = 180 + loop_phase_ugf
let loop_ugf_khz = loop_ugf / 1e3
echo "loop_pm_deg = $&loop_pm_deg"
echo "loop_ugf_khz = $&loop_ugf_khz"
echo "loop_low_db = $&loop_low_db"

.endc
.end
