* elavo amplifier with coils
* The six coils lie outside the drawn core. Their values are parameters so
* that a sweep deck can move them; the defaults are the design values.
* The b1, e1, b3 and e3 straps are drawn in the core, whose extraction has
* no R or L, so they ride in their coils. Their values are the typical
* figures of the strap bench (make strap), and both reference ballasts copy
* the e1 and e3 straps' resistance.
.subckt lna rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub
+ lb1=120p le1=50p lc1=80p lb2=25p le2=28p lc2=110p
+ rstrap_b1=0.379 lstrap_b1=3.05p rstrap_e1=0.451 lstrap_e1=4.98p
+ rstrap_b3=0.379 lstrap_b3=3.05p rstrap_e3=0.451 lstrap_e3=4.98p
xcore rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc vss1 vss2 vsub lna_core

* input match and degeneration
* Le1 sets Re Z(b1) near 38 ohm with C_bc loading; Lb1 tunes out the rest at 60 GHz
* and was raised from 110 pH on the extracted core, where S11 at fast was worst
xlb1 in1 b1 coil l={lb1} lstrap={lstrap_b1} rstrap={rstrap_b1}
xle1 e1 vss1 coil l={le1} lstrap={lstrap_e1} rstrap={rstrap_e1}

* interstage
* Lc1 and Lb2 are set for the ground range, not for the nominal ground. Lc1 tunes
* c2 above the band, which gives up gain at the nominal ground so that S11 and K
* hold with 10 pH on each pin at fast.
xlc1 c2 vc1 coil l={lc1}
xlb2 in3 b3 coil l={lb2} lstrap={lstrap_b3} rstrap={rstrap_b3}
* vss2's feed adds 0.1 to 10 pH to Le2, so Le2 is large enough that the feed moves
* stage 2's gain by less than 3 dB. The stage 2 ballast copies its DC resistance.
xle2 e3 vss2 coil l={le2} lstrap={lstrap_e3} rstrap={rstrap_e3}

* output tank
* shunt arm of the output match, set for the best worst-case S22 over the band and
* the ground range on the extracted core, whose c4 wiring adds about 9 fF
xlc2 c4 vc2 coil l={lc2}
.ends lna
