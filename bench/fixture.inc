* ----------------------------------------------------------------------------
* fixture.inc  boslf with its pins and the top level's wiring
* ----------------------------------------------------------------------------
* The top level is a netlist of the drawn leaves, so the wiring between them
* is added here. Each value is the net's capacitance in the flat extraction
* of the macro (signoff extract signoff/boslf_macro.toml) less that of the
* same net in the leaves' own extractions, coupling counted to ground.

.include $ROOT/bench/pins.inc

* top-level wiring
cwvbp    xdut.vbp   0    22f
cwidac   xdut.idac  0    37f
cwibuf   xdut.ibuf  0    21f
cwv4     xdut.v4    0    24f
cwout    out        0    1f
