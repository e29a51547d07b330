elavo output kick
.include ../cells/coil.sp
.include ../cells/lna_core.sp
.include ../cells/lna_step_drv.sp
.include ../cells/lna_steer_drv.sp
.include ../cells/lna.sp
.include ../cells/straps/typical.sp

.include fixture.sp
.include gain_state.sp

* source the supply and the references
vsup sup 0 dc {vdd}
iref1 sup ibias1 dc {ibias1}
iref2 sup ibias2 dc {ibias2}

* terminate both ports in 50 ohm
rin rfin 0 50
rout rfout 0 50

* kick the output with a 2 ps current pulse
ikick 0 rfout pulse(0 1m 10p 1p 1p 2p 1)

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna rdc={rdc}

.save v(rfout)
.tran 0.1p 3n 0 0.1p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(rfout)
.endc
.end
