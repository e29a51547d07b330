* elavo drawn core
.subckt lna_core rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc vss1 vss2 vsub shunt_g dump_b vcas2 vdoff
xstage1 rfin in1 b1 e1 c2 vcas1 vss1 vsub lna_stage1
xstage2 c2 in3 b3 e3 c4 rfout vcas2 vc2 dump_b vss2 vsub lna_stage2
xstep c2 shunt_g vss1 vsub lna_step
xmirror ibias1 ibias2 b1 b3 vss1 vss2 vsub lna_mirror
xsupply vcc vc1 vc2 vcas1 vcas2 vdoff vss1 vss2 vsub lna_supply
.ends lna_core
