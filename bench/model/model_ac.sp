boslf model response with the fitted parameters
* ----------------------------------------------------------------------------
* model_ac.sp  cutoff and DC gain of the Verilog-A model
* ----------------------------------------------------------------------------

.include parameters.inc
vin      in    0     dc 0.33 ac 1
nfilter  in    out   0     boslf_fit

.control
pre_osdi $ROOT/build/boslf.osdi

ac dec 100 10 100k
meas ac gain_dc_db find vdb(out) at=10
let target = gain_dc_db - 3
meas ac f3db when vdb(out)=$&target fall=1 > /dev/null
let f3db_khz = f3db / 1e3
echo "f3db_khz = $&f3db_khz"
echo "gain_dc_db = $&gain_dc_db"

.endc
.end
