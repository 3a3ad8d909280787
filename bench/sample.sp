boslf buffer into the ADC sampling capacitor
* ----------------------------------------------------------------------------
* sample.sp  held samples against the DC output, alternate reset levels
* ----------------------------------------------------------------------------

.include $ROOT/bench/bias_chain.inc
.include $ROOT/bench/adc_sampler.inc
xtail    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ a tail device of W/L 2 as the DAC's load
vtail    tail  0     dc 1.0

vin      in    0     dc 0.33
xdut     in    out   x     x     ibuf  vdd   0     boslf_buffer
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
