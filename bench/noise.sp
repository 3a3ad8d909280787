boslf output noise after trim
* ----------------------------------------------------------------------------
* noise.sp  output noise 10 Hz to 20 kHz, with its split by block
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33 ac 1
.include $ROOT/bench/fixture.inc
xcload   out   0     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

.include $ROOT/bench/trim_search.inc

.control

* one summary point, so that each device's integrated share is kept
noise v(out) vin dec 50 10 20e3 1
setplot noise2
let vn_out_uv = onoise_total * 1e6
echo "vn_out_uv = $&vn_out_uv"
echo "code = $trim_code"
print all > noise_split.txt

* density for the datasheet
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_density.txt onoise_spectrum

.endc
.end
