stage 2 S-parameters
.param lc1=88p lb2=10p lc2=125p ccs=6.5u couts=5.5u rql=1.4u
.include stage2_fixture.sp

* 300 ohm source and 50 ohm load
vport1 src 0 dc 0 ac 1 portnum 1 z0 300
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
op
print v(vcc) v(xsupply.tap) v(vcas2) v(vc2) v(c4) v(xstage.n3a) v(xstage.n3b) v(b3) v(e3)
print i(vsup)
sp lin 239 1g 120g
let s21db = db(s_2_1)
let s22db = db(s_2_2)
let s11db = db(s_1_1)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let kf = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let dmag = mag(delta)
meas sp s21_60 find s21db at=60g
meas sp s21_min min s21db from=57g to=64g
meas sp s21_peak max s21db from=40g to=80g
meas sp s22_max max s22db from=57g to=64g
meas sp s11_max max s11db from=57g to=64g
meas sp k_min min kf from=1g to=120g
meas sp delta_max max dmag from=1g to=120g
.endc
.end
