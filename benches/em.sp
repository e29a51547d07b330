elavo DC currents of the drawn paths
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
vsense1 sup ref1 0
vsense2 sup ref2 0
iref1 ref1 ibias1 pwl(0 {ibias1/10} 1n {ibias1})
iref2 ref2 ibias2 pwl(0 {ibias2/10} 1n {ibias2})

* terminate both RF ports, no drive
rsource rfin 0 50
rload rfout 0 50

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna rdc={rdc}

* Devices carry the extracted core's flat names (xstage2_xq4a for
* xstage2.xq4a), because every row is judged on the drawn core.
.save i(lfeed) i(vsense1) i(vsense2)
+ i(l.xdut.xlesd.l1) i(l.xdut.xlb1.l1) i(l.xdut.xle1.l1) i(l.xdut.xlc1.l1)
+ i(l.xdut.xlb2.l1) i(l.xdut.xle2.l1) i(l.xdut.xlc2.l1)
+ @q.xdut.xcore.xstage1_xq1a.qnpn13g2[ib] @q.xdut.xcore.xstage1_xq1b.qnpn13g2[ib]
+ @q.xdut.xcore.xstage1_xq2a.qnpn13g2[ib] @q.xdut.xcore.xstage1_xq2b.qnpn13g2[ib]
+ @q.xdut.xcore.xstage2_xq3a.qnpn13g2[ib] @q.xdut.xcore.xstage2_xq3b.qnpn13g2[ib]
+ @q.xdut.xcore.xstage2_xq4a.qnpn13g2[ib] @q.xdut.xcore.xstage2_xq4b.qnpn13g2[ib]
+ @q.xdut.xcore.xstage2_xq4a.qnpn13g2[ic] @q.xdut.xcore.xstage2_xq4b.qnpn13g2[ic]
+ @q.xdut.xcore.xmirror_xqr1.qnpn13g2[ib] @q.xdut.xcore.xmirror_xqr2.qnpn13g2[ib]
+ @q.xdut.xcore.xstage2_xsteer_xdumpa.qnpn13g2[ic] @q.xdut.xcore.xstage2_xsteer_xdumpb.qnpn13g2[ic]
.tran 1p 50n 0 1p

.control
set num_threads=1
run

* average the supply, reference and coil currents over the last nanosecond
meas tran i_vcc avg i(lfeed) from=49n to=50n
meas tran i_ibias1 avg i(vsense1) from=49n to=50n
meas tran i_ibias2 avg i(vsense2) from=49n to=50n
meas tran i_lesd avg i(l.xdut.xlesd.l1) from=49n to=50n
meas tran i_lb1 avg i(l.xdut.xlb1.l1) from=49n to=50n
meas tran i_le1 avg i(l.xdut.xle1.l1) from=49n to=50n
meas tran i_lc1 avg i(l.xdut.xlc1.l1) from=49n to=50n
meas tran i_lb2 avg i(l.xdut.xlb2.l1) from=49n to=50n
meas tran i_le2 avg i(l.xdut.xle2.l1) from=49n to=50n
meas tran i_lc2 avg i(l.xdut.xlc2.l1) from=49n to=50n

* average the device currents that no coil carries
meas tran i_q1a avg @q.xdut.xcore.xstage1_xq1a.qnpn13g2[ib] from=49n to=50n
meas tran i_q1b avg @q.xdut.xcore.xstage1_xq1b.qnpn13g2[ib] from=49n to=50n
meas tran i_q2a avg @q.xdut.xcore.xstage1_xq2a.qnpn13g2[ib] from=49n to=50n
meas tran i_q2b avg @q.xdut.xcore.xstage1_xq2b.qnpn13g2[ib] from=49n to=50n
meas tran i_q3a avg @q.xdut.xcore.xstage2_xq3a.qnpn13g2[ib] from=49n to=50n
meas tran i_q3b avg @q.xdut.xcore.xstage2_xq3b.qnpn13g2[ib] from=49n to=50n
meas tran i_q4a avg @q.xdut.xcore.xstage2_xq4a.qnpn13g2[ib] from=49n to=50n
meas tran i_q4b avg @q.xdut.xcore.xstage2_xq4b.qnpn13g2[ib] from=49n to=50n
meas tran i_c4a avg @q.xdut.xcore.xstage2_xq4a.qnpn13g2[ic] from=49n to=50n
meas tran i_c4b avg @q.xdut.xcore.xstage2_xq4b.qnpn13g2[ic] from=49n to=50n
meas tran i_qr1 avg @q.xdut.xcore.xmirror_xqr1.qnpn13g2[ib] from=49n to=50n
meas tran i_qr2 avg @q.xdut.xcore.xmirror_xqr2.qnpn13g2[ib] from=49n to=50n
meas tran i_dumpa avg @q.xdut.xcore.xstage2_xsteer_xdumpa.qnpn13g2[ic] from=49n to=50n
meas tran i_dumpb avg @q.xdut.xcore.xstage2_xsteer_xdumpb.qnpn13g2[ic] from=49n to=50n

* print every probe in mA, as the strap table names them
let vcc_ma = abs(i_vcc)*1e3
let ibias1_ma = abs(i_ibias1)*1e3
let ibias2_ma = abs(i_ibias2)*1e3
let lesd_ma = abs(i_lesd)*1e3
let lb1_ma = abs(i_lb1)*1e3
let le1_ma = abs(i_le1)*1e3
let lc1_ma = abs(i_lc1)*1e3
let lb2_ma = abs(i_lb2)*1e3
let le2_ma = abs(i_le2)*1e3
let lc2_ma = abs(i_lc2)*1e3
let c4_ma = abs(i_c4a + i_c4b)*1e3
let b1_ma = abs(i_q1a + i_q1b)*1e3
let vcas1_ma = abs(i_q2a + i_q2b)*1e3
let b3_ma = abs(i_q3a + i_q3b)*1e3
let vcas2_ma = abs(i_q4a + i_q4b)*1e3
let br1_ma = abs(i_qr1)*1e3
let br2_ma = abs(i_qr2)*1e3
let dumpa_ma = abs(i_dumpa)*1e3
let dumpb_ma = abs(i_dumpb)*1e3
echo "vcc_ma = $&vcc_ma"
echo "ibias1_ma = $&ibias1_ma"
echo "ibias2_ma = $&ibias2_ma"
echo "lesd_ma = $&lesd_ma"
echo "lb1_ma = $&lb1_ma"
echo "le1_ma = $&le1_ma"
echo "lc1_ma = $&lc1_ma"
echo "lb2_ma = $&lb2_ma"
echo "le2_ma = $&le2_ma"
echo "lc2_ma = $&lc2_ma"
echo "c4_ma = $&c4_ma"
echo "b1_ma = $&b1_ma"
echo "vcas1_ma = $&vcas1_ma"
echo "b3_ma = $&b3_ma"
echo "vcas2_ma = $&vcas2_ma"
echo "br1_ma = $&br1_ma"
echo "br2_ma = $&br2_ma"
echo "dumpa_ma = $&dumpa_ma"
echo "dumpb_ma = $&dumpb_ma"
.endc
.end
