* Dump base driver
.subckt lna_steer_drv gain_low dump_b vcas2 vdoff vcc vddl vss2 vsub
+ kick_side=45.2u

* input buffer at vddl
* near the smallest devices, enough for the shifter's 8 um gates
xmn1 gain_n gain_low vss2 vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 gain_n gain_low vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 gain_p gain_n vss2 vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 gain_p gain_n vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifter
* 8 um with vddl on the gate must beat a cross pmos with vcc on its gate. It
* still flips at 0.9 V of vddl at slow_cold with vcc at 2.1 V.
xmn3 shift_a gain_p vss2 vsub sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn4 shift_b gain_n vss2 vsub sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* long and narrow so that the input pair and the reset win
xmp3 shift_a shift_b vcc vcc sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 shift_b shift_a vcc vcc sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vddl-absent reset
* xmp5 drops one threshold, so xmp6 turns on only when vcc - vddl exceeds two
* hv pmos thresholds (1.25 to 1.5 V). The largest difference with vddl on is
* 1.02 V (2.1 V against 1.08 V), so it then only leaks. With vddl at 0, absent
* rises and xmn6 pulls shift_b low, which is high gain.
xmp5 drop drop vcc vcc sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp6 absent vddl drop vcc sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds absent low while vddl is on
xmn5 absent vddl vss2 vsub sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2 um against the 1 um by 1 um xmp4, so it sets the latch from either state
xmn6 shift_b absent vss2 vsub sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* kick chain
* A cap from the kick node moves dump_b between its two levels, and the two
* switches only hold it there. Without it dump_b's 1.5 pF took its charge
* from vcas2's 2 pF (a dip of 0.5 V recovering with a time constant near 8 ns)
* and from vdoff's 3 kohm. Both levels are taps on vcc, so a cap ratio of
* (vcas2 - vdoff)/vcc, about 0.6, lands dump_b near its new level at every
* corner. kick_side is set for 1.5 pF of cap_cmim at dump_b, and with 1 or
* 2 pF there vcas2 moves by about 0.1 V at most.
* 2 um, enough for the kick chain and both switch gates
xmn7 select_n shift_a vss2 vsub sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp7 select_n shift_a vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* one fifth of the kick inverter
xmn8 kick_n select_n vss2 vsub sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp8 kick_n select_n vcc vcc sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* moves dump_b through the cap in under 1 ns at every corner
xmn9 kick kick_n vss2 vsub sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp9 kick kick_n vcc vcc sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 3.1 pF against about 2.3 pF at dump_b (1.5 pF, the dumps, the switches, wiring)
xckick dump_b kick cap_cmim w={kick_side} l={kick_side}

* switch gates
* select falls only after kick has risen and rises as soon as select_n falls.
* release falls at once and rises only after kick has fallen. The kick's
* charge then goes into dump_b and not into vcas2 or vdoff.
* 8 um for the 160 um gate of the base switch
xmn10 select select_n mid_select vsub sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn11 mid_select kick vss2 vsub sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp10 select select_n vcc vcc sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp11 select kick vcc vcc sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* small, because the off switch carries only leakage
xmn12 release select_n vss2 vsub sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn13 release kick vss2 vsub sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp12 mid_release select_n vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp13 release kick mid_release vcc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* base switch
* about 77 ohm at slow, so the dumps' 17 uA of base current drops 1.3 mV
xmp14 dump_b select vcas2 vcc sg13_hv_pmos w=160u l=0.4u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* a few hundred ohm, small beside vdoff's 2 to 3 kohm
xmn14 dump_b release vdoff vsub sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads
xwgain_n gain_n vsub cparasitic c=5f
xwgain_p gain_p vsub cparasitic c=5f
xwshift_a shift_a vsub cparasitic c=5f
xwshift_b shift_b vsub cparasitic c=5f
xwabsent absent vsub cparasitic c=5f
xwselect_n select_n vsub cparasitic c=5f
xwkick_n kick_n vsub cparasitic c=5f
xwkick kick vsub cparasitic c=10f
xwselect select vsub cparasitic c=10f
xwrelease release vsub cparasitic c=5f
xwdump_b dump_b vsub cparasitic c=10f
.ends lna_steer_drv
