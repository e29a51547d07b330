* Stand-in amplifier with the extracted core's net names
* Every cascode Vce sits at 0.8 V or 1.0 V and each reference at 0.85 V. Q2b's
* emitter dips 0.3 V in a sine-squared bump across the fourth step, so Q2b
* peaks at 1.3 V. Q4's collector rises 0.2 V in the sixth step, so Q4a and Q4b
* peak at 1.2 V. The dumps' collectors sit on vc2 at 1.9 V, so they stay at
* 1.0 V.
.subckt stand_in_core ibias1 ibias2
bn1a xstage1_n1a 0 v = 0.9
bn1b xstage1_n1b 0 v = 0.9 - 0.3 * u(time - 3n) * u(4n - time) * pow(sin(pi * (time - 3n) / 1n), 2)
bn3a xstage2_n3a 0 v = 0.9
bn3b xstage2_n3b 0 v = 0.9
ber1 xmirror_er1 0 v = v(ibias1) - 0.85
ber2 xmirror_er2 0 v = v(ibias2) - 0.85
.ends stand_in_core

.subckt lna rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl rdc=0.525
xcore ibias1 ibias2 stand_in_core
be1 e1 0 v = 0.1
bc2 c2 0 v = 1.9
be3 e3 0 v = 0.1
bvc2 vc2 0 v = 1.9
bc4 c4 0 v = 1.9 + 0.2 * u(time - 5n) * u(6n - time) * pow(sin(pi * (time - 5n) / 1n), 2)
vib1 ibias1 0 dc 0.9
vib2 ibias2 0 dc 0.95
rin rfin 0 50
bout rfout 0 v = 10 * v(rfin)
rvcc vcc 0 1k
rvss1 vss1 0 1
rvss2 vss2 0 1
rvsub vsub 0 1
.ends lna
