boslf_bias start-up from a supply ramp, loaded by the trim DAC and the buffer
* ----------------------------------------------------------------------------
* bias_block.sp  settling of the bias output currents after a 1 us ramp
* ----------------------------------------------------------------------------

.param ramp = 1e-6
.param window = 1.5e-3

.include $ROOT/netlist/boslf_trim_dac.sp

* supply, ramped from zero in .control, and code 8 on pins that follow it
vsupply  vdd      0       {vdd}
vt0      t0       0       0
vt1      t1       0       0
vt2      t2       0       0
vt3      t3       vdd     0
vwindow  window   0       {window}
vramp    ramptime 0       {ramp}

* bias, its output currents sensed at the ports
xdut     idac_out ibuf_out vdd 0  boslf_bias
vidac    idac_out idac    0
vibuf    ibuf_out ibuf    0

* trim DAC at code 8 on idac, with its own output diode on vbp
xdac     idac vbp t0 t1 t2 t3 vdd 0   boslf_trim_dac

* buffer reference diode on ibuf
xmnd1    ibuf ibuf 0 0  sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ the buffer's diode unit, 25 nA
xmnd2    ibuf ibuf 0 0  sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second diode unit

* Gear integration. The trapezoidal rule leaves the sensed currents alternating
* by about 3% from one time point to the next, which never settles within 1%.
.option method=gear

.save i(vidac) i(vibuf)

.control

* final currents from the operating point at the corner, kept as variables
* because the transient starts a plot of its own
op
let idac_op = i(vidac)
let ibuf_op = i(vibuf)
let ramp_time = @vramp[dc]
let window_time = @vwindow[dc]
let stop_time = ramp_time + window_time
let supply = @vsupply[dc]
set block_idac = "$&idac_op"
set block_ibuf = "$&ibuf_op"
set block_ramp = "$&ramp_time"
set block_window = "$&window_time"
set block_stop = "$&stop_time"
set block_supply = "$&supply"

alter @vsupply[pwl] = [ 0 0 $block_ramp $block_supply ]
tran 0.1u $block_stop 0 1u uic

* last time each current is more than 1% from its operating point
let n = length(time)
let k = n - 1
while k > 0
  if abs(i(vidac)[k] / $block_idac - 1) > 0.01
    break
  end
  let k = k - 1
end
let last_idac = time[k]
let k = n - 1
while k > 0
  if abs(i(vibuf)[k] / $block_ibuf - 1) > 0.01
    break
  end
  let k = k - 1
end
let last_ibuf = time[k]

let settle_idac_us = (last_idac - $block_ramp) * 1e6
let settle_ibuf_us = (last_ibuf - $block_ramp) * 1e6
let settle_us = settle_idac_us
if settle_ibuf_us > settle_us
  let settle_us = settle_ibuf_us
end

* An operating point in the zero-current state would pass a bias that never
* starts, so one under half the design currents (44 nA, 50 nA) counts as the
* whole window.
if $block_idac < 20e-9 | $block_ibuf < 20e-9
  let settle_us = $block_window * 1e6
end
let idac_na = $block_idac * 1e9
let ibuf_na = $block_ibuf * 1e9
echo "settle_us = $&settle_us"
echo "settle_idac_us = $&settle_idac_us"
echo "settle_ibuf_us = $&settle_ibuf_us"
echo "idac_na = $&idac_na"
echo "ibuf_na = $&ibuf_na"

.endc
.end
