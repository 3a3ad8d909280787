boslf block fits for the model at the chosen code
* ----------------------------------------------------------------------------
* blocks.sp  OTA, buffer and node capacitance at the chosen code
* ----------------------------------------------------------------------------

.include corner.inc
.include code.inc
.include core_nodes.spice
.include $ROOT/netlist/boslf_ota.sp

* bias and trim at the chosen code
vsupply  vdd   0     {vdd}
vt0      t0    0     {code_v0}
vt1      t1    0     {code_v1}
vt2      t2    0     {code_v2}
vt3      t3    0     {code_v3}
xbias    idac  ibuf  vdd   0     boslf_bias
xdac     idac  vbp   t0 t1 t2 t3 vdd 0     boslf_trim_dac
cwvbp    vbp   0     11f                    $ tail line, from the macro's extraction

* OTA, inputs about 0.33 V, output held at 0.33 V
vinp     inp   0     dc 0.33
vinn     inn   0     dc 0.33
vout     out   0     dc 0.33
xota     inp inn out vbp vdd 0 boslf_ota

* OTA with its inputs on its output, as every ladder node at low frequency
vtie     tie   0     dc 0.33
xtie     tie tie tie vbp vdd 0 boslf_ota

* buffer with its 2 pF load
vbuf     bufin 0     dc 0.33
xbuffer  bufin bufout bufx bufx ibuf vdd 0  boslf_buffer
xcload   bufout 0    sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6     $ 2 pF sampling load

* drawn core, every integrating node held at 0.33 V
vcin     cin   0     dc 0.33
vcinn4   cinn4 0     dc 0.33
vnode1   n1    0     dc 0.33
vnode2   n2    0     dc 0.33
vnode3   n3    0     dc 0.33
vnode4   n4    0     dc 0.33
xcore    cin cinn4 n4 vbp vdd 0 n1 n2 n3   boslf_core_nodes

.control

* transconductance, and its phase at 10 kHz
op
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 10 10
let gm = real(i(vout))
echo "gm_s = $&gm"
ac lin 1 10k 10k
let gm_phase_10k_deg = 180 / pi * cph(i(vout))
echo "gm_phase_10k_deg = $&gm_phase_10k_deg"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* output characteristic over the input range
dc vtie 0.22 0.44 0.005
wrdata output_characteristic.txt i(vtie)
destroy all

* large-signal transfer, differential about 0.33 V
set sweep_vd = -0.08
repeat 33
  let vp = 0.33 + $sweep_vd / 2
  let vn = 0.33 - $sweep_vd / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  op
  let iout = i(vout)
  echo "transfer = $sweep_vd $&iout"
  let next_vd = $sweep_vd + 0.005
  set sweep_vd = "$&next_vd"
  destroy all
end
alter vinp dc = 0.33
alter vinn dc = 0.33

* buffer gain and level shift
alter vbuf dc = 0.31
op
let out_low = v(bufout)
set buffer_low = "$&out_low"
destroy all
alter vbuf dc = 0.35
op
let out_high = v(bufout)
set buffer_high = "$&out_high"
destroy all
alter vbuf dc = 0.33
op
let buffer_gain = ($buffer_high - $buffer_low) / 0.04
let buffer_shift = v(bufout) - buffer_gain * 0.33
echo "buffer_gain = $&buffer_gain"
echo "buffer_shift = $&buffer_shift"
destroy all

* node capacitance, Im(Y) / w at 1 kHz
alter @vnode1[acmag] = 1
ac lin 1 1k 1k
let c1 = imag(-i(vnode1)) / (2 * pi * 1e3)
echo "c1_f = $&c1"
alter @vnode1[acmag] = 0
alter @vnode2[acmag] = 1
ac lin 1 1k 1k
let c2 = imag(-i(vnode2)) / (2 * pi * 1e3)
echo "c2_f = $&c2"
alter @vnode2[acmag] = 0
alter @vnode3[acmag] = 1
ac lin 1 1k 1k
let c3 = imag(-i(vnode3)) / (2 * pi * 1e3)
echo "c3_f = $&c3"
alter @vnode3[acmag] = 0
alter @vnode4[acmag] = 1
ac lin 1 1k 1k
let c4 = imag(-i(vnode4)) / (2 * pi * 1e3)
echo "c4_f = $&c4"

.endc
.end
