* ----------------------------------------------------------------------------
* pins.inc  boslf with its source, supply and trim pins
* ----------------------------------------------------------------------------
* The deck must name its input source vin, from node src with ac 1, for the
* trim search. The cells come from signoff (or from the model fit's own
* netlist), so only the top level is included here.

.include $ROOT/netlist/boslf.sp

* supply
vsupply  vdd   0     {vdd}

* trim code, static pins
vt0      t0    0     0
vt1      t1    0     0
vt2      t2    0     0
vt3      t3    0     {vdd}

* 10 kOhm source, kit poly
xrsource src   in    0     sky130_fd_pr__res_high_po w=1.41 l=42.2   $ 10 kOhm

xdut     in out t0 t1 t2 t3 vdd 0   boslf
