* Dump base driver
.subckt lna_steer_drv gain_low dump_b vcas2 vdoff vcc vddl vss2 vsub
+ kick_side=36.5u

* low-gain input
* 24 um beats xmp3 and xmp2 down to 0.9 V on gain_low at slow_cold with vcc at 2.1 V
xmn1 release gain_low vss2 vsub sg13_hv_nmos w=24u l=0.45u ng=2
+ as=8.16p ad=4.56p ps=49.36u pd=24.76u

* high-gain input
* The source sits on gain_low and the gate on vddl, so it conducts only while
* vddl is up and gain_low is low, and gain_low needs no inverter at vddl.
* 10 um pulls select_n down to 0.5 V against the rppd from kick at slow_cold.
xmn2 select_n vddl gain_low vsub sg13_hv_nmos w=10u l=0.45u
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pull release up
* 6 um each, so the pair raises release in about 1.4 ns at slow
xmp3 drop select_n vcc vcc sg13_hv_pmos w=6u l=0.4u
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmp2 release gain_low drop vcc sg13_hv_pmos w=6u l=0.4u
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u

* vddl-absent default
* With vddl and gain_low at 0, xmn2 is off and xmp1 takes over from xmp3, so
* xmp1 and xmp2 raise release until kick falls and the rppd brings select_n
* low. That turns xmp3 on, and the loop then holds high gain from any start.
* With vddl on and gain_low high, xmp2 conducts only when vcc - vddl exceeds
* two hv pmos thresholds (1.25 to 1.5 V), but the largest difference is
* 1.02 V (2.1 V against 1.08 V), so it only leaks. Its bulk on vcc raises its
* threshold further while drop sits a threshold below vcc.
* 1 um, because no edge is timed with vddl off
xmp1 drop drop vcc vcc sg13_hv_pmos w=1u l=0.4u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* kick inverter
* A cap from kick moves dump_b between its two levels, and the switches only
* hold it there. Both levels are taps on vcc, so a cap ratio near
* (vcas2 - vdoff)/vcc lands dump_b near its new level at every corner.
* kick_side is set for the core's 0.94 pF with the dumps, and the cap also
* supplies the charge that the base switch's channel takes when it closes.
* 20 um moves dump_b in about 1.3 ns at slow
xmp5 kick release vcc vcc sg13_hv_pmos w=20u l=0.4u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmn5 kick release vss2 vsub sg13_hv_nmos w=8u l=0.45u
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2.0 pF against about 1.2 pF at dump_b (0.94 pF, the dumps, the switches, wiring)
xckick dump_b kick cap_cmim w={kick_side} l={kick_side}

* order the switches
* select_n follows kick through the rppd, so the base switch closes only after
* the kick has moved dump_b. It opens as xmn2 pulls select_n low, while
* release rises, so kick starts to fall only as the switch opens. release
* falls first and opens the off switch ahead of the kick.
* 25 kohm delays select_n by about 1 ns and draws 80 uA while xmn2 holds it low
xrselect kick select_n vsub rppd w=0.5u l=48u b=0

* base switch gate
* 8 um lets kick start to fall as the base switch opens. A faster edge
* raised vcas2's bump, because the switch's channel charge then reached vcas2
* before the kick's first pull could take part of it back.
xmp6 select select_n vcc vcc sg13_hv_pmos w=8u l=0.4u
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn6 select select_n vss2 vsub sg13_hv_nmos w=4u l=0.45u
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* base switch
* about 100 ohm at slow, so the dumps' 17 uA of base current drops 1.7 mV
xmp7 dump_b select vcas2 vcc sg13_hv_pmos w=128u l=0.4u ng=16
+ as=26.72p ad=24.32p ps=150.7u pd=134.1u

* off switch
* a few kohm, because it only holds dump_b at vdoff against leakage
xmn7 dump_b release vdoff vsub sg13_hv_nmos w=1u l=0.45u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwgain_low gain_low vsub cparasitic c=5f
xwrelease release vsub cparasitic c=5f
xwdrop drop vsub cparasitic c=5f
xwselect_n select_n vsub cparasitic c=5f
xwselect select vsub cparasitic c=10f
xwkick kick vsub cparasitic c=10f
xwdump_b dump_b vsub cparasitic c=10f
.ends lna_steer_drv
