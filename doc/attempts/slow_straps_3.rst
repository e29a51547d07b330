Band S21 at slow with slow's drawn paths, attempt 3
===================================================

The collector plate of attempt 1, with the coils set by a random search
(sweeps/ground_range.py, fixed seeds, 40 and 40 points) for the worst S21
at slow over the ground range with K at least 1.01, S11 at most -9.2 dB
and S22 at most -8.2 dB there, and the band's S21 at typical, slow_cold
and fast at the bench's ground within 0.1 dB of the figures before. Cout
and Rq stay as drawn. The search's best is Lc1 45 pH, Lc2 77 pH, Le2
32 pH and Lb2 4 pH, with stage 2's ballast at 8.93 ohm to copy Le2. No
point of either search met S21 at slow with those conditions. Figures from
``signoff sim`` of benches sp and noise at each corner on the extracted
core, each corner with its own strap cell.

==================================  =======  =====  =========  =====
figure                              typical  slow   slow_cold  fast
==================================  =======  =====  =========  =====
band S21, before (dB)               14.94    9.37   13.49      17.26
band S21 (dB)                       15.10    9.68   13.62      17.44
ground_range_s21, before (dB)                9.21
ground_range_s21 (dB)                        9.52
ground_tie_s21, before (dB)                  9.56
ground_tie_s21 (dB)                          9.72
ground_range_k_min, before                                     1.023
ground_range_k_min                                             1.014
noise figure at 60 GHz, before      3.508    5.686  3.635      2.263
noise figure at 60 GHz (dB)         3.419    5.436  3.520      2.220
==================================  =======  =====  =========  =====

Kept: every step-cost figure improves and every other row holds, but the
band's S21 at slow stays under 10 dB. Gain at slow and K at fast with
10 pH on each ground pin and 30 ohm in vsub's feed move together with the
interstage's loss and stage 2's degeneration, and the c2 path's vias span
a factor of four in resistance from fast to slow, so a lower loss that
lifts slow's gain also takes fast's K under 1. Stage 2's collector path
(2.07 ohm at slow) was not redrawn, because Metal3 and Metal4 over stage 2
carry the dumps' emitter straps and the cascode base riser.
