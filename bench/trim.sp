boslf trim range
* ----------------------------------------------------------------------------
* trim.sp  untrimmed cutoff, chosen code and largest code step
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33 ac 1
.include $ROOT/bench/fixture.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.save v(out)
.include $ROOT/bench/trim_search.inc

.control
echo "f3db_untrimmed_khz = $trim_f3db_untrimmed_khz"
echo "code = $trim_code"
echo "step_max_pct = $trim_step_max_pct"

* cutoff at every code
let code = 0
while code < 16
  let f3db_code = trim_f3db_khz[code]
  echo f3db_code{$&code}_khz = $&f3db_code
  let code = code + 1
end

* trimmed cutoff at the corner's own supply and temperature
ac dec 100 10 100k
meas ac gain_dc find vdb(out) at=10 > /dev/null
let target = gain_dc - 3
meas ac f3db when vdb(out)=$&target fall=1 > /dev/null
let f3db_corner_khz = f3db / 1e3
echo "f3db_corner_khz = $&f3db_corner_khz"
.endc
.end
