* ----------------------------------------------------------------------------
* boslf_trim_dac.sp  4-bit current-steering trim mirror
* ----------------------------------------------------------------------------
.subckt boslf_trim_dac iin vbp t0 t1 t2 t3 vdd vss

* Every cell is a long unit under a wide cascode, both gated by iin, so each unit
* drain sits near 0.1 V whichever side it serves and the ratio ignores vbp.
* A is the count of fixed output cells (56), B that of fixed input cells (13).

* code complements
xpi0      tb0    t0   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ W/L 2: static inverter
xni0      tb0    t0   vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ W/L 1: static inverter
xpi1      tb1    t1   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ W/L 2: static inverter
xni1      tb1    t1   vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ W/L 1: static inverter
xpi2      tb2    t2   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ W/L 2: static inverter
xni2      tb2    t2   vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ W/L 1: static inverter
xpi3      tb3    t3   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ W/L 2: static inverter
xni3      tb3    t3   vss     vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ W/L 1: static inverter

* output diode
xpout     vbp    vbp  vdd     vdd  sky130_fd_pr__pfet_01v8 w=16  l=8   ad=4.64   as=4.64   pd=32.58  ps=32.58  $ W 8 L 4: the OTA tail, copied 1:1

* input side, fixed
xub0      xb0    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ W/L 0.25, 100 um2: kit sigma_VT 0.34 mV, near 1% of current
xcb0      iin    iin  xb0     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ W/L 40: holds the unit drain near 0.1 V
xub1      xb1    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb1      iin    iin  xb1     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub2      xb2    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb2      iin    iin  xb2     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub3      xb3    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb3      iin    iin  xb3     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub4      xb4    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb4      iin    iin  xb4     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub5      xb5    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb5      iin    iin  xb5     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub6      xb6    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb6      iin    iin  xb6     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub7      xb7    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb7      iin    iin  xb7     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub8      xb8    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb8      iin    iin  xb8     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub9      xb9    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb9      iin    iin  xb9     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub10     xb10   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb10     iin    iin  xb10    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub11     xb11   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb11     iin    iin  xb11    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xub12     xb12   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xcb12     iin    iin  xb12    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell

* output side, fixed
xua0      xa0    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca0      vbp    iin  xa0     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua1      xa1    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca1      vbp    iin  xa1     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua2      xa2    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca2      vbp    iin  xa2     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua3      xa3    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca3      vbp    iin  xa3     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua4      xa4    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca4      vbp    iin  xa4     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua5      xa5    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca5      vbp    iin  xa5     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua6      xa6    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca6      vbp    iin  xa6     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua7      xa7    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca7      vbp    iin  xa7     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua8      xa8    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca8      vbp    iin  xa8     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua9      xa9    iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca9      vbp    iin  xa9     vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua10     xa10   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca10     vbp    iin  xa10    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua11     xa11   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca11     vbp    iin  xa11    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua12     xa12   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca12     vbp    iin  xa12    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua13     xa13   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca13     vbp    iin  xa13    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua14     xa14   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca14     vbp    iin  xa14    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua15     xa15   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca15     vbp    iin  xa15    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua16     xa16   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca16     vbp    iin  xa16    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua17     xa17   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca17     vbp    iin  xa17    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua18     xa18   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca18     vbp    iin  xa18    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua19     xa19   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca19     vbp    iin  xa19    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua20     xa20   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca20     vbp    iin  xa20    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua21     xa21   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca21     vbp    iin  xa21    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua22     xa22   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca22     vbp    iin  xa22    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua23     xa23   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca23     vbp    iin  xa23    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua24     xa24   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca24     vbp    iin  xa24    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua25     xa25   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca25     vbp    iin  xa25    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua26     xa26   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca26     vbp    iin  xa26    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua27     xa27   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca27     vbp    iin  xa27    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua28     xa28   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca28     vbp    iin  xa28    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua29     xa29   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca29     vbp    iin  xa29    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua30     xa30   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca30     vbp    iin  xa30    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua31     xa31   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca31     vbp    iin  xa31    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua32     xa32   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca32     vbp    iin  xa32    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua33     xa33   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca33     vbp    iin  xa33    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua34     xa34   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca34     vbp    iin  xa34    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua35     xa35   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca35     vbp    iin  xa35    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua36     xa36   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca36     vbp    iin  xa36    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua37     xa37   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca37     vbp    iin  xa37    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua38     xa38   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca38     vbp    iin  xa38    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua39     xa39   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca39     vbp    iin  xa39    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua40     xa40   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca40     vbp    iin  xa40    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua41     xa41   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca41     vbp    iin  xa41    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua42     xa42   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca42     vbp    iin  xa42    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua43     xa43   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca43     vbp    iin  xa43    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua44     xa44   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca44     vbp    iin  xa44    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua45     xa45   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca45     vbp    iin  xa45    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua46     xa46   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca46     vbp    iin  xa46    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua47     xa47   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca47     vbp    iin  xa47    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua48     xa48   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca48     vbp    iin  xa48    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua49     xa49   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca49     vbp    iin  xa49    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua50     xa50   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca50     vbp    iin  xa50    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua51     xa51   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca51     vbp    iin  xa51    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua52     xa52   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca52     vbp    iin  xa52    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua53     xa53   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca53     vbp    iin  xa53    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua54     xa54   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca54     vbp    iin  xa54    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xua55     xa55   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xca55     vbp    iin  xa55    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell

