Design notes
============

These notes record how each size in elavo was chosen, the sweeps behind it
and the design failures met on the way. The sections on the stages, the
whole amplifier, the ground split and compression were worked on the
schematic (kit devices, estimated wire loads until the core was drawn, and
the lumped Q = 15 coils). From the section on the drawn core on, every
figure comes from the extracted core, with its coils and strap models, unless
it says otherwise. No figure here comes from a model.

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
(``make sweep DECK=stage1_zb1 CORNER=typical`` and ``CORNER=slow``):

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
(``make sweep DECK=amp_interstage CORNER=typical``, 216 points from 57 to
64 GHz, first cut with one ground). Part of the grid:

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

``make nf`` groups every noise generator of the .noise run and writes the
budget to ``build/nf_CORNER.txt``. The npn13G2 model is VBIC, and its
generators are grouped by name:

=====================  =========================================================
group                  generators
=====================  =========================================================
base resistance        rbi and rb (the extrinsic base resistance)
emitter resistance     re
collector resistance   rc and rci
parasitic base         rbp, the base resistance of the model's parasitic pnp
base shot              ib and ibep
collector shot         ic
coil loss              the series resistor of each coil model
bias network           every other rppd and resistor, Rq and the supply feeds too
other                  iccp, 1/f terms, rs, the substrate and thermal resistors
                       inside npn13G2, rppd parasitic shot noise and the 55 mohm
                       series resistor of each cap_cmim
=====================  =========================================================

The script fails when any group but "other" is empty, because a generator
renamed by the kit would otherwise drop out of its group unnoticed. It also
fails when the groups do not add up to F - 1 within 1 percent.

The budget at 60 GHz, as F - 1, from ``make nf CORNER=typical`` and
``make nf CORNER=slow`` on the extracted core with the recentred coils:

=====================  =======  ======
group                  typical  slow
=====================  =======  ======
base resistance        0.266    0.427
emitter resistance     0.074    0.116
collector resistance   0.028    0.071
parasitic base         0.095    0.177
base shot              0.014    0.041
collector shot         0.390    0.811
coil loss              0.161    0.229
bias network           0.061    0.080
other                  0.004    0.008
total                  1.093    1.961
NF at 60 GHz (dB)      3.21     4.71
NF highest (dB)        3.30     4.96
=====================  =======  ======

Collector shot noise of Q1 and of the cascode Q2 leads. By device, Q1 gives
0.47 and Q2 0.28 of F - 1 at typical (0.76 and 0.62 at slow). Q2's share
comes through the n1 capacitance, which is why Q2 was not made smaller.
Emitter and parasitic base resistance together add 0.17, about as much as
the coil loss, whose largest terms are Lb1 (0.072) and Lc1 (0.060). The
largest bias term is the 3 kohm feed RB1 at 0.027. On the schematic with the
split ground and the first coil values the total was 1.018 at typical and
1.873 at slow, so extraction and the recentred coils cost 0.16 dB at typical.

Sweeps
------

Each sizing sweep is one deck in ``sweeps/`` that carries no models,
temperature or supply voltage. You choose the corner when you run it, for
example::

    make sweep DECK=stage1_zb1 CORNER=slow

The target copies the deck to ``build/sweeps/DECK/CORNER/``, puts the
corner's model lines, temperature and ``vdd`` from the sign-off limits after
its title line, places the kit's ``.spiceinit`` beside it and runs ngspice
there on one thread. The printed table is in ``run.log`` in that folder. The
block sweeps tie vss1, vss2 and vsub to node 0. Only ``amp_interstage`` feeds
the ground pins as the benches do (5 pH each, 1 pH shared).

Every deck was rerun once on the schematic after the ground split, with
``make sweep DECK=... CORNER=...`` at these corners:

=========================  ===================================  ======================================
deck                       corners run                          what it sweeps
=========================  ===================================  ======================================
stage1_device              typical                              Q1 emitter count at 3 mA, no match
stage1_block_sweep         typical, slow                        Q1 and Q2 sizes, Lb1, L-section
stage1_zb1                 typical, slow                        Z(b1) against Le1
stage2_output_sweep        typical                              Lc2, Cout and Rq
stage2_interstage_sweep    typical                              Lc1, Lb2 and Cc
stage2_sp                  typical, slow, slow_cold, fast       stage 2 S-parameters from 300 ohm
stage2_p1db                typical, slow, fast                  stage 2 output compression
stage2_supply_dc           typical                              divider tap over 1.9 to 2.1 V
stage2_supply_z            typical                              impedance at vc1 and vc2
amp_interstage             typical                              Lc1, Lb2 and Lc2 in the whole amplifier
=========================  ===================================  ======================================

The earlier per-corner copies (``stage1_zb1_typical``, ``stage1_zb1_slow``,
``stage2_sp_*``, ``stage2_p1db_*`` and ``amp_interstage_typical``) were
replaced by these decks. ``stage1_device``, ``stage1_zb1`` and
``stage2_output_sweep`` reproduce the figures quoted above. The whole-amplifier
grid and the slow block-sweep figures moved with the ground split and the
rerun.

Crossings
---------

The locked corners pair slow process with low supply and fast process with
cold. The crossings below lie inside the specification's ranges but outside
those corners. No block has a shorter bench of its own, so ``make crossings``
runs the whole amplifier's sp and power benches through ``signoff sim``, one
case at a time, and writes ``build/crossings/table.md``. CI never runs it.

====  ==============================================  ==============================================
case  condition                                       how it is run
====  ==============================================  ==============================================
a     slow process, -20 C, 2.1 V                      corner slow_cold, ``--at vdd=2.1``
b     fast process, 85 C, 1.9 V                       corner fast, ``--at temp=85 --at vdd=1.9``
c     res and cap bcs, hbt wcs, tt, 2.0 V, 27 C       corner passives_bcs_hbt_wcs
d     res and cap wcs, hbt bcs, tt, 2.0 V, 27 C       corner passives_wcs_hbt_bcs
e     1 nH supply feed, each corner                   ``--at lsupply=1n``
f     10 pH on each ground pin, 2 pH shared, each     ``--at lpin=10p --at lshared=2p``
      corner
====  ==============================================  ==============================================

The two mixed corners are defined in ``crossings/elavo_crossings.toml``,
which includes the sign-off configuration and adds nothing else. The figures
below come from ``make crossings`` on the extracted core with the recentred
coils and the substrate decoupling cap. Every case meets every row.

==============  =======  =======  =======  =======  ======  ======  ======  ======  ======
case            S21 60   S21 low  S11      S22      K       delta   power   Vce     idle
                (dB)     (dB)     (dB)     (dB)                     (mW)    (V)     (nV)
