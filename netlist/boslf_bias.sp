* ----------------------------------------------------------------------------
* boslf_bias.sp  weak-inversion constant-gm beta multiplier
* ----------------------------------------------------------------------------
.subckt boslf_bias idac ibuf vdd vss

* ln(K) pair
* The density of the pair sets the cutoff's temperature slope. At 0.38 nA/sq on
* the diode side and 0.05 nA/sq on the K side the tail current rises 12% from
* 0 C to 70 C and x = gm R/2 rises 8%, which offsets the resistor's 3.7%. W must
* therefore scale with the core current. The K side sits in its own n-well on
* its source.
xpa      gp    gp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ W/L 260 at 100 nA; 260 um2 holds sigma_VT near 0.36 mV
xpk0     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ K side, same device as xpa
xpk1     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ K side, same device as xpa
xpk2     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ K side, same device as xpa
xpk3     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ K side, same device as xpa
xpk4     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ K side, same device as xpa
xpk5     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ K side, same device as xpa
xpk6     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ K side, same device as xpa
xpk7     gn    gp   sk    sk    sky130_fd_pr__pfet_01v8 w=260   l=1    ad=75.4    as=75.4    pd=520.58  ps=520.58  $ K side, same device as xpa

* R_b
xr0      vdd   r1    vss   sky130_fd_pr__res_high_po w=0.69 l=211  $ W 0.69 L 211: the OTA leg segment, 100 kOhm
xr1      r1    r2    vss   sky130_fd_pr__res_high_po w=0.69 l=211  $ same segment
xr2      r2    r3    vss   sky130_fd_pr__res_high_po w=0.69 l=211  $ same segment
xr3      r3    r4    vss   sky130_fd_pr__res_high_po w=0.69 l=211  $ same segment
xr4      r4    r5    vss   sky130_fd_pr__res_high_po w=0.69 l=211  $ same segment
xr5      r5    r6    vss   sky130_fd_pr__res_high_po w=0.69 l=211  $ same segment
xr6      r6    r7    vss   sky130_fd_pr__res_high_po w=0.69 l=211  $ same segment
xr7      r7    sk    vss   sky130_fd_pr__res_high_po w=0.69 l=220  $ trim piece: centres the window on the crossed corners

* NMOS mirror
* Each NMOS and PMOS cell is a long unit under a wide cascode on the same gate,
* which keeps the ratios free of the drain voltages.
xna0     xa0   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ W/L 1, 100 um2: 12.6 nA a cell, long for matching
xma0     gn    gn   xa0   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ W/L 80: holds the unit drain near 0.1 V
xna1     xa1   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xma1     gn    gn   xa1   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xna2     xa2   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xma2     gn    gn   xa2   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xna3     xa3   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xma3     gn    gn   xa3   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xna4     xa4   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xma4     gn    gn   xa4   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xna5     xa5   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xma5     gn    gn   xa5   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xna6     xa6   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xma6     gn    gn   xa6   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xna7     xa7   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xma7     gn    gn   xa7   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnb0     xb0   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmb0     gp    gn   xb0   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnb1     xb1   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmb1     gp    gn   xb1   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnb2     xb2   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmb2     gp    gn   xb2   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnb3     xb3   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmb3     gp    gn   xb3   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnb4     xb4   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmb4     gp    gn   xb4   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnb5     xb5   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmb5     gp    gn   xb5   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnb6     xb6   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmb6     gp    gn   xb6   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnb7     xb7   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmb7     gp    gn   xb7   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnc0     xc0   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmc0     gq    gn   xc0   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnc1     xc1   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmc1     gq    gn   xc1   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnc2     xc2   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmc2     gq    gn   xc2   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnc3     xc3   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmc3     gq    gn   xc3   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnc4     xc4   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmc4     gq    gn   xc4   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnc5     xc5   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmc5     gq    gn   xc5   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnc6     xc6   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmc6     gq    gn   xc6   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xnc7     xc7   gn   vss   vss   sky130_fd_pr__nfet_01v8 w=10    l=10   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ same cell
xmc7     gq    gn   xc7   vss   sky130_fd_pr__nfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell

* output mirror diode
xpd0     yd0   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ W/L 1, 64 um2: 6.3 nA a cell; its match is common to every OTA
xqd0     gq    gq   yd0   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ W/L 80: holds the unit near 0.2 V
xpd1     yd1   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd1     gq    gq   yd1   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd2     yd2   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd2     gq    gq   yd2   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd3     yd3   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd3     gq    gq   yd3   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd4     yd4   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd4     gq    gq   yd4   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd5     yd5   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd5     gq    gq   yd5   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd6     yd6   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd6     gq    gq   yd6   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd7     yd7   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd7     gq    gq   yd7   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd8     yd8   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd8     gq    gq   yd8   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd9     yd9   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd9     gq    gq   yd9   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd10    yd10  gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd10    gq    gq   yd10  vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd11    yd11  gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd11    gq    gq   yd11  vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd12    yd12  gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd12    gq    gq   yd12  vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd13    yd13  gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd13    gq    gq   yd13  vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd14    yd14  gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd14    gq    gq   yd14  vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpd15    yd15  gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqd15    gq    gq   yd15  vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell

