boslf buffer into the ADC sampling capacitor
* ----------------------------------------------------------------------------
* sample.sp  held samples against the DC output, alternate reset levels
* ----------------------------------------------------------------------------

.include $ROOT/bench/bias_chain.inc
.include $ROOT/bench/adc_sampler.inc
xtail    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ one OTA tail as the DAC's load
vtail    tail  0     dc 1.0

vin      in    0     dc 0.33
xdut     in    out   ibuf  vdd   0     boslf_buffer
xadc     out   cs    vdd   0     adc_sampler

.save v(out) v(cs)

.control

op
let out_dc = v(out)
set sample_dc = "$&out_dc"

* six samples, each read 1.5 us into the hold after its opening
tran 5n 100u 25u
meas tran held3 find v(cs) at=32.75u > /dev/null
meas tran held4 find v(cs) at=45.25u > /dev/null
meas tran held5 find v(cs) at=57.75u > /dev/null
meas tran held6 find v(cs) at=70.25u > /dev/null
meas tran held7 find v(cs) at=82.75u > /dev/null
meas tran held8 find v(cs) at=95.25u > /dev/null
let errors = abs(vector(6))
let errors[0] = abs(held3 - $sample_dc)
let errors[1] = abs(held4 - $sample_dc)
let errors[2] = abs(held5 - $sample_dc)
let errors[3] = abs(held6 - $sample_dc)
let errors[4] = abs(held7 - $sample_dc)
let errors[5] = abs(held8 - $sample_dc)
let settle_err_mv = vecmax(errors) * 1e3
echo "settle_err_mv = $&settle_err_mv"

.endc
.end
