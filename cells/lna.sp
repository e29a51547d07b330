* elavo amplifier with coils
* The seven coils lie outside the drawn core. Their values are parameters so
* that a sweep deck can move them; the defaults are the design values.
* The b1, e1, b3 and e3 straps are drawn in the core, whose extraction has
* no R or L, so they ride in their coils. Their values are the typical
* figures of the strap bench (make strap), and both reference ballasts copy
* the e1 and e3 straps' resistance.
.subckt lna rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub
+ lesd=380p lb1=100p le1=44p lc1=59p lb2=15p le2=28p lc2=75p
+ rstrap_b1=0.5266 lstrap_b1=15.96p rstrap_e1=0.4514 lstrap_e1=4.982p
+ rstrap_b3=0.4752 lstrap_b3=12.47p rstrap_e3=0.4528 lstrap_e3=5.008p
+ rstrap_c2=1.106 lstrap_c2=21.62p rstrap_c4=1.164 lstrap_c4=27.67p
+ rstrap_esd=0.1188 lstrap_esd=11.28p
xcore rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc vss1 vss2 vsub lna_core

* input discharge path
* Lesd gives rfin a DC path to vss1 ahead of Cin, so a discharge at the pad
* does not reach Q1's base
xlesd rfin vss1 coil l={lesd} lstrap={lstrap_esd} rstrap={rstrap_esd}

* input match and degeneration
* Le1 leaves Re Z(b1) near 35 ohm, and Lb1 leaves the series branch capacitive,
* so Lesd as the shunt arm steps it up to 50 ohm. Lesd, Lb1 and Le1 were swept
* together on the extracted core for the best worst-case S11 over the corners
* and the ground range (sweeps/input_match.py).
xlb1 in1 b1 coil l={lb1} lstrap={lstrap_b1} rstrap={rstrap_b1}
xle1 e1 vss1 coil l={le1} lstrap={lstrap_e1} rstrap={rstrap_e1}

* interstage
* Lc1 and Lb2 were recentred on the extracted core for the highest lowest in-band S21
* at slow; Lb2 is little more than its strap, because the wiring at in3 and b3
* already tunes stage 2's input
xlc1 c2 vc1 coil l={lc1} lstrap={lstrap_c2} rstrap={rstrap_c2}
xlb2 in3 b3 coil l={lb2} lstrap={lstrap_b3} rstrap={rstrap_b3}
* 15 pH degenerates stage 2 lightly, and the stage 2 ballast copies its DC resistance
xle2 e3 vss2 coil l={le2} lstrap={lstrap_e3} rstrap={rstrap_e3}

* output tank
* shunt arm of the output match, set for the best worst-case S22 over the band on the
* extracted core, whose c4 wiring adds about 9 fF
xlc2 c4 vc2 coil l={lc2} lstrap={lstrap_c4} rstrap={rstrap_c4}
.ends lna
