elavo S-parameters
.include ../cells/coil.sp
.include ../cells/lna_core.sp
.include ../cells/lna.sp

.param ibias1=0.375m ibias2=0.7m
.param lsupply=0.5n lpin=5p lshared=1p rsub=0

* feed the supply and the references
vsup sup 0 dc {vdd}
rfeed sup feed 0.5
lfeed feed vcc {lsupply}
iref1 sup ibias1 dc {ibias1}
iref2 sup ibias2 dc {ibias2}

* terminate in 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* return each ground pin on its own, then through one shared path
* rsub stands for the resistance of the integrator's substrate contact
lvss1 vss1 gjoin {lpin}
lvss2 vss2 gjoin {lpin}
rvsub vsub subfeed {rsub}
lvsub subfeed gjoin {lpin}
lshare gjoin 0 {lshared}

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub lna

.sp lin 239 1g 120g
.csparam Rbase=50

.control
set num_threads=1
run
wrs2p lna.s2p
.endc
.end
