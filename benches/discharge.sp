elavo human-body-model discharge at rfin
.include ../cells/coil.sp
.include ../cells/lna_core.sp
.include ../cells/lna_step_drv.sp
.include ../cells/lna_steer_drv.sp
.include ../cells/lna.sp
.include ../cells/straps/typical.sp

* return the grounds through the fixture
* vss1, vss2 and vsub keep the pin and shared paths of every other bench.
* Their few pH are nothing against the pulse's 7.5 uH.
.include fixture.sp
.include gain_state.sp

* charge the pulse network
* 100 pF charged to vhbm discharges through 1.5 kohm (ANSI/ESDA/JEDEC JS-001,
* Electrostatic Discharge Sensitivity Testing, Human Body Model (HBM),
* Component Level), with the 7.5 uH that is customary for a tester's series
* inductance. An uncharged cap behind a voltage step stands for the charged
* cap switched in at the step.
* A faster edge within the standard's window raises Q1's reverse voltage,
* and lseries = 1.5u gives the fastest (2 ns).
* polarity is 1 or -1, and lesd_dc is the most that Lesd with its pad route
* may have at DC.
.param vhbm=2k polarity=1 lseries=7.5u lesd_dc=2
.param tstart=1n tedge=0.1n

vcharge charge 0 pwl(0 0 {tstart} 0 {tstart + tedge} {polarity*vhbm})
chbm charge hbm1 100p
rhbm hbm1 hbm2 1.5k
lhbm hbm2 rfin {lseries}

* copy the pulse into a short
* Every run then shows its own short-circuit waveform against the standard's
* window (1.20 to 1.48 A at 2 kV, 2 to 10 ns rise).
vcharge_ref charge_ref 0 pwl(0 0 {tstart} 0 {tstart + tedge} {polarity*vhbm})
chbm_ref charge_ref ref1 100p
rhbm_ref ref1 ref2 1.5k
lhbm_ref ref2 ref3 {lseries}
vshort ref3 0 0

* leave the supply and references unpowered
* vcc, ibias1 and ibias2 get no source and no resistor to ground. The solver
* needs none, because the core's resistors and junctions tie them to vss1.
* vcc keeps the fixture's feed, which ends at the unused node sup. The
* fixture's logic supply and gain request are set to 0 V in the control
* block, so vddl and gain_low stay at 0 V.
rload rfout 0 50

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna rdc={rdc} lesd_dc={lesd_dc}

* Inner nets carry the extracted core's flat names (xstage1_n1a for
* xstage1.n1a).
.save v(rfin) i(vshort) i(l.xdut.xlesd.l1)
+ v(xdut.in1) v(xdut.b1) v(xdut.e1) v(xdut.b3) v(xdut.e3)
+ v(xdut.xcore.vcas1) v(xdut.vcas2) v(xdut.dump_b)
+ v(xdut.xcore.xstage1_n1a) v(xdut.xcore.xstage1_n1b)
+ v(xdut.xcore.xstage2_n3a) v(xdut.xcore.xstage2_n3b)
+ v(xdut.xcore.xmirror_br1) v(xdut.xcore.xmirror_er1)
+ v(xdut.xcore.xmirror_br2) v(xdut.xcore.xmirror_er2)
.tran 0.1n 2u 0 0.2n

.control
set num_threads=1
alter vlogic dc = 0
alter vrequest dc = 0
run

* check the short-circuit pulse
* The rise runs from 10 to 90 percent of the peak, the decay from the peak to
* 36.8 percent of it.
let ishort = abs(i(vshort))
let hbm_peak_a = vecmax(ishort)
let i10 = 0.1*hbm_peak_a
let i90 = 0.9*hbm_peak_a
let i37 = 0.368*hbm_peak_a
meas tran t10 when ishort=$&i10 rise=1
meas tran t90 when ishort=$&i90 rise=1
meas tran tpeak max_at ishort
meas tran t37 when ishort=$&i37 fall=1
let hbm_rise_ns = (t90 - t10)*1e9
let hbm_decay_ns = (t37 - tpeak)*1e9
echo "hbm_peak_a = $&hbm_peak_a"
echo "hbm_rise_ns = $&hbm_rise_ns"
echo "hbm_decay_ns = $&hbm_decay_ns"

* take the peaks at rfin, across Cin and in Lesd
let rfin_peak_v = vecmax(abs(v(rfin)))
let cin_peak_v = vecmax(abs(v(rfin) - v(xdut.in1)))
let lesd_peak_a = vecmax(abs(i(l.xdut.xlesd.l1)))
echo "rfin_peak_v = $&rfin_peak_v"
echo "cin_peak_v = $&cin_peak_v"
echo "lesd_peak_a = $&lesd_peak_a"

* take the reverse base-emitter voltage of every npn13G2
* Q1a and Q1b share b1 and e1, and Q3a and Q3b share b3 and e3.
let reverse = vector(10)*0
let reverse[0] = vecmax(v(xdut.e1) - v(xdut.b1))
let reverse[1] = vecmax(v(xdut.xcore.xstage1_n1a) - v(xdut.xcore.vcas1))
let reverse[2] = vecmax(v(xdut.xcore.xstage1_n1b) - v(xdut.xcore.vcas1))
let reverse[3] = vecmax(v(xdut.e3) - v(xdut.b3))
let reverse[4] = vecmax(v(xdut.xcore.xstage2_n3a) - v(xdut.vcas2))
let reverse[5] = vecmax(v(xdut.xcore.xstage2_n3b) - v(xdut.vcas2))
let reverse[6] = vecmax(v(xdut.xcore.xmirror_er1) - v(xdut.xcore.xmirror_br1))
let reverse[7] = vecmax(v(xdut.xcore.xmirror_er2) - v(xdut.xcore.xmirror_br2))
let reverse[8] = vecmax(v(xdut.xcore.xstage2_n3a) - v(xdut.dump_b))
let reverse[9] = vecmax(v(xdut.xcore.xstage2_n3b) - v(xdut.dump_b))
set devices = ( xq1a,xq1b xq2a xq2b xq3a,xq3b xq4a xq4b xqr1 xqr2 xdumpa xdumpb )

* Clamp at zero, because a junction that was never reverse-biased reads a
* few 1e-16 V below it from the starting point.
let k = 0
while k < 10
  if reverse[k] < 0
    let reverse[k] = 0
  end
  let k = k + 1
end

* name the device with the largest reverse voltage
let worst = 0
let k = 1
while k < 10
  if reverse[k] > reverse[worst]
    let worst = k
  end
  let k = k + 1
end
let position = worst + 1
let q1_vbe_reverse_v = reverse[0]
let vbe_reverse_max_v = reverse[worst]
echo "largest reverse base-emitter voltage in $devices[$&position]"
echo "q1_vbe_reverse_v = $&q1_vbe_reverse_v"
echo "vbe_reverse_max_v = $&vbe_reverse_max_v"
.endc
.end
