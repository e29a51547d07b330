* elavo gain state of a static bench
* rrequest stands in for the controller's output cell, and glow = 1 asks
* for low gain.
.param glow=0
vrequest request 0 dc {glow*vddl}
rrequest request gain_low 1k
