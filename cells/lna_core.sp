* elavo drawn core
.subckt lna_core rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc gnd
xstage1 rfin in1 b1 e1 c2 vcas1 gnd lna_stage1
xstage2 c2 in3 b3 e3 c4 rfout vcas2 vc2 gnd lna_stage2
xmirror ibias1 ibias2 b1 b3 gnd lna_mirror
xsupply vcc vc1 vc2 vcas1 vcas2 gnd lna_supply
.ends lna_core
