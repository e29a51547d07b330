High-gain cost of the low-gain step, attempt 3
==============================================

A DC block of 10 um instead of 18 um with Lc1 at 47 pH, tried on the
extracted netlist of ``signoff sim`` with the block's bottom-plate
capacitance scaled by its area. It cut the step at slow to 14.9 dB, under
its 15 dB row, so it was not drawn and not taken to the noise bench. A
12 um switch (four fingers of the drawn six) cost 0.76 dB at slow for
13.5 dB of step.

==========================  =======  =====  =========  =====
figure                      typical  slow   slow_cold  fast
==========================  =======  =====  =========  =====
in-band S21 cost (dB)       0.74     0.81   0.66       0.67
step at 60 GHz (dB)         16.4     14.9   15.6       16.6
==========================  =======  =====  =========  =====
