* ----------------------------------------------------------------------------
* boslf.sp  fourth-order leap-frog OTA-C low-pass, top level
* ----------------------------------------------------------------------------
.subckt boslf in out t0 t1 t2 t3 vdd vss

* bias and trim
xbias    idac ibuf vdd vss                 boslf_bias
xdac     idac vbp t0 t1 t2 t3 vdd vss      boslf_trim_dac

* integrators and output
xcore    in v4 v4 vbp vdd vss              boslf_core
xbuffer  v4 out xb xb ibuf vdd vss         boslf_buffer

.ends boslf
