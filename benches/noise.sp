elavo noise figure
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

* Keep the source and load resistors silent. The 290 K source noise is
* added from the gain in the noise figure script, because a resistor's
* temp= reads 27 K high in .noise.
vin emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
rload rfout 0 50 noisy=0

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna rdc={rdc}

.control
set num_threads=1
set filetype=ascii
noise v(rfout) vin lin 15 57g 64g 1
setplot noise1
write noise.raw all

* take the low-gain state at 60 GHz
alterparam glow=1
reset
noise v(rfout) vin lin 1 60g 60g 1
setplot noise3
write noise_low.raw all
.endc
.end
