Band S21 at slow with slow's drawn paths, attempt 1
===================================================

Q2's collectors reach the c2 pin through a plate of Metal3, Metal4 and
Metal5 over both cascodes, with Via1 over each collector's whole Metal1
bar and Via3 and Via4 over the whole plate, in place of a Metal5 bar over
via stacks 5.55 um long. The c2 path falls from 1.12 to 0.452 ohm at
typical, from 2.21 to 0.883 ohm at slow and from 0.563 to 0.258 ohm at
fast, and from 21.7 to 16.3 pH. The coils stay at Lc1 44 pH, Lb2 6 pH,
Le2 28 pH and Lc2 75 pH. Figures from ``signoff sim`` of benches sp and
noise at each corner on the extracted core, each corner with its own strap
cell; "before" is the same benches on the core of the commit that gave
every bench its corner's strap cell.

==================================  =======  =====  =========  =====
figure                              typical  slow   slow_cold  fast
==================================  =======  =====  =========  =====
band S21, before (dB)               14.94    9.37   13.49      17.26
band S21 (dB)                       15.25    9.81   13.77      17.68
ground_range_s21, before (dB)                9.21
ground_range_s21 (dB)                        9.67
ground_tie_s21 (dB)                          9.88
ground_range_k_min, before                                     1.023
ground_range_k_min                                             0.969
noise figure at 60 GHz, before      3.508    5.686  3.635      2.263
noise figure at 60 GHz (dB)         3.426    5.445  3.528      2.226
==================================  =======  =====  =========  =====

Every step-cost figure improves, but the band's S21 at slow stays under
10 dB, and K at fast with 10 pH on each ground pin, 2 pH shared and 30 ohm
in vsub's feed falls under 1, a row that held before. Lc1 at 40 pH and
50 pH (sweeps/ground_range.py) gave 9.35 and 8.65 dB as the worst S21 at
slow over the ground range, so the interstage tune was not the limit. Not
kept as it stands.
