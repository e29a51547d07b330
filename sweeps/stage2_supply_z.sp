stage 2 supply impedance at vc1 and vc2
.include ../cells/lna_supply.sp

* supply with its feed
vsup sup 0 dc {vdd}
rfeed sup feed 0.5
lfeed feed vcc 0.5n

* stage loads and a unit test current at one pin at a time
ivc1 vc1 0 dc 3m ac 1
ivc2 vc2 0 dc 6m ac 0
ivcas1 vcas1 0 5u
ivcas2 vcas2 0 10u

xsupply vcc vc1 vc2 vcas1 vcas2 0 0 0 lna_supply

.control
set num_threads=1
ac dec 100 0.1g 120g
let z1 = mag(v(vc1))
let z21 = mag(v(vc2))
meas ac z1_peak max z1 from=0.1g to=120g
meas ac z1_peak_1g max z1 from=1g to=120g
meas ac z1_5g find z1 at=5g
meas ac z1_60g find z1 at=60g
meas ac z21_peak max z21 from=1g to=120g
meas ac z21_60g find z21 at=60g
alter ivc1 ac = 0
alter ivc2 ac = 1
ac dec 100 0.1g 120g
let z2 = mag(v(vc2))
let z12 = mag(v(vc1))
let zvcc = mag(v(vcc))
meas ac z2_peak max z2 from=0.1g to=120g
meas ac z2_peak_1g max z2 from=1g to=120g
meas ac z2_5g find z2 at=5g
meas ac z2_60g find z2 at=60g
meas ac z12_60g find z12 at=60g
meas ac zvcc_peak max zvcc from=0.1g to=120g
.endc
.end
