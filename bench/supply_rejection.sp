boslf supply rejection after trim
* ----------------------------------------------------------------------------
* supply_rejection.sp  supply ripple to output after trim
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33 ac 1
.include $ROOT/bench/fixture.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(out) v(vdd)
.include $ROOT/bench/trim_search.inc

.control

* ripple on the supply, input at rest
alter @vin[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 100 10 100k

* rejection in positive dB
let rejection_db = vdb(vdd) - vdb(out)
meas ac psrr_1k_db find rejection_db at=1e3 > /dev/null
meas ac psrr_10k_db find rejection_db at=10e3 > /dev/null
meas ac psrr_80k_db find rejection_db at=80e3 > /dev/null
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_80k_db = $&psrr_80k_db"
echo "code = $trim_code"

.endc
.end