==============  =======  =======  =======  =======  ======  ======  ======  ======  ======
a               18.73    18.13    -18.05   -16.22   5.69    0.968   21.07   1.10    1.1
b               18.82    18.11    -15.34   -15.89   4.92    0.968   19.15   0.97    0.7
c               17.03    16.60    -20.27   -15.51   6.65    0.963   19.71   1.07    0.4
d               20.71    20.44    -13.69   -16.29   3.82    0.971   20.45   1.02    0.8
e typical       19.00    18.68    -16.79   -16.91   5.28    0.968   20.09   1.04    0.7
e slow          15.86    14.90    -24.19   -15.38   8.32    0.962   18.56   1.03    0.7
e slow_cold     18.59    17.95    -18.53   -16.21   5.79    0.968   18.88   1.08    1.1
e fast          20.95    20.34    -11.97   -14.87   3.36    0.969   21.53   1.06    1.1
f typical       16.51    15.84    -13.65   -14.95   2.11    0.968   20.09   1.04    0.7
f slow          13.88    13.48    -19.65   -21.01   3.51    0.962   18.56   1.03    0.7
f slow_cold     16.38    15.86    -14.95   -17.90   2.33    0.968   18.88   1.08    1.1
f fast          18.16    17.45    -9.73    -10.84   1.31    0.969   21.53   1.06    1.1
==============  =======  =======  =======  =======  ======  ======  ======  ======  ======

The 1 nH feed changes no figure by more than 0.01 dB, because the damped bulk
RC holds the supply node. The ground case f is the closest, with S11 at
-9.7 dB and K of 1.31 at fast. It costs 2.0 to 2.8 dB of gain at every
corner, because part of the current through Le1 and Le2 now drops across the
pin feeds. Before the substrate decoupling cap the same case missed S22 at
every corner and K (0.12) at fast on the schematic, so its three rows at fast
stay in the project's configuration as ground_10ph_k_min, ground_10ph_s11
and ground_10ph_s22, judged at every corner with ``at`` set to 10 pH on each
pin and 2 pH shared.

Ground and returns
------------------

The IP has three ground pins, and no net inside it is named ``gnd``:

=======  ==============================================================
pin      carries
=======  ==============================================================
vss1     stage 1's RF returns (Le1, Q2's base cap, vc1's cap), reference
         1, the divider, the bulk decoupling and the substrate decoupling
vss2     stage 2's RF returns (Le2, Q4's base cap, vc2's cap) and
         reference 2
vsub     every substrate tie and substrate terminal (npn13G2, rppd body),
         and the extracted wiring capacitance to substrate
=======  ==============================================================

Every bench feeds each pin through 5 pH of its own and joins the three at a
node that meets the ground of the ports and sources through 1 pH. The
integration allowance that the design must also hold is a range, given in
the ground range section below. You can run any bench at one case with
``signoff sim signoff/elavo.toml sp --corner fast --samples 0 --at lpin=10p --at lshared=2p --at rsub=30``.

Substrate decoupling
~~~~~~~~~~~~~~~~~~~~

A 5 pF cap_cmim (``xcsub`` in the supply block) ties vsub to vss1. Without
it the split held every row with 5 pH on each pin, but at 10 pH and 2 pH
shared K fell to 0.12 at fast, with S11 at -8.9 dB and S22 at -4.8 dB
(schematic, ``signoff sim signoff/elavo.toml sp --corner fast --samples 0 --at lpin=10p --at lshared=2p``).
S22 was missed at every corner there, from -6.1 dB (typical) to -4.4 dB
(slow_cold).

Feeding one pin at a time at fast, without the cap, shows where the coupling
is (schematic, a temporary copy of the sp deck with one inductance per pin,
the others at 0.001 pH):

=====================================  =======  ==========
feed                                   K        S22 (dB)
=====================================  =======  ==========
10 pH on vss1 alone                    4.27     -12.1
10 pH on vss2 alone                    68.1     -9.4
10 pH on vsub alone                    0.69     -9.2
2 pH shared alone                      1.50     -6.8
10 pH on vss1 and vss2, 2 pH shared    1.00     -10.6
=====================================  =======  ==========

The substrate pin alone breaks stability. The wire loads and the
collector-substrate capacitance of c4 and rfout drive vsub, whose only
return is its own pin feed, and the wire loads of b1, e1 and c2 carry that
voltage into stage 1. Moving any single return to an ideal ground did not
reach K of 1. The decoupling cap gives the substrate current a return beside
the input, and vss1 was chosen over vss2 because it keeps more gain at slow:

=========================  ============  ============  =================
cap from vsub to           K fast,       S21 lowest    S22 worst,
                           10 pH         slow, 10 pH   slow_cold, 5 pH
=========================  ============  ============  =================
vss1 (chosen)              1.71          14.0 dB       -14.8 dB
vss2                       1.90          12.9 dB       -11.6 dB
=========================  ============  ============  =================

The cap costs 0.8 dB of gain at typical (S21 at 60 GHz from 22.05 to
21.21 dB), because part of the gain came from the substrate coupling.

Moving vc1's cap to vss2, so that the interstage tank closes on stage 2's
pin, was tried first and made stability worse: K of 0.24 at fast with 5 pH
on each pin and -1.35 with 10 pH, because stage 1's whole signal current
then crosses from vss1 to vss2.

Ground range
~~~~~~~~~~~~

The integrator's ground is a range, and every S-parameter row must hold at
its ends at every corner: 0.1 to 10 pH on each pin with 0.1 to 2 pH shared,
or the pins tied together with 2 pH on each pin and 3 pH shared. Each case
is run with 0 and 30 ohm in series with vsub's feed (``rsub``). Le2 returns
through vss2, so vss2's feed is part of stage 2's degeneration. The low ends
of the range and the tie give the most gain and the worst S22 and S11, the
high end gives the least gain at slow, and 30 ohm in the substrate feed
gives the lowest K.

The ground range sweep runs the sp bench on the extracted core over the
whole matrix at the four corners, one ngspice thread a worker, and prints
the worst figure of each row with its corner and case:

.. code-block:: sh

   .venv/bin/python sweeps/ground_range.py --workers 8
   .venv/bin/python sweeps/ground_range.py --reuse --set lc2=80p --param ibias2=0.6m
   .venv/bin/python sweeps/ground_range.py --reuse --resize "c4 rfout cap_cmim" "w=6u l=6u"

Without ``--reuse`` it first runs ``signoff sim signoff/elavo.toml sp`` at
the four corners, which draws and extracts the current layout, and reuses
each corner's run.sp and cells.spice from build/ground_range/base.
``--netlist`` takes another extracted core in place of the current one.
``--set`` changes a parameter of the lna subcircuit (a coil) and ``--param``
a bench parameter. A core device is given by its nets and model:
``--resize`` changes its size in a copy of cells.spice, and ``--drop`` and
``--add`` remove or add devices, so a trial needs no new layout. A run that
fails makes the sweep exit non-zero.

