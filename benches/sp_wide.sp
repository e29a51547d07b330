elavo S-parameters to 300 GHz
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

* terminate in 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna rdc={rdc}

.sp lin 599 1g 300g
.csparam Rbase=50

.control
set num_threads=1
run
wrs2p lna.s2p
.endc
.end
