* Bias and supply network
.subckt lna_supply vcc vc1 vc2 vcas1 vcas2 vdoff vss1 vss2 vsub

* cascode base divider
* the 0.89 tap holds every static Vce at or below 1.5 V up to 2.1 V, with 10 kohm in all
* The bottom leg is split at vdoff, about 0.55 V, which holds the dump bases
* off in high gain. Their emitters sit near 0.89 V, so 0 V there would put
* most of the 1.0 V minimum emitter-base breakdown across them.
xrtop vcc tap vsub rppd w=1u l=3.6u
xrmid tap vdoff vsub rppd w=1u l=23.5u
xrbot vdoff vss1 vsub rppd w=1u l=10.5u

* cascode base feeds
* about 1 kohm each isolates the two cascode bases, whose own 2 pF caps sit in the stages
xrcas1 tap vcas1 vsub rppd w=1u l=3.6u
xrcas2 tap vcas2 vsub rppd w=1u l=3.6u

* stage collector feeds
* 5 ohm separates the coil returns and drops 42 mV at 8.3 mA
xrvc1 vcc vc1 vsub rppd w=40u l=0.5u
xrvc2 vcc vc2 vsub rppd w=40u l=0.5u
* 5 pF undamped at each return keeps Lc1 and Lc2 at their full Q
* Every decoupling cap has its top plate on ground, so each stage's ground is
* one TopMetal1 net in the drawn core.
* vc1's cap is drawn in three parts round Q2's base cap
xcvc1a vss1 vc1 cap_cmim w=30.7u l=21.8u
xcvc1b vss1 vc1 cap_cmim w=58u l=34.7u
xcvc1c vss1 vc1 cap_cmim w=20u l=34.7u
xcvc2 vss2 vc2 cap_cmim w=58u l=58u

* damped bulk decoupling
* 7 ohm in series with 10 pF damps the feed inductance resonance away from the coil returns
xrbulk vcc bulk vsub rppd w=30u l=0.54u
xcbulka vss1 bulk cap_cmim w=58u l=58u
xcbulkb vss1 bulk cap_cmim w=58u l=58u

* substrate decoupling
* Return the substrate's RF current to vss1 through 5 pF, because the wire
* loads of c4 and rfout otherwise drive vsub through its own pin feed into
* the b1 and e1 wire loads. Half sits beside each stage, and the second half
* is taller than wide to fit above stage 2's cascode base cap.
xcsub1 vss1 vsub cap_cmim w=41u l=41u
xcsub2 vss1 vsub cap_cmim w=37u l=45.5u
.ends lna_supply
