* ----------------------------------------------------------------------------
* bias_chain.inc  boslf bias and trim DAC for block benches
* ----------------------------------------------------------------------------
* Gives the tail line vbp and the buffer reference ibuf as the IP makes them,
* with the code pins vt0 to vt3 at code 8 and the supply vsupply.

vsupply  vdd   0     {vdd}
vt0      t0    0     0
vt1      t1    0     0
vt2      t2    0     0
vt3      t3    0     {vdd}

xbias    idacb ibuf  vdd   0     boslf_bias
vidac    idacb idac  0
xdac     idac  vbp   t0 t1 t2 t3 vdd 0     boslf_trim_dac
cwvbp    vbp   0     11f                    $ tail line, from the macro's extraction
