High-gain cost of the low-gain step, attempt 1
==============================================

The core as drawn with the step, Lc1 retuned from 59 pH to 44 pH (53 pH left
the lowest in-band S21 at 9.28 dB at slow), Lb2 at 15 pH. S21 from
S-parameter runs on the extracted netlists of ``signoff sim`` at each
corner, noise figure not run.

=========================  =======  =====  =========  =====
figure                     typical  slow   slow_cold  fast
=========================  =======  =====  =========  =====
in-band S21 cost (dB)      0.86     1.19   1.02       0.65
=========================  =======  =====  =========  =====