* steering switches
* NMOS switches serve both sides: on the input side the gate has 1 V or more over
* iin, and on the output side the switch only has to carry the bit's current as a
* cascode under vbp, which it still does at slow, where vbp is near 0.55 V.

* bit 0
xu0_0     x0_0   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc0_0     d0     iin  x0_0    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xsi0      iin    tb0  d0      vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: to the input side
xso0      vbp    t0   d0      vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: to the output side

* bit 1
xu1_0     x1_0   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc1_0     d1     iin  x1_0    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu1_1     x1_1   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc1_1     d1     iin  x1_1    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xsi1      iin    tb1  d1      vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: to the input side
xso1      vbp    t1   d1      vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: to the output side

* bit 2
xu2_0     x2_0   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc2_0     d2     iin  x2_0    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu2_1     x2_1   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc2_1     d2     iin  x2_1    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu2_2     x2_2   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc2_2     d2     iin  x2_2    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu2_3     x2_3   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc2_3     d2     iin  x2_3    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xsi2      iin    tb2  d2      vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: to the input side
xso2      vbp    t2   d2      vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: to the output side

* bit 3
xu3_0     x3_0   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc3_0     d3     iin  x3_0    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu3_1     x3_1   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc3_1     d3     iin  x3_1    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu3_2     x3_2   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc3_2     d3     iin  x3_2    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu3_3     x3_3   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc3_3     d3     iin  x3_3    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu3_4     x3_4   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc3_4     d3     iin  x3_4    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu3_5     x3_5   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc3_5     d3     iin  x3_5    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu3_6     x3_6   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc3_6     d3     iin  x3_6    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xu3_7     x3_7   iin  vss     vss  sky130_fd_pr__nfet_01v8 w=5   l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ same cell
xc3_7     d3     iin  x3_7    vss  sky130_fd_pr__nfet_01v8 w=20  l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ same cell
xsi3      iin    tb3  d3      vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: to the input side
xso3      vbp    t3   d3      vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: to the output side

* wire loads
cwd0      d0     vss   10f   $ estimated wire load
cwd1      d1     vss   10f   $ estimated wire load
cwd2      d2     vss   10f   $ estimated wire load
cwd3      d3     vss   10f   $ estimated wire load
cwtb0     tb0    vss   5f    $ estimated wire load
cwtb1     tb1    vss   5f    $ estimated wire load
cwtb2     tb2    vss   5f    $ estimated wire load
cwtb3     tb3    vss   5f    $ estimated wire load

.ends boslf_trim_dac
