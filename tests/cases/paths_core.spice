* Stand-in extracted core for the path cut tests
.subckt lna_core rfin in1 b1 e1 c2 vc1 in3 b3 e3 c4 vc2 rfout ibias1 ibias2 vcc vss1 vss2 vsub shunt_g dump_b vcas2 vdoff
* stage 1 and its ground plates
Xstage1_xq2a c2 vcas1 xstage1_n1a vsub npn13g2 nx=4
Xstage1_xq2b c2 vcas1 xstage1_n1b vsub npn13g2 nx=4
X0 vss1 vc1 cap_cmim l=58u w=58u
X2 vss1 vsub cap_cmim l=45.5u w=37u
X5 vss1 vsub cap_cmim l=41u w=41u
X23 vss1 vcas1 cap_cmim l=36.5u w=36.5u
* low-gain shunt
X3 vss1 xstep_drain vsub rppd l=20u w=0.5u b=0
X14 xstep_drain xstep_gate vss1 vsub sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u
+ w=3u l=0.13u pre_layout=0
* stage 2 and its steering pair
Xstage2_xq4a c4 vcas2 xstage2_n3a vsub npn13g2 nx=4
Xstage2_xq4b c4 vcas2 xstage2_n3b vsub npn13g2 nx=4
Xstage2_xsteer_xdumpa vc2 dump_b xstage2_n3a vsub npn13g2 nx=8
Xstage2_xsteer_xdumpb vc2 dump_b xstage2_n3b vsub npn13g2 nx=8
X17 vss2 vc2 cap_cmim l=58u w=58u
X20 vss2 vcas2 cap_cmim l=37u w=37u
X24 vss2 dump_b cap_cmim l=25u w=25u
X28 c4 vc2 vsub rppd l=0.54u w=2u b=0
* wiring
Cw0 vss1 vsub 1.2e-14
Cw1 vcas2 vss2 4.1e-15
Cw2 c4 vc2 2.2e-15
Cw3 xstage2_n3a vsub 1.5e-15
Rfloat0 net_0_8_44_1 0 1e15
.ends lna_core