On the redrawn core (pins side by side, c2 and c4 in Lc1 and Lc2), the
coils, Cout and Rq were set by a Nelder-Mead search on that sweep that
maximised the smallest margin of S21 (rsub 0), S11, S22 and five times K - 1
(rsub 0 and 30), about 100 evaluations of 48 runs each, and then drawn. The
ballasts were resized with Le1 and Le2.

==========================  ==============  ==============
item                        first core      redrawn core
==========================  ==============  ==============
Lc1 (with c2's 21.6 pH)     90 pH           59 pH
Lb2 (with in3, b3 12.5 pH)  5 pH            15 pH
Le2                         15 pH           28 pH
Lc2 (with c4's 27.7 pH)     100 pH          75 pH
Cout (xcout)                5.5 um a side   6.6 um a side
Rq (xrq, w 2 um)            l 1.4 um        l 0.54 um
ibias2                      0.5 mA          0.7 mA
stage 1 ballast (xrbal1)    13.7 ohm        12.5 ohm
stage 2 ballast (xrbal2)    9.9 ohm         13.9 ohm
==========================  ==============  ==============

Each ballast is N times the DC resistance of its emitter coil and strap
(8 times 1.11 plus 0.45 ohm, 12 times 0.70 plus 0.45 ohm). vc1's and vc2's
caps stay 5 pF at their pins, and their feeds stay 5 ohm. Worst figure of
each row over the matrix and the four corners, on the extracted core, from
``signoff run signoff/elavo.toml``:

==========================  =========  ======================================
row                         worst      corner and case
==========================  =========  ======================================
S21 lowest, rsub 0          11.40 dB   slow, 10 pH a pin, 2 pH shared
S21 lowest, tie             12.05 dB   slow, 2 pH a pin, 3 pH shared
S11 highest                 -12.80 dB  fast, 10 pH a pin, 0.1 pH shared, 30 ohm
S22 highest                 -9.58 dB   fast, 10 pH a pin, 0.1 pH shared
K lowest                    1.29       fast, 10 pH a pin, 2 pH shared, 30 ohm
K lowest, tie               4.83       fast, 30 ohm
delta highest               0.677      every case, at 1 GHz
==========================  =========  ======================================

Delta peaks at 1 GHz, where Lesd shorts rfin, and does not depend on the
ground. The search traded gain at slow for the match and K. Rq at about
100 ohm lowers the output Q enough that S22 holds from 0.1 to 10 pH on
vss2, and its return rides on vc2's cap beside the c4 pin. With 30 ohm
between both substrate caps and vsub (the case that broke the first core)
K stays at 2.41 at fast and 10 pH a pin, and S22 reaches -7.93 dB there.
That case cannot be drawn on this core, because metal joins the caps' tie
rows to vsub (rows strap_vsub and ties_on_vsub).

These attempts on the first drawn core (vc1 and vc2 on the far edge, no
Lesd) are recorded here, each with its worst figures over the matrix:

- Lc2 alone at 110 pH met S22 (-8.05 dB) but left S11 at -8.98 dB and K at
  0.82 with 30 ohm in the substrate feed.
- The substrate cap was moved to vss2 (K 1.32, but S11 -6.93 dB and S22
  -7.27 dB), split into halves on vss1 and vss2 (K 0.14, because the halves
  bridge the two pins) and damped by 5 to 30 ohm of rppd in series (K up to
  1.46 with 30 ohm in the feed, but with no substrate resistance S21 fell
  to 8.9 to 12.6 dB at slow and S11 rose to -6.1 to -7.7 dB). Without the
  cap K was -1.35 with no substrate resistance.
- vc2's feed was raised to 10 and 40 ohm to isolate the two supply returns.
  K fell to 0.51 and 0.06 with 30 ohm in the substrate feed.
- A search over the coils, Cout, Rq and ibias2 with the supply unchanged
  met every row with 0.4 dB to spare (S21 10.38 dB, S11 -9.45 dB, S22
  -8.40 dB, K 1.05).
- vc2's cap cut to 1.6 pF with a 2.7 ohm feed met every row with about
  0.9 dB to spare (S21 11.88 dB, S11 -9.86 dB, S22 -9.16 dB, K 1.36). It
  was not taken to the redrawn core, because each coil return keeps its
  5 pF at its pin.

Planted faults
~~~~~~~~~~~~~~

The first circuit fault, ``tests/faults/lc2_on_vc1.patch``, returns the
output coil Lc2 to vc1, stage 1's supply node, instead of vc2, a slip that a
designer can make in cells/lna.sp. Stage 2's output tank then closes through
stage 1's decoupling cap and vss1. On the first drawn core row k_min caught
it (K of 0.10 at fast). On the redrawn core, with the match centred on the
ground range, K at the bench's ground stays at 2.7, and row
ground_range_k_min catches it (K 0.62 at fast with 10 pH a pin and 2 pH
shared, -0.27 with 30 ohm in the substrate feed). The layout fault, ``tests/faults/thin_emitter_strap.patch``, draws
the emitter risers from the e1 and e3 pins 0.5 um wide instead of 2 um. DRC
and LVS still pass, and row strap_e1 catches it with 1.35 ohm at typical and
1.89 ohm at slow.

A slip inside the drawn core, such as vc2's cap on vss1 in the supply block,
cannot be planted as a schematic patch any more, because every row simulates
the extracted layout, so LVS alone would see it. Before the core was drawn,
these return slips were run on the schematic at the four corners with the
normal feeds (sp bench):

=========================  ==============================================
slip                       effect
=========================  ==============================================
vc2's cap on vss1          K 0.69 at fast, S22 up to -4.4 dB, caught
vc2's cap on vsub          K 0.31 to 1.12, S22 up to -2.5 dB, caught
Q4's base cap on vss1      lowest S21 4.6 dB at slow, caught
Le2 on vss1                every row met, not caught
Q4's base cap on vsub      every row met, not caught
=========================  ==============================================

On the extracted core, Lc2 on vc1 was chosen over two other coil slips that
were run at the four corners (a temporary copy of the sp deck): Le1 on vss2
is also caught (S11 -7.0 dB and K 1.24 at fast), and Le2 on vss1 is not
(K 3.14 or more, every row met).

The second circuit fault, ``tests/faults/le2_extra_zero.patch``, types
stage 2's emitter coil with one zero too many in cells/lna.sp (280 pH
instead of 28 pH on the redrawn core, 150 pH instead of 15 pH on the first,
whose figures follow). On the redrawn core the lowest in-band S21 falls to
4.5 to 6.2 dB. It moves
the figures of the model, because the model bench fits the model to the
patched amplifier. Row s21_band catches it at every corner, with a lowest
in-band S21 of 8.26, 7.50, 9.20 and 8.43 dB at typical, slow, slow_cold and
fast (the fault runs of ``signoff run signoff/elavo.toml``). The model bench,
run once at typical on a patched copy with ``signoff sim``, followed the
fault: the transistors' gain fell from 18.99 to 9.61 dB, the fitted output
current limit from 24.6 to 8.2 mA, the model's gain ripple rose from 0.18 to
3.01 dB and its IIP3 from -7.36 to -2.61 dBm, while the S21 error stayed at
0.06 dB. Three other coil slips were run on the sp bench at slow and fast
before it was chosen: Lb2 typed as 50 pH (S21 lowest 12.95 dB at slow, not
caught), Lc1 typed as 190 pH (10.46 dB at slow, not caught) and Lc1 typed
as 9 pH, which is caught but leaves no amplifier to fit (S21 -12.6 dB).

Input compression
-----------------

The p1db bench steps the available power by 1 dB from -36 dBm. Each step
must outlast the settling of the base feeds (RB1, RB3) and the cascode base
feeds (1 kohm with 2 pF), which take nanoseconds. The figure was read at
typical with the step doubled until a doubling moved it by less than
0.05 dB (schematic, ``signoff sim signoff/elavo.toml p1db --corner typical --samples 0``
on a temporary copy with ``tstep`` and ``--step-s`` changed together):

=================  ==========  =============  ==========
periods a step     step (ns)   IP1dB (dBm)    time (s)
=================  ==========  =============  ==========
15                 0.25        -17.95         14
30                 0.5         -18.08         21
60                 1           -18.27         42
120                2           -18.29         89
=================  ==========  =============  ==========

The bench uses 60 periods (1 ns) a step. Short steps read up to 0.32 dB too
high. The settled figure is -18.27 dBm with 21.18 dB of small-signal gain,
3.7 dB inside the specification's limit. Before the substrate decoupling the
settled figure was -20.36 dBm at 22.01 dB, so the cap gained 2.1 dB of
compression for 0.8 dB of gain.

A separate divider tap at about 0.80 vcc for vcas2, which raises the highest
static Vce to 1.29 V at fast, gave -18.26 dBm and was not taken. Stage 2's
cascode headroom no longer sets the compression point, so the margin comes
from the lower gain of the substrate decoupling and, later, of the extracted
and recentred design, not from stage 2's linearity.

On the drawn core with the recentred coils, the same bench gives -16.41 dBm
at 19.0 dB of gain (``make p1db``, extracted), and -17.25 dBm with
``--schematic`` (no wire loads), 5.6 and 4.8 dB inside the specification's
limit.

Results after the ground split
------------------------------

Every row with the normal bench feeds, from
``signoff sim signoff/elavo.toml BENCH --corner CORNER --samples 0`` (schematic):

==================  =======  =======  =========  =======
figure              typical  slow     slow_cold  fast
==================  =======  =======  =========  =======
S21 at 60 GHz (dB)  21.21    16.66    19.88      24.54
S21 lowest (dB)     19.73    14.69    18.12      23.79
S11 worst (dB)      -19.32   -19.36   -20.15     -14.33
S22 worst (dB)      -17.56   -13.62   -14.79     -15.46
K lowest            4.88     7.72     4.91       3.17
delta highest       0.968    0.962    0.968      0.969
NF 60 GHz (dB)      2.94     4.43     2.98       1.97
NF highest (dB)     3.08     4.76     3.16       2.02
power (mW)          20.10    18.54    18.85      21.61
stage 1 (mA)        3.01     2.95     2.98       3.06
stage 2 (mA)        5.97     5.79     5.90       6.13
Vce highest (V)     1.04     1.02     1.08       1.06
idle output (nV)    0.78     0.76     1.17       1.26
==================  =======  =======  =========  =======

The input compression point at typical is -18.27 dBm
(``signoff sim signoff/elavo.toml p1db --corner typical --samples 0``). Ten
fixed-seed mismatch samples at typical give a lowest in-band S21 from 19.25
to 20.02 dB (``signoff sim signoff/elavo.toml sp --corner typical --samples 10``).

With 10 pH on each pin and 2 pH shared (the same commands with
``--at lpin=10p --at lshared=2p``, schematic):

==================  =======  =======  =========  =======
figure              typical  slow     slow_cold  fast
==================  =======  =======  =========  =======
S21 at 60 GHz (dB)  19.67    15.51    18.59      22.69
S21 lowest (dB)     18.84    14.03    17.39      22.47
S11 worst (dB)      -16.89   -18.23   -18.20     -12.08
S22 worst (dB)      -14.64   -15.38   -17.54     -11.07
K lowest            2.63     3.85     2.75       1.71
delta highest       0.967    0.962    0.968      0.969
power (mW)          20.10    18.54    18.85      21.61
Vce highest (V)     1.04     1.02     1.08       1.06
idle output (nV)    0.78     0.76     1.17       1.26
==================  =======  =======  =========  =======

Drawn core
----------

``make layout`` makes every device from the kit's PCells in KLayout
(``layout/devices.py``, one PCell a layout), reads them into Magic with
``gds readonly true`` and places and wires them with ``layout/lna_core.tcl``.
The core measures 249.5 um by 143.8 um (35,878 um2). It passes the kit's DRC
and an LVS match (``make lvs``). Magic reports 20 "parent and child disagree
on CIF" warnings for layer PSD, one for each tie piece painted over a
read-only npn13G2 ring. They are a hierarchy warning only: the written GDS
passes DRC, LVS matches and the tie trace finds every tie on vsub.
``make layout`` prints a short summary and keeps Magic's log in
build/layout/magic.log.

Floorplan
~~~~~~~~~

The first drawn core put vc1 and vc2 on the top edge, 148 and 166 um from
c2 and c4, where the reach alone (108 and 124 pH) exceeded Lc1 and Lc2. The
core was redrawn so that every coil's two pins sit side by side on the
bottom edge, and each coil closes outside as one loop whose value includes
its reach:

=====  ============  ==========
coil   pins          gap (um)
=====  ============  ==========
Lesd   rfin, vss1    2.5
Lb1    in1, b1       1.2
Le1    e1, vss1      2.0
Lc1    c2, vc1       0.6
Lb2    in3, b3       1.2
Le2    e3, vss2      2.0
Lc2    c4, vc2       1.9
=====  ============  ==========

Along the bottom edge, from left to right, lie stage 1's substrate cap with
its tie row and the vsub and ibias1 pins, the discharge pin pair and Cin,
stage 1 (axis at x = 97 um), vc1, c2 and Cc, in3, stage 2 (axis at
x = 148 um), Cout with rfout, then c4, Rq and vc2 with vc2's 5 pF cap on its
pin, and the ibias2 pin. vss1 has two pins (beside rfin and beside e1),
joined on TopMetal1. Above the stages sit Q2's base cap, vc1's cap (its plate
reaches the vc1 pin through a Metal3 and Metal4 tab), Q4's base cap and
stage 2's substrate cap. The bulk caps, both references, the divider and the
collector feeds lie along the top, with vcc on the top edge.

Q1a and Q1b sit mirror-symmetric about stage 1's axis, and their emitters
reach the e1 pin on that axis by equal Metal2 paths. Each cascode abuts its
input device above it, so n1 (and n3) is a short Metal2 jog inside each
pair, and each pair keeps its own n1a, n1b, n3a and n3b nodes, because a
bridge between the pairs added 16 to 18 fF at each cascode node. Each
cascode pair's collector bar is tapped on the pair's axis, so both cascodes
reach c2 (or c4) by equal paths. Every decoupling cap has its top plate
(TopMetal1) on its ground, and c4 runs on TopMetal1 with Cout's top plate on
c4, because c4's capacitance to the substrate sets the stability.

vsub is one metal net. Every tie piece is joined by Metal1 frames around
each stage half, which meet a Metal2 spine that ends on both substrate caps'
tie rows and the vsub pin. The substrate cap is split into two (41 by 41 um
beside stage 1, 37 by 45.5 um above stage 2), both from vsub to vss1. The
extraction merges every tie into one node whatever joins them, so the
tie trace (``elavo/ties.py``, KLayout's net tracing from the tie contacts up
through the metals) counts the ties that are not on the vsub pin's metal net.
It finds six tie islands, all on vsub (row ties_on_vsub).

Straps
~~~~~~

The layout script records every path of an RF loop as it draws it, and
``make strap CORNER=...`` computes its resistance and inductance from the
widths, lengths and via counts with the metal and via values of the kit's
process specification, at the corner's temperature and resistance corner
(partial self-inductance of each bar, so loops of close go and return runs
read high). The paths that a coil closes ride in that coil as
``rstrap_*`` and ``lstrap_*`` in cells/lna.sp, at their typical values.

=========  ================================  ========  =========  =========  ============
path       from, to                          L (pH)    R typical  R slow     carried in
=========  ================================  ========  =========  =========  ============
b1         pin to Q1's base bars             3.05      0.379      0.556      Lb1
in1        pin to Cin's plate                12.9      0.148      0.210      Lb1
e1         pin to Q1's emitters              4.98      0.451      0.636      Le1
c2         Q2's collectors to the pin        21.6      1.106      2.188      Lc1
in3        pin to Cc's plate                 9.39      0.095      0.134      Lb2
b3         pin to Q3's base bars             3.08      0.381      0.559      Lb2
e3         pin to Q3's emitters              5.01      0.453      0.638      Le2
c4         Q4's collectors to the pin        27.7      1.164      2.252      Lc2
esd        rfin and vss1 discharge pins      11.3      0.119      0.168      Lesd
vc1        pin to vc1's cap                  11.1      0.506      0.874      row
vc2        pin to vc2's cap                  1.43      0.217      0.306      row
vss1       Le1's pin to stage 1's plates     11.0      0.081      0.115      row
vss2       Le2's pin to Q4's base cap        11.1      0.082      0.116      row
rq         Rq to c4 and to vc2's cap         2.91      3.39       8.57       row
vcas1      Q2's base to the vss1 pin         32.1      1.41       2.86       row
vcas2      Q4's base to the vss2 pin         29.4      1.31       2.72       row
vsub       pin to stage 1's ties             37.9      2.25       3.17       row
=========  ================================  ========  =========  =========  ============

The rows hold each path that no coil absorbs near its drawn inductance, and
tests/test_coil_parameters.py fails when a coil's strap parameters differ
from the table by more than 2 percent. Rq's return is mostly its via
stacks. With the ballasts and 0.7 mA in ibias2 the power bench gives
3.01 mA and 8.31 mA at typical and 2.95 mA and 8.08 mA at slow.

On the redrawn core with the first coil values, c2 and c4 in Lc1 and Lc2
pulled both tanks low and their resistance lowered the Q: the lowest
in-band S21 at slow fell from 14.90 to 10.27 dB and S22 rose to -4.82 dB,
until the coils were retuned (see Ground range).

Density
~~~~~~~

DRC with density on was run once for the core alone (outside CI). The
density rules are chip-wide, so these figures only show what the chip's fill
must bring:

=========  ========  ===================
layer      density   rule
=========  ========  ===================
Activ      1.05 %    at least 35 %
GatPoly    0.37 %    at least 15 %
Metal1     3.5 %     at least 35 %
Metal2     4.6 %     at least 35 %
Metal3     3.1 %     at least 35 %
Metal4     4.9 %     at least 35 %
Metal5     69.7 %    at most 60 %
TopMetal1  66.5 %    at most 70 %
TopMetal2  0 %       minimum missed
=========  ========  ===================

Metal5 is over its maximum because of the MIM bottom plates. The chip's fill
must keep out of the bottom band of the core (y 0 to 22 um, x 55 to 184 um)
on every layer, because it holds b1 and b3 on Metal1, in1 and in3 with Cin's
and Cc's plates, c2 and c4 with their risers, rfin and rfout, and fill there
would move the tune.

Recentring on the first drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first extracted core the first coil values (Lb1 110 pH, Lc1 100 pH, Lb2
20 pH, Lc2 125 pH) gave a lowest in-band S21 of 13.8 dB at slow and S22 of
-8.2 dB there, because the c4 wiring adds about 9 fF and tunes the output
low. Lc1, Lb2 and Lc2 were swept over a grid at slow, then the best points
at the other corners, on copies of the sp bench's extracted netlist, and Lb1
was raised for S11 at fast:

===========================  ==========  ==========  ==========  ==========
lowest in-band S21 (dB)      typical     slow        slow_cold   fast
===========================  ==========  ==========  ==========  ==========
before (110, 100, 20, 125)   18.48       13.81       17.21       21.89
after (120, 90, 5, 100)      18.68       14.90       17.95       20.34
===========================  ==========  ==========  ==========  ==========

The values are Lb1, Lc1, Lb2 and Lc2 in pH. The lowest S21 at slow rises by
1.1 dB and the worst S22 there falls from -8.2 to -15.4 dB. Near the chosen
point the slow figure is flat within 0.15 dB for Lc1 from 85 to 95 pH and
Lc2 from 95 to 105 pH. Lb2 shrank to 5 pH because the wiring at in3 and b3
already resonates stage 2's input.

Input discharge coil
~~~~~~~~~~~~~~~~~~~~

rfin lands on Cin, so without a shunt path a discharge at the pad reaches
Q1's base through Cin. Lesd, a lumped coil of Q 15 like the others, joins
rfin to vss1 ahead of Cin and becomes the shunt arm of the input match. Le1
then leaves the real part at b1 below 50 ohm, Lb1 leaves the series branch
capacitive, and Lesd steps it up to 50 ohm. The match was centred on the
whole ground range, that is S11 at every corner with 0.1 and 10 pH on each
pin crossed with 0.1 and 2 pH shared, the tie case (2 pH each, 3 pH shared)
and the default (5 pH each, 1 pH shared). The sweep is
``sweeps/input_match.py``, and its figures agree with ``signoff sim`` to the
printed digits.

=====================  =========  ==============  ==========  ============  ========
Lesd, Lb1, Le1 (pH)    S11 worst  at              S21 lowest  NF slow       K lowest
=====================  =========  ==============  ==========  ============  ========
none, 120, 50          -8.94      fast 0.1/2 pH   14.90       4.71 / 4.96   1.31
240, 120, 50           -9.22      slow 0.1/2 pH   14.32       5.20 / 5.49   1.29
380, 120, 50           -11.54     slow 0.1/2 pH   14.58       4.95 / 5.24   1.32
330, 90, 40            -12.47     slow 0.1/2 pH   15.11       4.74 / 4.98   1.16
380, 100, 44 (chosen)  -12.49     fast 10/0.1 pH  14.94       4.79 / 5.04   1.23
none, 100, 44          -7.73      fast 2/3 pH     15.15       4.64 / 4.85   1.18
=====================  =========  ==============  ==========  ============  ========

S11 worst is over every corner and ground case, S21 lowest is the lowest
in-band S21 at the default ground (slow), NF is at 60 GHz and the highest in
band (dB), and K lowest is over every ground case (fast, 10 pH each and 2 pH
shared). The first line is the design before Lesd. Over the grid points
with Lesd from 300 to 380 pH, Lb1 from 85 to 100 pH and Le1 from 40 to
44 pH the worst S11 stays at -11.0 dB or better. A Le1 of 40 pH gives the same S11 and 0.05 dB less noise, but K at
fast with 10 pH on each pin falls to 1.16, so 44 pH was kept. Cin stays at
0.5 pF.

Lesd costs noise through its own loss, and the retune wins part of it back,
because Lb1 is shorter. The noise figure at 60 GHz (dB), with Lesd's share of
F - 1 from the budget's coil loss group:

==========================  =======  =======  =========  =======
case                        typical  slow     slow_cold  fast
==========================  =======  =======  =========  =======
before, no Lesd             3.208    4.714    3.203      2.199
Lesd at the old tune        3.368    4.955    3.371      2.304
Lesd retuned                3.247    4.787    3.253      2.218
retuned tune, Lesd removed  3.161    4.642    3.158      2.167
Lesd's F - 1, retuned       0.0240   0.0283   0.0201     0.0204
coil loss group, before     0.1611   0.2291   0.1360     0.1225
coil loss group, retuned    0.1710   0.2422   0.1447     0.1306
==========================  =======  =======  =========  =======

The highest in-band noise figure goes from 3.30, 4.96, 3.34 and 2.22 dB to
3.35, 5.04, 3.39 and 2.24 dB. The DC resistance from rfin to vss1 is that of
the coil model, 9.55 ohm. A drawn coil of the same Q has less at DC, because
skin effect sets most of its loss at 60 GHz. Input compression moves from
-16.41, -16.05, -17.05 and -15.86 dBm to -16.78, -16.21, -17.36 and
-16.44 dBm (typical, slow, slow_cold, fast).

Le1 at 44 pH has 0.15 ohm less DC resistance than the 50 pH that the stage 1
ballast first copied, so stage 1 ran at 3.036 mA at typical. The ballast was
redrawn at 12.5 ohm with the redrawn core.

On the redrawn and retuned core, removing Lesd at the same tune lowers the
noise figure at 60 GHz from 3.32, 4.98, 3.35 and 2.24 dB to 3.26, 4.85,
3.28 and 2.21 dB (typical, slow, slow_cold, fast), and Lesd's own share of
F - 1 at slow is 0.027. The DC path from rfin to vss1 is the coil model's
9.55 ohm plus 0.12 ohm of drawn pins.

After a new extraction, rerun the sweep with a grid around the chosen point,
for example::

    .venv/bin/python sweeps/input_match.py --lesd 340p,380p,420p --lb1 90p,100p,110p --le1 40p,44p,48p

It runs ``signoff sim`` once per ground case (sp) and once for noise to get
the run decks of the current extraction, then sets lesd, lb1 and le1 on the
``lna`` subcircuit line of copies of those decks and runs ngspice on two
workers, one thread and one folder each, under ``build/sweeps/input_match/``.
A value of ``none`` drops Lesd. A failed simulation stops the script with a
non-zero exit. It prints one line per candidate, and the coil values it
finds go into cells/lna.sp by hand.

Results on the extracted core
-----------------------------

Every locked row on the redrawn, extracted core with the bench's ground
(5 pH on each pin, 1 pH shared), from the runs of
``signoff run signoff/elavo.toml`` (commit of this text):

==================  =======  =======  =========  =======
figure              typical  slow     slow_cold  fast
==================  =======  =======  =========  =======
S21 at 60 GHz (dB)  15.93    12.70    15.56      17.90
S21 lowest (dB)     15.58    11.74    14.96      17.18
S11 worst (dB)      -25.76   -16.72   -22.11     -17.19
S22 worst (dB)      -13.82   -13.30   -13.90     -12.36
K lowest            6.61     10.17    7.20       4.49
delta highest       0.677    0.677    0.676      0.677
NF 60 GHz (dB)      3.32     4.98     3.35       2.24
NF highest (dB)     3.47     5.31     3.54       2.29
input P1dB (dBm)    -14.77   -13.82   -15.07     -13.94
power (mW)          25.16    23.26    23.72      26.93
stage 1 (mA)        3.01     2.95     2.98       3.05
stage 2 (mA)        8.31     8.08     8.27       8.47
Vce highest (V)     1.04     1.05     1.09       1.06
idle output (nV)    1.19     1.26     1.80       2.13
==================  =======  =======  =========  =======

Ten fixed-seed mismatch samples at typical give a lowest in-band S21 from
15.04 to 16.07 dB. Against the first drawn core, the design holds over the
whole ground range at the cost of 3.1 dB of gain at typical and 3.2 dB at
slow, 0.1 to 0.3 dB of noise figure and 5 mW. Compression improved by
1.6 dB at typical, because the gain fell and stage 2 runs at 8.3 mA.

Behavioural model
-----------------

model/lna.va (module elavo_lna, pins rfin, rfout and vss) describes the
amplifier as the bench sees it, ground feeds and strap models included.
Every element is a named parameter:

=====================  ======================================================
part                   elements
=====================  ======================================================
input match            pad C at rfin, series R and L into an input C
first stage            transconductance driven by the input C's voltage
interstage             lossless L-C tank, series R-L-C arm into a second C
second stage           tanh-limited transconductance driven by that C
output match           parallel R-L-C, series L-C arm, pad C at rfout
noise                  series noise voltage and shunt noise current at the
                       input C, correlated through one shared unit source
=====================  ======================================================

The model bench (``elavo/model_bench.py``, bench model) runs at each corner.
It reruns the sp, noise and p1db decks on the extracted core with its coils,
through the corner's header and netlist, and fits S11 and S22 in magnitude
and phase from 50 to 70 GHz and S21 in magnitude and phase from 57 to 64 GHz.
The noise sources are fitted to the noise figure over the band, and the
current limit to the transistors' input 1 dB point. It then compiles the
model with OpenVAF and simulates it in ngspice (.sp, .noise, a 41-step
compression sweep and two 20 ns two-tone records). The interstage tank has
no loss of its own, because S21 cannot tell tank loss from arm loss and the
fit would not be unique. The transconductance keeps the sign that two
common-emitter stages give, so an S21 of the wrong sign leaves a phase
residual of 6 to 9 degrees against at most 0.54 degrees, and the fit
refuses it.

Figures of the model bench from ``signoff run signoff/elavo.toml``. The
errors compare the model with the extracted core at 60 GHz, and the last
three rows are figures of the model alone:

============================  =======  =======  =========  =======
figure                        typical  slow     slow_cold  fast
============================  =======  =======  =========  =======
S21 error (dB)                0.051    0.049    0.045      0.046
S11 error (dB)                0.19     1.42     0.002      0.24
S22 error (dB)                0.34     0.37     0.17       0.48
NF error (dB)                 0.013    0.021    0.013      0.007
input P1dB error (dB)         0.041    0.067    0.070      0.040
gain ripple, 57-64 GHz (dB)   0.18     1.15     0.69       0.91
IIP3 (dBm)                    -7.36    -7.00    -7.98      -6.82
============================  =======  =======  =========  =======

The S11 error at slow is large in dB only, because S11 there sits in a null
near -29 dB. The S21 fit holds within 0.1 dB over 57 to 64 GHz, while
outside the band the model is 1.1 to 1.4 dB off at 50 GHz and 0.4 to 0.6 dB
at 70 GHz. A single fit over 50 to 70 GHz left 0.4 dB at 60 GHz, so the
band fit was kept. The model has no reverse path (S12 = 0), so K and mu are
not defined on it, and stability is judged on the transistors alone.

The intercept is read from two tones at 59.95 and 60.05 GHz through 50 ohm,
-35 and -30 dBm each, over a 20 ns record on a 50 MHz grid, so every
product falls on a bin. The bench refuses the intercept unless the
third-order products rise 3 dB per dB within 0.3 dB (2.96 at typical). The
model's own input 1 dB point, read by the same stepped sweep, sits within
0.07 dB of the transistors' at every corner.

Datasheet
---------

``make datasheet`` runs ``elavo/datasheet.py`` on the last run of both
configurations and writes doc/datasheet.md with its plots. The source of
each figure is taken from its bench (sp, noise, p1db and power simulate the
extracted core, strap reads the drawn widths, model is the model), because
the netlist column of signoff's values.csv reads "schematic" for rows that
simulate the extracted core. CI writes the same datasheet under
build/datasheet to prove that the generator runs, and leaves doc/ alone.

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
#. **rppd warns of its voltage limit during the operating-point search.**
   The kit's r3_cmc model prints "V(i1,c) voltage is greater than specified
   by vmax" when a resistor end lies more than vmax from its body, and the
   kit's rppd leaves vmax at its default of 9.9e9 V. In the first cut the
   power bench at slow named the stage 2 reference (xrrep2, xrbal2 and
   xrb3 in lna_mirror, on ibias2, br2 and er2). With the split ground no
   bench warns at the four corners, but the fast and hot crossing (case b)
   names the cascode divider (xrtop, xrbot, xrcas1 and xrcas2 in
   lna_supply), and the stage 1 sweeps at slow name the stage 1 reference
   (xrrep1, xrbal1 and xrb1). Cause: ngspice first tries a plain Newton
   solve from 0 V, which diverges on these high-impedance nets and throws
   them to voltages beyond 9.9e9 V. It then falls back to dynamic gmin
   stepping, which converges to the normal operating point. The first cut's
   power bench at slow, rerun with ``.option noopiter`` (gmin stepping from
   the start), printed no warning and the same 18.54 mW and 1.02 V of
   highest Vce. Fix: none needed, because the warnings come from a
   discarded iterate. A deck that must stay quiet can set ``noopiter``.
#. **The noise budget counted emitter resistance as base resistance.** It
   also left the model's rbp and rc, 0.113 of F - 1 at typical, under
   "other". Cause: the grouping listed re with the base terms and knew no
   rc, rci or rbp. The kit's cap_cmim series resistor also fell under the
   bias network. Fix: emitter resistance, collector resistance and
   parasitic base have their own groups, which must not be empty, and the
   capacitor resistor counts as other (0.007 at typical now).
#. **The substrate pin coupled the output back into stage 1.** With 10 pH
   on each ground pin and 2 pH shared, K fell to 0.12 at fast and S22 was
   missed at every corner. Cause: the wire loads and collector-substrate
   capacitance of c4 and rfout return only through the vsub pin feed, and
   the wire loads of b1, e1 and c2 pick up the resulting voltage. Fix: a
   5 pF cap_cmim from vsub to vss1, which holds K at 1.71 or more there.
#. **Closing the interstage tank on vss2 made stability worse.** vc1's cap
   on vss2 gave K of 0.24 at fast even with 5 pH on each pin. Cause: stage
   1's whole signal current then crosses from vss1 to vss2. Fix: vc1's cap
   stays on vss1.
#. **Compression steps of 15 periods read high.** They gave -17.95 dBm
   where settled steps give -18.27 dBm. Cause: the base and cascode base
   feeds settle in nanoseconds. Fix: 60 periods a step, which a doubling
   moves by 0.02 dB.

#. **The drawn core oscillated at fast through the substrate pin.** On the
   first extraction K fell to 0.63 at fast near 75 GHz, and to 0.13 after a
   rearrangement. Cause: the extraction puts every wire's capacitance to
   substrate on vsub, and c4's share (8.9 fF) drove vsub's own pin feed,
   which b1 and in1 pick up. Moving only c4's share to an ideal ground gave
   K of 1.9 to 2.5, moving any other net's share did not. Fix: the 5 pF
   substrate cap to vss1 in the core (K 3.4 at fast), c4 on TopMetal1, and
   Cin with in1 on its top plate.
#. **The cascode pairs did not match the schematic.** LVS found ten npn13G2
   where the schematic has six (parallel pairs as one). Cause: each
   input device and its cascode were drawn as a stacked pair, so each pair
   had its own n1, while the schematic shared one n1. A Metal2 bridge
   between the pairs matched LVS but put 16 fF on n1 and 18 fF on n3.
   Fix: the schematic gives each pair its own node (n1a, n1b, n3a, n3b).
#. **Old instances stayed in the layout.** After a rearrangement DRC found
   devices at their former places. Cause: the script loaded the cell that
   Magic had saved on the previous run and erased only its paint. Fix: the
   script deletes the cell and starts from an empty one, and saves no .mag.
#. **Stage 2 ran unbiased after a rearrangement.** S21 fell to 1 dB. Cause:
   the ibias2 pin label sat 0.4 um below its Metal2 line, and a vss2 bridge
   stopped short of cd2's plate. LVS reported both. Fix: the line and the
   bridge were extended.
#. **vcc and vc1 were shorted.** LVS reported it. Cause: the Metal4 riser
   from the vcc bus to the divider crossed the via stack that takes vc1 to
   its cap plate. Fix: the riser moved to the left edge.
#. **The power bench could not probe the extracted core.** ngspice stopped
   on v(xdut.xcore.xstage1.n1). Cause: the extracted core is flat, and the
   cascode nodes took Magic's names. Fix: the layout labels n1a, n1b, n3a and
   n3b with the schematic's flat names, and the bench probes those.
#. **The output was tuned low on the extracted core.** S22 was -4.8 dB at
   typical on the first extraction. Cause: about 9 fF of c4 wiring and a
   Cout bottom plate on c4. Fix: c4 on TopMetal1, Cout's top plate on c4,
   and Lc2 recentred from 125 to 100 pH.
#. **The compiled model lost its output arm.** The output series inductor
   and pad capacitor vanished from the compiled model without a warning, and
   its S22 did not follow the equations. Cause: OpenVAF dropped unnamed
   contributions on a node that also carried a named coil branch. Fix:
   every contribution in model/lna.va goes to a named branch, and a test
   compares the compiled model's .sp with the Python equations (within
   1e-6).
