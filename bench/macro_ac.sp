boslf macro ac response after trim
* ----------------------------------------------------------------------------
* macro_ac.sp  cutoff after trim, wiring from the macro's own extraction
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33 ac 1
.include $ROOT/bench/pins.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(out)
.include $ROOT/bench/trim_search.inc

.include $ROOT/bench/ac_measure.inc
.end
