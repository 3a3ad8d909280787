boslf function from power-up, sampled by the ADC
* ----------------------------------------------------------------------------
* function.sp  1 kHz gain of the held samples after trim
* ----------------------------------------------------------------------------

vin      src   0     dc 0.33 ac 1 sin(0.33 0.06 1k)
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/adc_sampler.inc

* The clocks start 0.1 ms before the first sample that is read, so that the
* buffer has met eight acquisitions before it counts.
xadc     out   cs    vdd   0     adc_sampler start=1.1m

.save v(out) v(src) v(cs) v(xadc.phis)
.include $ROOT/bench/trim_search.inc

* The extracted leaves make this the longest run of the filter, so it uses
* KLU, which solves their larger matrices faster than the default solver.
.options klu

.control

* power-up from zero with a 10 us ramp, one period of samples from 1.2 ms on
alter @vsupply[pwl] = [ 0 0 10u $trim_vcorner ]
tran 0.2u 2.2m 0 0.5u uic
rusage all
wrdata function.txt v(src) v(cs) v(xadc.phis)
echo "code = $trim_code"

.endc
.end
