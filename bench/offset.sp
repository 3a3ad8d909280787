boslf output offset before trim
* ----------------------------------------------------------------------------
* offset.sp  output offset against the mismatch-free circuit, code 8
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33
.include $ROOT/bench/fixture.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(out) v(xdut.v4) i(vsupply)

.control

* this sample
op
let sample_out = v(out)
let sample_v4 = v(xdut.v4)
set offset_out = "$&sample_out"
set offset_v4 = "$&sample_v4"

* same run with the kit's mismatch switched off
alterparam MC_MM_SWITCH=0
reset
op
let offset_mv = ($offset_out - v(out)) * 1e3
let offset_v4_mv = ($offset_v4 - v(xdut.v4)) * 1e3
let idd_op_ua = -i(vsupply) * 1e6
echo "offset_mv = $&offset_mv"
echo "offset_v4_mv = $&offset_v4_mv"
echo "idd_op_ua = $&idd_op_ua"

.endc
.end