#. **The model's 1 dB point read about 0.08 dB high in a stepped sweep.**
   Cause: the tanh already compresses about 0.01 dB at the lowest steps,
   which lowers the sweep's small-signal reference. Fix: none needed. The
   fit places the true 1 dB point, and the bench prints the difference
   (ip1db_error_db, at most 0.07 dB).
#. **The model no longer fits S11 with Lesd in place.** The model bench
   stops at typical, slow_cold and fast, because its S11 misses the
   transistors by up to 0.056, 0.054 and 0.076 over 50 to 70 GHz against a
   tolerance of 0.05 (slow fits, with 0.03 dB of S21 error). Cause: the
   model's input network has a pad capacitance and a series loop only, and
   cannot follow the shunt coil at rfin. Fix: a shunt coil with its series
   loss from rfin to ground in model/lna.va and in the fit, started at
   380 pH and Q 15 and fitted with the other input values. S11 now misses
   by at most 0.019, 0.011, 0.016 and 0.026 at typical, slow, slow_cold and
   fast, with S21 errors of 0.05 dB or less at 60 GHz. The fitted coil is
   473, 560, 396 and 373 pH. S11 barely sets its loss (at typical the sum
   of squares moves by 2 percent from 0 to 50 ohm), so the loss ends at
   3 or 30 ohm, the bounds that keep its Q within about 3 times of 15.

