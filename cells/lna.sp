* elavo amplifier with coils
* The seven coils lie outside the drawn core, each between two pins side by
* side on its edge. Their values are parameters so that a sweep can move them,
* and the defaults are the design values.
* rdc is the share of each coil's 60 GHz loss that it keeps at DC, from 0.05
* to 1 for a buildable coil, and the ballasts are sized for 0.525. Lesd's DC
* resistance with its pad route outside the core is given in ohm as lesd_dc,
* because the discharge path needs it low whatever the coil's share. The
* core's own rfin and vss1 routes add rstrap_esd to it.
* Every path of an RF loop inside the core is computed by the strap bench
* (make strap), because the extraction gives capacitance only. Each path that
* a coil closes rides in that coil as rstrap_* and lstrap_*, typed from the
* strap table at typical, and tests/test_coil_parameters.py holds them to it.
.subckt lna rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl
+ rdc=0.525 lesd_dc=2
+ lesd=380p lb1=100p le1=44p lc1=44p lb2=6p le2=28p lc2=75p
+ rstrap_b1=0.5266 lstrap_b1=15.96p rstrap_e1=0.3584 lstrap_e1=2.719p
+ rstrap_b3=0.6193 lstrap_b3=22.06p rstrap_e3=0.322 lstrap_e3=2.543p
+ rstrap_c2=1.12 lstrap_c2=21.72p rstrap_c4=0.996 lstrap_c4=26.57p
+ rstrap_esd=0.1188 lstrap_esd=11.28p
xcore rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc vss1 vss2 vsub
+ shunt_g dump_b vcas2 vdoff lna_core

* drive the gain step
* gain_low on vddl sets the shunt's gate and moves the dump bases from vdoff
* to vcas2. Low gain_low leaves the high-gain state. With vddl off, gain_low
* must sit at 0 V, and both drivers then hold the high-gain state.
xstepdrv gain_low shunt_g vddl vss1 vsub lna_step_drv
xsteerdrv gain_low dump_b vcas2 vdoff vcc vddl vss2 vsub lna_steer_drv

* input discharge path
* Lesd gives rfin a DC path to vss1 ahead of Cin, so a discharge at the pad
* does not reach Q1's base. It is also the shunt arm of the input match.
xlesd rfin vss1 coil l={lesd} lstrap={lstrap_esd} rstrap={rstrap_esd}
+ rdc={lesd_dc/(6.283185307*60e9*lesd/15)}

* input match and degeneration
* Le1 leaves Re Z(b1) near 35 ohm and Lb1 leaves the series branch
* capacitive, so Lesd steps it up to 50 ohm. The three are set for the best
* worst-case S11 over the corners and the ground range (sweeps/input_match.py).
xlb1 in1 b1 coil l={lb1} lstrap={lstrap_b1} rstrap={rstrap_b1} rdc={rdc}
xle1 e1 vss1 coil l={le1} lstrap={lstrap_e1} rstrap={rstrap_e1} rdc={rdc}

* interstage
* Lc1 is 44 pH, because the drawn shunt at c2 brings its DC block's bottom
* plate and its drain wiring behind the off switch, about 15 fF more than the
* trial shunt with which 53 pH was found.
xlc1 c2 vc1 coil l={lc1} lstrap={lstrap_c2} rstrap={rstrap_c2} rdc={rdc}
* Lb2 is 6 pH, because the drawn path from Cc around the DC block to b3
* already holds 22 pH, and 6 pH gave the lowest worst-corner loss of in-band
* S21 with the step drawn.
xlb2 in3 b3 coil l={lb2} lstrap={lstrap_b3} rstrap={rstrap_b3} rdc={rdc}
* vss2's feed adds 0.1 to 12 pH to Le2, so Le2 is large enough that the feed
* moves stage 2's gain by a few dB at most. The stage 2 ballast copies its DC
* resistance.
xle2 e3 vss2 coil l={le2} lstrap={lstrap_e3} rstrap={rstrap_e3} rdc={rdc}

* output tank
* Lc1, Lb2, Le2, Lc2, Cout and Rq are set together for the largest worst-case
* margin over the corners and the ground range (sweeps/ground_range.py).
xlc2 c4 vc2 coil l={lc2} lstrap={lstrap_c4} rstrap={rstrap_c4} rdc={rdc}
.ends lna
