Design notes
============

These notes record how each size in elavo was chosen, the sweeps behind it
and the design failures met on the way. Every figure comes from the schematic
(kit devices with estimated wire loads and the lumped Q = 15 coils) unless it
says otherwise. Nothing is drawn or extracted yet, and no figure here comes
from the model.

You can rerun any sweep from a folder that holds the kit's ``.spiceinit``,
with ``PDK=ihp-sg13g2`` exported, for example
``ngspice -b sweeps/stage1_device.sp``.

Stage 1
-------

Device size
~~~~~~~~~~~

Two npn13G2 in parallel at 3 mA in all, with 50 ohm at the base and
no match, give the following at typical (``sweeps/stage1_device.sp``):

======  =========  ============  =============
Nx      fT (GHz)   NFmin (dB)    NF at 50 ohm
======  =========  ============  =============
3       244        1.59          2.58
4       217        1.56          2.36
5       195        1.55          2.27
6       178        1.56          2.26
8       151        1.58          2.39
10      131        1.62          2.61
======  =========  ============  =============

In the matched stage (``sweeps/stage1_block_sweep.sp``, Le1 50 pH, Lb1 retuned
at each point), Q1 as two devices of Nx = 3, 4, 5 and 6 gives an S11 of
-13.5, -15.2, -14.7 and -13.9 dB, a noise figure of 2.68, 2.65, 2.74 and
2.89 dB, and a gain of 10.4, 10.1, 9.7 and 9.4 dB. Two Nx = 4 (eight
emitters at 0.375 mA each) were chosen. The cascode Q2 as two devices of
Nx = 2 to 6 gives 2.86, 2.72, 2.66, 2.64 and 2.63 dB, so Q2 matches Q1 at
two Nx = 4, and a smaller cascode is not worth its noise.

Input match
~~~~~~~~~~~

The impedance at b1 looking into Q1, with its C_bc, the wire load and the
emitter coil, was swept against Le1 at 60 GHz
(``sweeps/stage1_zb1_typical.sp`` and ``sweeps/stage1_zb1_slow.sp``):

==========  ===============  ===============
Le1 (pH)    Z(b1) typical    Z(b1) slow
==========  ===============  ===============
20          21.1 - 35.3j     19.9 - 30.6j
30          27.3 - 37.7j     24.9 - 31.9j
40          32.9 - 41.1j     29.7 - 34.0j
50          37.6 - 45.1j     34.0 - 36.6j
65          43.2 - 51.7j     39.7 - 41.4j
80          46.9 - 58.6j     44.0 - 46.8j
95          49.0 - 65.3j     47.0 - 52.6j
==========  ===============  ===============

The real part stays below 50 ohm well past the 32 pH that 2π·fT·Le gives,
because C_bc, multiplied by the Miller gain into the cascode, shunts the base.
Le1 = 50 pH with Lb1 = 110 pH and no shunt capacitor gives S11 of -15.0 dB,
2.64 dB and 9.94 dB of gain at typical, and -16.0 dB, 3.93 dB and 8.17 dB at
slow. An L-section (Le1 30 pH, 40 fF shunt, Lb1 150 pH) reaches -14.7 dB and
-19.4 dB of S11 but costs 0.4 to 0.5 dB of noise figure, so it was dropped.

As a block with its reference, stage 1 gives 2.66 dB at typical and 3.94 dB
at slow, S11 at or below -15.2 dB at typical and -12.2 dB at fast, 3.00 mA,
and a highest static Vce of 1.11 V.

Stage 2
-------

Stage 2 runs at 6 mA (Q3 as two Nx = 6 at 0.5 mA an emitter, Q4 as two
Nx = 4). The output network was swept alone, driven from a 300 ohm stand-in
for stage 1, over Lc2, Cout and the length of Rq
(``sweeps/stage2_output_sweep.sp``, 240 points at typical). Lc2 125 pH, a 5.5 µm square Cout (45 fF) and Rq of about 215 ohm give S22 of
-14.6 dB and 9.2 dB of stage gain. Rq of about 165 ohm reaches -17.3 dB but
costs 0.9 dB of gain.

Whole amplifier
---------------

With both stages, the references and the supply network in place, Lc1, Lb2
and Lc2 were swept together at typical
(``sweeps/amp_interstage_typical.sp``, 216 points from 57 to 64 GHz). Part of
the grid:

=========  =========  =========  ==========  ===========  ==========
Lc1 (pH)   Lb2 (pH)   Lc2 (pH)   S21 60 GHz  S21 lowest   S22 worst
=========  =========  =========  ==========  ===========  ==========
70         60         120        20.2        19.0         -12.0
90         20         135        23.1        22.1         -12.0
100        10         120        24.1        22.7         -12.3
100        20         120        23.9        22.1         -12.4
100        60         120        21.9        19.6         -13.1
110        20         120        23.6        21.1         -12.8
120        60         120        20.6        18.4         -13.1
=========  =========  =========  ==========  ===========  ==========