#. **The model's noise fit refused at slow.** On the retuned design the
   transistors' noise figure at slow curves upward across the band (4.82 to
   5.31 dB), and the fit missed it by 0.14 dB against its 0.1 dB tolerance.
   Cause: a white noise current fully correlated with a white noise voltage
   gives a nearly straight noise figure over the band. Fix: a noise current
   of j omega times a noise capacitance on the correlated voltage, as
   collector shot noise referred to the base has, fitted at 8.7 to 13.2 fF.
   The noise figure now fits within 1e-4 dB at every corner. OpenVAF gave a
   wrong S21 when that term shared the gate's branch with its own ddt, so
   the term has a named branch of its own.
#. **The redrawn core lost its tune.** With every coil's pins side by side,
   c2 and c4 (21.6 and 27.7 pH, about 1.1 ohm each) ride in Lc1 and Lc2, and
   the lowest in-band S21 at slow fell to 10.27 dB with S22 at -4.82 dB.
   Cause: the first values of Lc1 and Lc2 were tuned with those runs unseen.
   Fix: Lc1, Lb2, Le2, Lc2, Cout and Rq searched again over the ground range
   on the redrawn core.
#. **The output match needed the benches' ground.** With 0.1 pH on each
   ground pin and 2 pH shared, S22 was -6.11 dB at fast, and -7.25 dB with
   the pins tied through 3 pH. Cause: Le2 was 15 pH, so a few pH of vss2's
   feed was a third of stage 2's degeneration, and the match was centred on
   5 pH. Fix: Le2 28 pH, stage 2 at 8.3 mA, and the output match searched
   over the whole range.
