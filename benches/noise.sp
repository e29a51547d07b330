elavo noise figure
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

* Keep the source and load resistors silent. The 290 K source noise is
* added from the gain in the noise figure script, because a resistor's
* temp= reads 27 K high in .noise.
vin emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
rload rfout 0 50 noisy=0

* return each ground pin on its own, then through one shared path
* rsub stands for the resistance of the integrator's substrate contact
lvss1 vss1 gjoin {lpin}
lvss2 vss2 gjoin {lpin}
rvsub vsub subfeed {rsub}
lvsub subfeed gjoin {lpin}
lshare gjoin 0 {lshared}

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub lna

.control
set num_threads=1
set filetype=ascii
noise v(rfout) vin lin 15 57g 64g 1
setplot noise1
write noise.raw all
.endc
.end
