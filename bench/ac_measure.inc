* ----------------------------------------------------------------------------
* ac_measure.inc  cutoff, passband and 40 kHz attenuation of v(out)
* ----------------------------------------------------------------------------

.control

ac dec 100 10 100k

* response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt vdb(out)

* reference levels
meas ac gain_dc_db find vdb(out) at=10
let target = gain_dc_db - 3
meas ac f3db when vdb(out)=$&target fall=1 > /dev/null
meas ac gain_40k_db find vdb(out) at=40e3 > /dev/null

* deviation from the 10.0 kHz Butterworth, normalised to DC
let butterworth_db = -10 * log10(1 + (real(frequency) / 10e3) ^ 8)
let deviation = abs(vdb(out) - gain_dc_db - butterworth_db)
meas ac passband_dev_db max deviation from=10 to=5e3

let f3db_khz = f3db / 1e3
let atten_40k_db = gain_dc_db - gain_40k_db
echo "f3db_khz = $&f3db_khz"
echo "atten_40k_db = $&atten_40k_db"
echo "code = $trim_code"

.endc
