* ----------------------------------------------------------------------------
* adc_sampler.inc  ADC input: 2 pF sampled at 80 kS/s
* ----------------------------------------------------------------------------
* The capacitor is reset to the ADC reference between acquisitions, 0.8 V and
* 1.0 V on alternate samples, so that a slow buffer shows in every sample.
* The clocks start at start, so that a long run need not step through edges
* it does not read.

.subckt adc_sampler in cs vdd vss start=0
xns   in   phis   cs   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch, 10 kOhm at 0.5 V overdrive
xps   in   phisb  cs   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, passes 1.1 V to 1.5 V
xnr   ref  phir   cs   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reset switch
xpr   ref  phirb  cs   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reset switch
xcs   cs   vss    sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                   $ 2 pF sampling capacitor

* clock phases
vsample  clks  vss  pulse(0 {vdd} {start}        2n 2n 6.246u 12.5u)
vreset   clkr  vss  pulse(0 {vdd} {start + 9.6u} 2n 2n 2.7u   12.5u)
vref     ref   vss  pulse(0.8 1.0 {start}      2n 2n 12.496u 25u)

* clock drivers
xis1n  phisb clks  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver
xis1p  phisb clks  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver
xis2n  phis  phisb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver
xis2p  phis  phisb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver
xir1n  phirb clkr  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver
xir1p  phirb clkr  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver
xir2n  phir  phirb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver
xir2p  phir  phirb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver
.ends adc_sampler
