* stage 2 test fixture
.include ../cells/coil.sp
.include ../cells/lna_stage2.sp
.include ../cells/lna_supply.sp

* supply with its feed
vsup sup 0 dc {vdd}
rfeed sup feed 0.5
lfeed feed vcc 0.5n

* stage 1 output stand-in, driven from src
cblock src c2 1n
cq2 c2 0 28f
xlc1 c2 vc1 coil l={lc1}
cwirec2 c2 0 7f
rvcas1 vcas1 0 200k
ivc1 vc1 0 3m

* stage 2 reference, 0.5 mA into a 1/12 replica
iref sup ref {0.5m}
xqref ref refb refe 0 npn13G2 Nx=1
rreplica ref refb 36k
rballast refe 0 4.52
cref ref 0 10p
rb3 ref b3 3k

* coils and stage
xlb2 in3 b3 coil l={lb2}
xle2 e3 0 coil l=15p
xlc2 c4 vc2 coil l={lc2}
xsupply vcc vc1 vc2 vcas1 vcas2 0 0 0 lna_supply
xstage c2 in3 b3 e3 c4 rfout vcas2 vc2 0 0 lna_stage2 cc_side={ccs} cout_side={couts} rq_l={rql}
