* ----------------------------------------------------------------------------
* boslf_bias.sp  weak-inversion constant-gm beta multiplier
* ----------------------------------------------------------------------------
.subckt boslf_bias idac ibuf vdd vss

* ln(K) pair
* The pair runs near the current density of the OTA inputs, so the n of
* n*UT*ln(K)/R_b is the n of their gm; the K side sits in its own n-well on its
* source, as the OTA inputs do. L 1 rather than 0.5 keeps the supply out of ln(K).
xpa      gp    gp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ W/L 25 at 25 nA: 1 nA/sq, weak inversion
xpk0     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ K side, same device as xpa
xpk1     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ K side, same device as xpa
xpk2     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ K side, same device as xpa
xpk3     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ K side, same device as xpa
xpk4     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ K side, same device as xpa
xpk5     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ K side, same device as xpa
xpk6     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ K side, same device as xpa
xpk7     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=25   l=1   ad=7.25   as=7.25   pd=50.58  ps=50.58  $ K side, same device as xpa

* R_b
xr0      vdd   r1    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ W 0.69 L 211: the OTA leg segment, 100 kOhm
xr1      r1    r2    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr2      r2    r3    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr3      r3    r4    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr4      r4    r5    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr5      r5    r6    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr6      r6    r7    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr7      r7    r8    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr8      r8    r9    vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr9      r9    r10   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr10     r10   r11   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr11     r11   r12   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr12     r12   r13   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr13     r13   r14   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr14     r14   r15   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr15     r15   r16   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr16     r16   r17   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr17     r17   r18   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr18     r18   r19   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr19     r19   r20   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr20     r20   r21   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr21     r21   r22   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr22     r22   r23   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr23     r23   r24   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr24     r24   r25   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr25     r25   r26   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr26     r26   r27   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr27     r27   r28   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr28     r28   r29   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr29     r29   r30   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr30     r30   r31   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr31     r31   r32   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr32     r32   r33   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr33     r33   r34   vss   sky130_fd_pr__res_high_po w=0.69 l=211 $ same segment
xr34     r34   sk    vss   sky130_fd_pr__res_high_po w=0.69 l=108 $ trim piece: 140 nA tails at tt

* NMOS mirror
* Each NMOS and PMOS cell is a long unit under a wide cascode on the same gate,
* which keeps the ratios free of the drain voltages.
xna0     xa0   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ W/L 1, 100 um2: 12.6 nA a cell, long for matching
xma0     gn    gn   xa0   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ W/L 80: holds the unit drain near 0.1 V
xna1     xa1   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ same cell
xma1     gn    gn   xa1   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xnb0     xb0   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ same cell
xmb0     gp    gn   xb0   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xnb1     xb1   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ same cell
xmb1     gp    gn   xb1   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xnc0     xc0   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ same cell
xmc0     gq    gn   xc0   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xnc1     xc1   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10   l=10  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ same cell
xmc1     gq    gn   xc1   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell

* output mirror diode
xpd0     yd0   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ W/L 1: 6.3 nA a cell, long for matching
xqd0     gq    gq   yd0   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ W/L 80: holds the unit near 0.19 V
xpd1     yd1   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqd1     gq    gq   yd1   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpd2     yd2   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqd2     gq    gq   yd2   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpd3     yd3   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqd3     gq    gq   yd3   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell

* DAC output, 44 nA
xpo0     yo0   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqo0     idac  gq   yo0   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpo1     yo1   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqo1     idac  gq   yo1   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpo2     yo2   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqo2     idac  gq   yo2   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpo3     yo3   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqo3     idac  gq   yo3   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpo4     yo4   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqo4     idac  gq   yo4   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpo5     yo5   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqo5     idac  gq   yo5   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpo6     yo6   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqo6     idac  gq   yo6   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell

* buffer output, 50 nA
xpf0     yf0   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqf0     ibuf  gq   yf0   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpf1     yf1   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqf1     ibuf  gq   yf1   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpf2     yf2   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqf2     ibuf  gq   yf2   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpf3     yf3   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqf3     ibuf  gq   yf3   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpf4     yf4   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqf4     ibuf  gq   yf4   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpf5     yf5   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqf5     ibuf  gq   yf5   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpf6     yf6   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqf6     ibuf  gq   yf6   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell
xpf7     yf7   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same cell
xqf7     ibuf  gq   yf7   vdd   sky130_fd_pr__pfet_01v8 w=40   l=0.5 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ same cell

* start-up
* While the loop is still growing the K side outruns the diode side, so xsd
* (an eighth of the K side) beats xsu (a quarter of the diode side), ok falls and
* xsk feeds gn. At the operating point xsu wins two to one, ok sits at vdd and
* xsk is off. xsl and the capacitor hold ok low while the loop is idle.
xsu      ok    gp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=6.25 l=1   ad=1.812  as=1.812  pd=13.08  ps=13.08  $ a quarter of xpa
xsd      ok    gn   vss   vss   sky130_fd_pr__nfet_01v8 w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ W/L 0.25: a quarter of an NMOS cell
xsk      gn    ok   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=20  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ W/L 0.02: kick near 100 nA
xsl      ok    vss  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 2: off-state leak above that of idle xsu
xcok     ok    vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, well above the coupling of xsu

* DAC gate line boost
* The DAC's gate line is tens of pF. While it is low, four copies of the DAC cell
* on idac sink less than half a PMOS cell, fc stays high and xbsw lets xbp
* charge idac. The switch opens once the line carries about a third of its
* final current at any code, and the DAC's own diode finishes the approach.
xpg      yg    gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ W/L 0.5: half a PMOS cell
xqg      fc    gq   yg    vdd   sky130_fd_pr__pfet_01v8 w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ W/L 40: cascode of the half cell
xrn0     z0    idac vss   vss   sky130_fd_pr__nfet_01v8 w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ W 5 L 20: the DAC unit
xrc0     fc    idac z0    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ W 20 L 0.5: the DAC cascode
xrn1     z1    idac vss   vss   sky130_fd_pr__nfet_01v8 w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ W 5 L 20: the DAC unit
xrc1     fc    idac z1    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ W 20 L 0.5: the DAC cascode
xrn2     z2    idac vss   vss   sky130_fd_pr__nfet_01v8 w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ W 5 L 20: the DAC unit
xrc2     fc    idac z2    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ W 20 L 0.5: the DAC cascode
xrn3     z3    idac vss   vss   sky130_fd_pr__nfet_01v8 w=5    l=20  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ W 5 L 20: the DAC unit
xrc3     fc    idac z3    vss   sky130_fd_pr__nfet_01v8 w=20   l=0.5 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ W 20 L 0.5: the DAC cascode
xbp      bb    gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=100  l=2   ad=29     as=29     pd=200.6  ps=200.6  $ W/L 50: boost near 250 nA
xbsw     bb    fc   idac  vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ W/L 2: boost switch, small load on fc

* wire loads
cwgp     gp    vss   20f   $ estimated wire load
cwgn     gn    vss   20f   $ estimated wire load
cwgq     gq    vss   30f   $ estimated wire load
cwsk     sk    vss   10f   $ estimated wire load
cwok     ok    vss   5f    $ estimated wire load
cwfc     fc    vss   5f    $ estimated wire load

.ends boslf_bias
