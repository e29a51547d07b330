* elavo amplifier with coils
* The seven coils lie outside the drawn core, each between two pins side by
* side on its edge. Their values are parameters so that a sweep can move them,
* and the defaults are the design values.
* rdc is the share of each coil's 60 GHz loss that it keeps at DC, from 0.05
* to 1 for a buildable coil, and the ballasts are sized for 0.525. Lesd's DC
* resistance with its pad route outside the core is given in ohm as lesd_dc,
* because the discharge path needs it low whatever the coil's share. The
* core's own rfin and vss1 routes add their path in lna_straps to it.
* Every path of an RF loop inside the core is computed from the drawn metal
* (make strap), because the extraction gives capacitance only. The paths
* that the coils close form the cell lna_straps, written for each corner
* from the strap table at that corner's metal and temperature (make
* strap_cells): include cells/straps/CORNER.sp with this file, where CORNER
* is typical, slow, slow_cold or fast, the corner of the kit's models.
.subckt lna rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl
+ rdc=0.525 lesd_dc=2
+ lesd=380p lb1=100p le1=44p lc1=46p lb2=4p le2=34p lc2=78p
xcore rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc vss1 vss2 vsub
+ shunt_g dump_b vcas2 vdoff lna_core
xstraps in1 lb1_end e1 le1_end c2 lc1_end in3 lb2_end e3 le2_end c4 lc2_end rfin lesd_end
+ lna_straps

* drive the gain step
* gain_low on vddl sets the shunt's gate and moves the dump bases from vdoff
* to vcas2. Low gain_low leaves the high-gain state. With vddl off, gain_low
* must sit at 0 V, and both drivers then hold the high-gain state.
xstepdrv gain_low shunt_g vddl vss1 vsub lna_step_drv
xsteerdrv gain_low dump_b vcas2 vdoff vcc vddl vss2 vsub lna_steer_drv

* input discharge path
* Lesd gives rfin a DC path to vss1 ahead of Cin, so a discharge at the pad
* does not reach Q1's base. It is also the shunt arm of the input match.
xlesd lesd_end vss1 coil l={lesd}
+ rdc={lesd_dc/(6.283185307*60e9*lesd/15)}

* input match and degeneration
* Le1 leaves Re Z(b1) near 35 ohm and Lb1 leaves the series branch
* capacitive, so Lesd steps it up to 50 ohm. The three are set for the best
* worst-case S11 over the corners and the ground range (sweeps/input_match.py).
xlb1 lb1_end b1 coil l={lb1} rdc={rdc}
xle1 le1_end vss1 coil l={le1} rdc={rdc}

* interstage
* Lc1 (46 pH) tunes c2 with the drawn shunt's DC block and drain wiring
* behind the off switch and with Q2's collector plate, whose path to the pin
* holds 16 pH of its own.
xlc1 lc1_end vc1 coil l={lc1} rdc={rdc}
* Lb2 is 4 pH, because the drawn path from Cc around the DC block to b3
* already holds 22 pH.
xlb2 lb2_end b3 coil l={lb2} rdc={rdc}
* vss2's feed adds 0.1 to 12 pH to Le2, so Le2 (34 pH) is large enough that
* the feed moves stage 2's gain by a few dB at most, and it holds K above 1
* at fast with 10 pH on each ground pin and 30 ohm in vsub's feed. The stage
* 2 ballast copies its DC resistance.
xle2 le2_end vss2 coil l={le2} rdc={rdc}

* output tank
* Lc1, Lb2, Le2 and Lc2 (78 pH) are set together for the highest worst-case
* S21 at slow over the ground range that keeps K, S11 and S22 met there,
* with each corner's drawn paths (sweeps/ground_range.py).
xlc2 lc2_end vc2 coil l={lc2} rdc={rdc}
.ends lna
