Band S21 at slow with slow's drawn paths, attempt 2
===================================================

The collector plate of attempt 1, with Lc1, Lc2, Le2, Lb2, Cout and Rq's
length set by a random search (sweeps/ground_range.py, fixed seeds, 24 and
30 points) for the worst S21 at slow over the ground range with K, S11 and
S22 held there: Lc1 42 pH, Lc2 81 pH, Le2 32 pH, Lb2 3 pH, Rq 0.64 um
long. Over the ground range the sweep gave 10.15 dB as the worst S21 at
slow, S11 -10.70 dB, S22 -8.49 dB and K 1.028. Figures from ``signoff
sim`` of benches sp and noise at each corner on the extracted core, each
corner with its own strap cell.

==================================  =======  =====  =========  =====
figure                              typical  slow   slow_cold  fast
==================================  =======  =====  =========  =====
band S21, before (dB)               14.94    9.37   13.49      17.26
band S21 (dB)                       14.72    10.27  14.17      16.58
noise figure at 60 GHz, before      3.508    5.686  3.635      2.263
noise figure at 60 GHz (dB)         3.484    5.502  3.576
==================================  =======  =====  =========  =====

The band's S21 rows hold at slow, but the figures of step_cost_s21_typical
and step_cost_s21_fast fall by 0.22 and 0.68 dB, more than the tenth of a
dB that a change to the circuit may cost them. Left out. The noise figure
at fast was not read from this run.

Beside it, stage 1's two substrate caps were moved from vss1 to vss2 in
the extracted netlist alone. K at fast over the ground range rose to 1.88,
and the worst S21 at slow fell to 6.99 dB, so that was not drawn.
