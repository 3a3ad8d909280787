* ----------------------------------------------------------------------------
* loop_breaks.inc  loop breaks for stability.sp
* ----------------------------------------------------------------------------
* Each break is closed at DC by 1 TH and opened for AC by 1 F. The buffer's fd
* port is the follower's drain, a current output, so the buffer loop is driven
* by a current into X and read as the current that returns through fd.

* damped integrator: core output v4 to its damping input, with v3 held at AC
* ground for the loop on its own (cv3 is made negligible for the ladder)
lota      xdut.v4           xdut.inn4        1t
cota      xdut.inn4         otadrive         1
vota      otadrive          0                dc 0 ac 0
cv3       xdut.xcore.v3     0                1

* buffer: fd to node X at the buffer's instance
lbuffer   xdut.xd           xdut.xb          1t
cbuffer   xdut.xd           bufferreturn     1
vbuffer   bufferreturn      0                dc 0
ibuffer   0                 xdut.xb          dc 0 ac 0
