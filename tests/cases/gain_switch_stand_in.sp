* Stand-in amplifier with the gain_low and vddl pins
* The output follows rfin with a gain of 1 in high gain and 0.2 once
* gain_low reaches vddl, so the step is 20 log10(5) dB and it settles with
* the edge of gain_low.
.subckt lna rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl rdc=0.525
rin rfin vss1 50
bgain drive vss2 v = v(rfin, vss1) * (1 - 0.8 * min(max(v(gain_low, vss1) / v(vddl, vss1), 0), 1))
rout drive rfout 50
rvcc vcc vss1 1k
ribias1 ibias1 vss1 1k
ribias2 ibias2 vss1 1k
rvsub vsub vss1 1k
rvddl vddl vss1 10k
.ends lna
