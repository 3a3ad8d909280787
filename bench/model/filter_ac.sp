boslf trimmed response on transistors for the model fit
* ----------------------------------------------------------------------------
* filter_ac.sp  trim search and cutoff on the transistors
* ----------------------------------------------------------------------------

.include corner.inc
.include $ROOT/netlist/boslf.sp

* supply, trim pins, source
vsupply  vdd   0     {vdd}
vt0      t0    0     0
vt1      t1    0     0
vt2      t2    0     0
vt3      t3    0     {vdd}
vin      src   0     dc 0.33 ac 1
xrsource src   in    0     sky130_fd_pr__res_high_po w=1.41 l=42.2   $ 10 kOhm

xdut     in out t0 t1 t2 t3 vdd 0   boslf
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(out)
.include $ROOT/bench/trim_search.inc

.control

ac dec 100 10 100k
meas ac gain_dc_db find vdb(out) at=10
let target = gain_dc_db - 3
meas ac f3db when vdb(out)=$&target fall=1 > /dev/null
let f3db_khz = f3db / 1e3
echo "f3db_khz = $&f3db_khz"
echo "gain_dc_db = $&gain_dc_db"
echo "code = $trim_code"

.endc
.end
