boslf_ota transconductance at the reset code
* ----------------------------------------------------------------------------
* ota_gm.sp  OTA transconductance and degeneration factor
* ----------------------------------------------------------------------------

.include $ROOT/netlist/boslf_ota.sp
.include $ROOT/bench/bias_chain.inc
xbuffer  vbuf  vbufout vbufx vbufx ibuf vdd 0  boslf_buffer          $ the reference's own load
vbuf     vbuf  0     dc 0.33

* inputs at 0.33 V, output held at 0.33 V
vinp     inp   0     dc 0.33  ac 0.5
vinn     inn   0     dc 0.33  ac 0.5 180
vout     out   0     dc 0.33

xdut     inp inn out vbp vdd 0 boslf_ota

.control

* reset code
op
* one input device, summed over its twenty fingers
let gm     = 0
let id     = 0
let gm     = gm + @m.xdut.xmp1_01.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_02.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_03.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_04.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_05.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_06.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_07.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_08.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_09.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_10.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_11.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_12.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_13.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_14.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_15.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_16.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_17.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_18.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_19.msky130_fd_pr__pfet_01v8[gm]
let gm     = gm + @m.xdut.xmp1_20.msky130_fd_pr__pfet_01v8[gm]
let id     = id + abs(@m.xdut.xmp1_01.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_02.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_03.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_04.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_05.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_06.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_07.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_08.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_09.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_10.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_11.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_12.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_13.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_14.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_15.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_16.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_17.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_18.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_19.msky130_fd_pr__pfet_01v8[id])
let id     = id + abs(@m.xdut.xmp1_20.msky130_fd_pr__pfet_01v8[id])
let rleg   = (v(xdut.tail) - v(xdut.src1)) / id
let x_degeneration = gm * rleg
let itail_na = (abs(@m.xdut.xmtailb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmtaild.msky130_fd_pr__pfet_01v8[id])) * 1e9
let gm_us  = gm * 1e6
let gm_over_id = gm / id

* tail current per DAC input current
* The bias and the DAC are drawn, so their inner devices are not named in the
* simulated netlist. The DAC's input current is read at its port.
let idac = abs(i(vidac))
let itail = abs(@m.xdut.xmtailb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmtaild.msky130_fd_pr__pfet_01v8[id])
let idac_na = idac * 1e9
let tail_per_idac = itail / idac
echo "idac_na = $&idac_na"
echo "tail_per_idac = $&tail_per_idac"
set tail_current = "$&itail_na"
echo "gm_us = $&gm_us"
echo "gm_over_id = $&gm_over_id"
echo "x_degeneration = $&x_degeneration"
echo "itail_na = $&itail_na"
ac lin 1 10 10
let gm_eff_us = mag(i(vout)) * 1e6
let gm_per_tail = gm_eff_us / $tail_current
echo "gm_eff_us = $&gm_eff_us"
echo "gm_per_tail = $&gm_per_tail"

* trim extremes, codes 0 and 15
alter vt3 dc = 0
ac lin 1 10 10
let gm_eff_code0_us = mag(i(vout)) * 1e6
echo "gm_eff_code0_us = $&gm_eff_code0_us"
set gm_code0 = "$&gm_eff_code0_us"
let supply = @vsupply[dc]
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
ac lin 1 10 10
let gm_eff_code15_us = mag(i(vout)) * 1e6
echo "gm_eff_code15_us = $&gm_eff_code15_us"
let gm_span = gm_eff_code15_us / $gm_code0
echo "gm_span = $&gm_span"

.endc
.end