The earlier placeholder (Lc1 120 pH, Lb2 60 pH) put the gain peak near
50 GHz, so S21 fell from 22.3 to 18.4 dB across the band. Lc1 100 pH,
Lb2 20 pH and Lc2 125 pH were chosen, and with ``signoff sim`` the whole
amplifier gives (schematic, benches sp, noise, power and p1db):

==================  =======  =======  =========  =======
figure              typical  slow     slow_cold  fast
==================  =======  =======  =========  =======
S21 at 60 GHz (dB)  23.9     18.7     22.5       26.6
S21 lowest (dB)     22.1     16.1     19.9       25.1
S11 worst (dB)      -15.2    -16.3    -15.9      -12.0
S22 worst (dB)      -15.0    -12.4    -12.6      -10.9
K lowest            377      373      321        403
delta highest       0.968    0.962    0.968      0.969
NF 60 GHz (dB)      2.92     4.40     2.96       1.96
NF highest (dB)     3.05     4.73     3.14       2.00
power (mW)          20.1     18.5     18.8       21.6
stage 1 (mA)        3.01     2.95     2.98       3.06
stage 2 (mA)        5.97     5.79     5.90       6.13
Vce highest (V)     1.04     1.02     1.08       1.06
==================  =======  =======  =========  =======

Delta is highest at 1 GHz, where both ports reflect almost fully, and stays
below 1 because the network is passive there. The idle output after power-up
stays below 10 nV peak to peak at every corner. The input compression point
at typical is -21.2 dBm, with 23.9 dB of small-signal gain. Ten fixed-seed
mismatch samples at typical give a lowest in-band S21 from 21.4 to 22.4 dB.

Noise budget
~~~~~~~~~~~~

The budget of ``make nf`` at 60 GHz, as F - 1:

==================  =======  ======
group               typical  slow
==================  =======  ======
base resistance     0.299    0.466
base shot           0.013    0.040
collector shot      0.370    0.786
coil loss           0.127    0.186
bias network        0.037    0.053
other               0.113    0.227
total               0.959    1.757
==================  =======  ======

Collector shot noise of Q1 and of the cascode Q2 leads. Q2's share (0.12 at
typical) comes through the n1 capacitance, which is why Q2 was not made
smaller. The 3 kohm feed RB1 is the largest bias term at 0.027.

Design failures
---------------

Each entry gives what went wrong, its cause and the fix.

#. **The L-section input match cost noise.** A shunt capacitor at in1 with a
   smaller Le1 met S11 with more margin at slow, but cost 0.4 to 0.5 dB.
   Cause: the shunt capacitor's current flows through the lossy Lb1 and
   moves the source impedance away from the noise optimum. Fix: a plain
   series Lb1 with Le1 = 50 pH.
#. **Le1 could not bring Re Z(b1) to 50 ohm.** Even 95 pH gives only 49 ohm.
   Cause: Q1's C_bc with the Miller gain of the cascode shunts the base.
   Fix: Le1 = 50 pH sets about 38 ohm, which meets S11 with margin.
#. **Twelve emitters in Q1 cost noise and gain.** They were 0.15 to 0.25 dB
   worse and gave 0.7 dB less gain. Cause: at 3 mA the density falls far
   below the fT peak. Fix: eight emitters at 0.375 mA each.
#. **A small cascode added noise.** Q2 as two Nx = 2 added 0.2 dB. Cause:
   the collector shot noise of Q2 reaches the output through the n1
   capacitance. Fix: Q2 the same size as Q1.
#. **The benches ran stage 1 at 2 mA.** The benches sourced 0.25 mA into a
   reference of one emitter against Q1's eight. Cause: the plan's reference
   current was taken over without the emitter ratio. Fix: ibias1 = 0.375 mA
   in every bench, and the power bench prints both stage currents.
#. **The placeholder Lc1 tuned the amplifier low.** With 120 pH the gain
   peaked near 50 GHz and fell 3.9 dB across the band. Cause: Lc1 was chosen
   without the input capacitance of stage 2. Fix: the whole-amplifier sweep
   above, Lc1 = 100 pH.
#. **Sweep decks ran the wrong currents.** Early block sweeps scaled the
   reference current but not its ballast and replica, so the points did not
   run at 3 mA. Fix: ballast and replica follow the emitter count in
   ``sweeps/stage1_block_sweep.sp``.
#. **A comparison in a sweep deck wrote a stray file.** ngspice takes a
   ``>`` on a control line as an output redirect, even inside ``let``. Fix:
   the ``gt`` operator.
#. **Hand-run decks used the wrong kit.** The shell's default kit is not
   IHP, so the ``.spiceinit`` loaded other models. Fix: export
   ``PDK=ihp-sg13g2`` before a hand run.
#. **rppd warns of its voltage limit at slow during the operating-point
   search.** The warnings were not traced to a device. The currents and
   Vce that the power bench prints at slow are in line with typical.

Open points
-----------

The input compression point meets its limit of -22 dBm by only 0.8 dB. A
trial with stage 2 at 8 mA (ibias2 = 0.667 mA) moved it to about -18.7 dBm
for 4 mW more, but it was not adopted because the plan budgets 6 mA and the
gain will fall after extraction, which helps compression. Stage 2 has a
return port vc2 that the plan's block table does not show, because Rq
returns to it.
