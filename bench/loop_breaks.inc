* ----------------------------------------------------------------------------
* loop_breaks.inc  loop breaks for stability.sp
* ----------------------------------------------------------------------------
* Each break is closed at DC by 1 TH and opened for AC by 1 F. The follower's
* drain is a current output, so the buffer loop is driven by a current into X
* and read as the current that returns through the follower.

* damped integrator: core output v4 to its damping input, with v3 held at AC
* ground for the loop on its own (cv3 is made negligible for the ladder)
lota      xdut.v4           xdut.inn4        1t
cota      xdut.inn4         otadrive         1
vota      otadrive          0                dc 0 ac 0
cv3       xdut.xcore.v3     0                1

* buffer: follower drain to node X
lbuffer   xdut.xbuffer.xd   xdut.xbuffer.x   1t
cbuffer   xdut.xbuffer.xd   bufferreturn     1
vbuffer   bufferreturn      0                dc 0
ibuffer   0                 xdut.xbuffer.x   dc 0 ac 0