#. **K fell below 1 with 30 ohm in the substrate feed.** K was 0.73 at fast
   with 10 pH a pin and 2 pH shared. Cause: nearly all of the substrate's RF
   current then returns through the substrate cap and vss1, stage 1's
   return. Fix: the search counts K with 30 ohm in the feed, and Rq's lower
   resistance damps the output, which holds K at 1.29.
#. **The Lc2 return fault escaped row k_min.** On the retuned core, Lc2 on
   vc1 still leaves K at 2.7 with the bench's ground. Cause: the lower
   output Q damps the loop through vc1's cap at 5 pH a pin. Fix: the fault
   is aimed at row ground_range_k_min, which it fails (K 0.62 at fast with
   10 pH a pin and 2 pH shared).
#. **Layout slips of the redraw.** A TopMetal1 notch at the join of Q2's
   base cap and vc1's cap, and another at Cout's plate after Cout grew to
   6.6 um, failed rule TM1.b. Stage 2's ballast first touched xcd2's Metal5
   plate, which LVS showed as a short to ibias2. Fix: full-edge bridges and
   links aligned to the plates' edges, and the ballast moved 0.7 um clear.

Open points
-----------

The specification's current budget gives stage 2 4 mA and the bias 0.5 mA,
while the design runs stage 2 at 8.3 mA (25.2 mW in all at typical),
because 4 mA cannot meet S22, the gain at slow and compression together,
and the ground range takes a larger Le2. The stage 1 replica resistor is
46.43 um long, while the block sweep's formula gives 45.97 um for eight
emitters. The effect of that difference on stage 1's current has not been
simulated. The model fits S21 over the band only, so it should not be used
below 57 GHz or above 64 GHz where gain matters to within 1 dB. The model
ships its typical fit only, its noise is fitted at a 50 ohm source only, and
no two-tone run has been made on the transistors. These three stand in
signoff/pending.
