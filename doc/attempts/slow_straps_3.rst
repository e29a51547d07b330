Band S21 at slow with slow's drawn paths, attempt 3
===================================================

The collector plate of attempt 1, with the coils set by a random search
(sweeps/ground_range.py, fixed seeds, 40 and 40 points) for the worst S21
at slow over the ground range with K at least 1.01, S11 at most -9.2 dB
and S22 at most -8.2 dB there, and the band's S21 at typical, slow_cold
and fast at the bench's ground within 0.1 dB of the figures before. Cout
and Rq stay as drawn. No point of either search met S21 at slow with those
conditions.

The search's best, Lc1 45 pH, Lc2 77 pH, Le2 32 pH and Lb2 4 pH (9.52 dB
over the ground range at slow, K 1.014 at fast), held every row at the
middle of the coils' DC-resistance range, but CI's run at its low end gave
K 0.990 over the ground range and a Vce peak of 1.610 V at fast. The
design before the plate, with each corner's strap cell, gave 0.9999 and
1.604 V there (``signoff sim``, low end, fast). Le2 at 36 pH held K
(1.016) and the Vce peak (1.597 V) there, but its low-gain state no longer
compressed by 1 dB up to +1 dBm, so the compression bench gave no figure.

Kept: Lc1 46 pH, Lc2 78 pH, Le2 34 pH and Lb2 4 pH, with stage 2's ballast
at 9.25 ohm to copy Le2. Figures from ``signoff sim`` of benches sp and
noise at the middle of the range, each corner with its own strap cell; the
noise figure at fast was not run for this tune.

==================================  =======  =====  =========  =====
figure                              typical  slow   slow_cold  fast
==================================  =======  =====  =========  =====
band S21, before (dB)               14.94    9.37   13.49      17.26
band S21 (dB)                       14.96    9.53   13.46      17.54
ground_range_s21, before (dB)                9.21
ground_range_s21 (dB)                        9.34
ground_tie_s21, before (dB)                  9.56
ground_tie_s21 (dB)                          9.55
ground_range_k_min, before                                     1.023
ground_range_k_min                                             1.032
noise figure at 60 GHz, before      3.508    5.686  3.635      2.263
noise figure at 60 GHz (dB)         3.409    5.428  3.511
==================================  =======  =====  =========  =====

At the low end of the range, at fast, K over the ground range is 1.008,
the Vce peak 1.605 V against 1.6 V, and the low-gain state does not
compress by 1 dB up to +1 dBm; those stand open in signoff/pending.

The band's S21 at slow stays under 10 dB. Gain at slow and K at fast with
10 pH on each ground pin and 30 ohm in vsub's feed move together with the
interstage's loss and stage 2's degeneration, and the c2 path's vias span
a factor of four in resistance from fast to slow, so a lower loss that
lifts slow's gain also takes fast's K under 1. Stage 2's collector path
(2.07 ohm at slow) was not redrawn, because Metal3 and Metal4 over stage 2
carry the dumps' emitter straps and the cascode base riser.
