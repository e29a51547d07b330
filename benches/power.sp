elavo power-up and idle
.include ../cells/coil.sp
.include ../cells/lna_core.sp
.include ../cells/lna_step_drv.sp
.include ../cells/lna_steer_drv.sp
.include ../cells/lna.sp
.include ../cells/straps/typical.sp

.include fixture.sp
.include gain_state.sp

* Ramp from 0.2 V, because npn13G2 self-heating stalls at zero current.
vsup sup 0 pwl(0 0.2 1n {vdd})
iref1 sup ibias1 pwl(0 {ibias1/10} 1n {ibias1})
iref2 sup ibias2 pwl(0 {ibias2/10} 1n {ibias2})

* terminate both RF ports, no drive
rsource rfin 0 50
rload rfout 0 50

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna rdc={rdc}

* Inner nets carry the extracted core's flat names (xstage1_n1a for
* xstage1.n1a), because every row is judged on the drawn core.
.save v(rfout) v(sup) i(vsup)
+ i(l.xdut.xlesd.l1) i(l.xdut.xlb1.l1) i(l.xdut.xle1.l1) i(l.xdut.xlc1.l1)
+ i(l.xdut.xlb2.l1) i(l.xdut.xle2.l1) i(l.xdut.xlc2.l1)
+ v(xdut.c2) v(xdut.e1) v(xdut.c4) v(xdut.e3) v(xdut.vc2) v(xdut.vdoff) v(ibias1) v(ibias2)
+ v(xdut.xcore.xstage1_n1a) v(xdut.xcore.xstage1_n1b)
+ v(xdut.xcore.xstage2_n3a) v(xdut.xcore.xstage2_n3b)
+ v(xdut.xcore.xmirror_er1) v(xdut.xcore.xmirror_er2)
.tran 1p 50n 0 1p

.control
set num_threads=1
run

* measure supply power, references included
meas tran isup avg i(vsup) from=49n to=50n
meas tran vs avg v(sup) from=49n to=50n
let power_mw = -isup*vs*1e3
echo "power_mw = $&power_mw"

* measure the idle output over the last 2 ns
meas tran rfout_pp pp v(rfout) from=48n to=50n
let rfout_idle_mv = rfout_pp*1e3
echo "rfout_idle_mv = $&rfout_idle_mv"

* read stage currents in the emitter coils
meas tran ie1 avg i(l.xdut.xle1.l1) from=49n to=50n
meas tran ie3 avg i(l.xdut.xle2.l1) from=49n to=50n
let stage1_ma = ie1*1e3
let stage2_ma = ie3*1e3
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"

* read the DC current of every coil
meas tran ilesd avg i(l.xdut.xlesd.l1) from=49n to=50n
meas tran ilb1 avg i(l.xdut.xlb1.l1) from=49n to=50n
meas tran ile1 avg i(l.xdut.xle1.l1) from=49n to=50n
meas tran ilc1 avg i(l.xdut.xlc1.l1) from=49n to=50n
meas tran ilb2 avg i(l.xdut.xlb2.l1) from=49n to=50n
meas tran ile2 avg i(l.xdut.xle2.l1) from=49n to=50n
meas tran ilc2 avg i(l.xdut.xlc2.l1) from=49n to=50n
let lesd_dc_ma = abs(ilesd)*1e3
let lb1_dc_ma = abs(ilb1)*1e3
let le1_dc_ma = abs(ile1)*1e3
let lc1_dc_ma = abs(ilc1)*1e3
let lb2_dc_ma = abs(ilb2)*1e3
let le2_dc_ma = abs(ile2)*1e3
let lc2_dc_ma = abs(ilc2)*1e3
echo "lesd_dc_ma = $&lesd_dc_ma"
echo "lb1_dc_ma = $&lb1_dc_ma"
echo "le1_dc_ma = $&le1_dc_ma"
echo "lc1_dc_ma = $&lc1_dc_ma"
echo "lb2_dc_ma = $&lb2_dc_ma"
echo "le2_dc_ma = $&le2_dc_ma"
echo "lc2_dc_ma = $&lc2_dc_ma"

* read the compliance that the reference sources need
meas tran vbias1 avg v(ibias1) from=49n to=50n
meas tran vbias2 avg v(ibias2) from=49n to=50n
echo "ibias1_v = $&vbias1"
echo "ibias2_v = $&vbias2"

* read the dump bases' off voltage
meas tran vdoff avg v(xdut.vdoff) from=49n to=50n
echo "vdoff_v = $&vdoff"

* take Vce of all twelve npn13G2 at the end of the idle
let last = length(v(rfout)) - 1
let vce = vector(12)
let vce[0] = v(xdut.xcore.xstage1_n1a)[last] - v(xdut.e1)[last]
let vce[1] = v(xdut.xcore.xstage1_n1b)[last] - v(xdut.e1)[last]
let vce[2] = v(xdut.c2)[last] - v(xdut.xcore.xstage1_n1a)[last]
let vce[3] = v(xdut.c2)[last] - v(xdut.xcore.xstage1_n1b)[last]
let vce[4] = v(xdut.xcore.xstage2_n3a)[last] - v(xdut.e3)[last]
let vce[5] = v(xdut.xcore.xstage2_n3b)[last] - v(xdut.e3)[last]
let vce[6] = v(xdut.c4)[last] - v(xdut.xcore.xstage2_n3a)[last]
let vce[7] = v(xdut.c4)[last] - v(xdut.xcore.xstage2_n3b)[last]
let vce[8] = v(ibias1)[last] - v(xdut.xcore.xmirror_er1)[last]
let vce[9] = v(ibias2)[last] - v(xdut.xcore.xmirror_er2)[last]
let vce[10] = v(xdut.vc2)[last] - v(xdut.xcore.xstage2_n3a)[last]
let vce[11] = v(xdut.vc2)[last] - v(xdut.xcore.xstage2_n3b)[last]
let vce_max_v = maximum(vce)
echo "vce_max_v = $&vce_max_v"
.endc
.end
