boslf core passband against a Butterworth at its own cutoff
* ----------------------------------------------------------------------------
* core_passband.sp  drawn core response shape at code 8
* ----------------------------------------------------------------------------

.include $ROOT/netlist/boslf_bias.sp
.include $ROOT/netlist/boslf_trim_dac.sp
.include $ROOT/netlist/boslf_buffer.sp
.include $ROOT/bench/bias_chain.inc

* 10 kOhm source, kit poly
vin      src   0     dc 0.33 ac 1
xrsource src   in    0     sky130_fd_pr__res_high_po w=1.41 l=42.2   $ 10 kOhm

* core with its damping loop closed, buffer and sampling load on v4
xcore    in    v4    v4    vbp   vdd   0     boslf_core
xbuffer  v4    out   xb    xb    ibuf  vdd   0     boslf_buffer
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(v4)

.control

ac dec 100 10 100k

* reference levels
meas ac gain_dc_db find vdb(v4) at=10
let target = gain_dc_db - 3
meas ac f3db when vdb(v4)=$&target fall=1 > /dev/null

* deviation from the Butterworth at that cutoff, up to half of it
let butterworth_db = -10 * log10(1 + (real(frequency) / f3db) ^ 8)
let deviation = abs(vdb(v4) - gain_dc_db - butterworth_db)
let half_f3db = f3db / 2
meas ac passband_dev_db max deviation from=10 to=$&half_f3db

let f3db_khz = f3db / 1e3
echo "f3db_khz = $&f3db_khz"

.endc
.end
