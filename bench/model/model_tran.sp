boslf model transient with the fitted parameters
* ----------------------------------------------------------------------------
* model_tran.sp  one tone or two through the Verilog-A model
* ----------------------------------------------------------------------------

.include parameters.inc
.include signal.inc
vtone    in    mid   dc 0     sin(0 {amplitude} {frequency})
vblock   mid   0     dc {vcm} sin({vcm} {blocker} {blocker_frequency})
nfilter  in    out   0     boslf_fit

.control
pre_osdi $ROOT/build/boslf.osdi

* signal.inc holds the .tran card of this record
option reltol=1e-6
run
wrdata tran.txt v(out)

.endc
.end