* DAC output, 44 nA
xpo0     yo0   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqo0     idac  gq   yo0   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpo1     yo1   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqo1     idac  gq   yo1   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpo2     yo2   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqo2     idac  gq   yo2   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpo3     yo3   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqo3     idac  gq   yo3   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpo4     yo4   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqo4     idac  gq   yo4   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpo5     yo5   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqo5     idac  gq   yo5   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpo6     yo6   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqo6     idac  gq   yo6   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell

* buffer output, 50 nA
xpf0     yf0   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqf0     ibuf  gq   yf0   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpf1     yf1   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqf1     ibuf  gq   yf1   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpf2     yf2   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqf2     ibuf  gq   yf2   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpf3     yf3   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqf3     ibuf  gq   yf3   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpf4     yf4   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqf4     ibuf  gq   yf4   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpf5     yf5   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqf5     ibuf  gq   yf5   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpf6     yf6   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqf6     ibuf  gq   yf6   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell
xpf7     yf7   gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ same cell
xqf7     ibuf  gq   yf7   vdd   sky130_fd_pr__pfet_01v8 w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ same cell

* start-up
* While the loop is still growing the K side outruns the diode side, so xsd
* (a thirty-second of the K side) beats xsu (a sixteenth of the diode side), ok
* falls and xsk feeds gn. At the operating point xsu wins two to one, ok sits at
* vdd and xsk is off. xsl and the capacitor hold ok low while the loop is idle.
xsu      ok    gp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=16.25 l=1    ad=4.712   as=4.712   pd=33.08   ps=33.08   $ a sixteenth of xpa
xsd      ok    gn   vss   vss   sky130_fd_pr__nfet_01v8 w=5     l=20   ad=1.45    as=1.45    pd=10.58   ps=10.58   $ W/L 0.25: a quarter of an NMOS cell
xsk      gn    ok   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ W/L 0.02: kick near 100 nA
xsl      ok    vss  vss   vss   sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58    as=0.58    pd=4.58    ps=4.58    $ W/L 2: off-state leak above that of idle xsu
xcok     ok    vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, well above the coupling of xsu

* DAC gate line boost
* The DAC's gate line is tens of pF. While it is low, four copies of the DAC cell
* on idac sink less than half a PMOS cell, fc stays high and xbsw lets xbp
* charge idac. The switch opens once the line carries about a third of its
* final current at any code, and the DAC's own diode finishes the approach.
xpg      yg    gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4     l=8    ad=1.16    as=1.16    pd=8.58    ps=8.58    $ W/L 0.5: half a PMOS cell
xqg      fc    gq   yg    vdd   sky130_fd_pr__pfet_01v8 w=20    l=0.5  ad=5.8     as=5.8     pd=40.58   ps=40.58   $ W/L 40: cascode of the half cell
xrn0     z0    idac vss   vss   sky130_fd_pr__nfet_01v8 w=5     l=20   ad=1.45    as=1.45    pd=10.58   ps=10.58   $ W 5 L 20: the DAC unit
xrc0     fc    idac z0    vss   sky130_fd_pr__nfet_01v8 w=20    l=0.5  ad=5.8     as=5.8     pd=40.58   ps=40.58   $ W 20 L 0.5: the DAC cascode
xrn1     z1    idac vss   vss   sky130_fd_pr__nfet_01v8 w=5     l=20   ad=1.45    as=1.45    pd=10.58   ps=10.58   $ W 5 L 20: the DAC unit
xrc1     fc    idac z1    vss   sky130_fd_pr__nfet_01v8 w=20    l=0.5  ad=5.8     as=5.8     pd=40.58   ps=40.58   $ W 20 L 0.5: the DAC cascode
xrn2     z2    idac vss   vss   sky130_fd_pr__nfet_01v8 w=5     l=20   ad=1.45    as=1.45    pd=10.58   ps=10.58   $ W 5 L 20: the DAC unit
xrc2     fc    idac z2    vss   sky130_fd_pr__nfet_01v8 w=20    l=0.5  ad=5.8     as=5.8     pd=40.58   ps=40.58   $ W 20 L 0.5: the DAC cascode
xrn3     z3    idac vss   vss   sky130_fd_pr__nfet_01v8 w=5     l=20   ad=1.45    as=1.45    pd=10.58   ps=10.58   $ W 5 L 20: the DAC unit
xrc3     fc    idac z3    vss   sky130_fd_pr__nfet_01v8 w=20    l=0.5  ad=5.8     as=5.8     pd=40.58   ps=40.58   $ W 20 L 0.5: the DAC cascode
xbp      bb    gq   vdd   vdd   sky130_fd_pr__pfet_01v8 w=100   l=2    ad=29      as=29      pd=200.58  ps=200.58  $ W/L 50: boost near 250 nA
xbsw     bb    fc   idac  vss   sky130_fd_pr__nfet_01v8 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ W/L 2: boost switch, small load on fc

.ends boslf_bias
