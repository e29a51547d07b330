* elavo amplifier with coils
.subckt lna rfin rfout ibias1 ibias2 vcc gnd
xcore rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc gnd lna_core

* input match and degeneration
xlb1 in1 b1 coil l=100p
xle1 e1 gnd coil l=30p

* interstage
xlc1 c2 vc1 coil l=120p
xlb2 in3 b3 coil l=60p
xle2 e3 gnd coil l=15p

* output tank
xlc2 c4 vc2 coil l=120p
.ends lna
