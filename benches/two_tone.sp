elavo two-tone intermodulation
.include ../cells/coil.sp
.include ../cells/lna_core.sp
.include ../cells/lna_step_drv.sp
.include ../cells/lna_steer_drv.sp
.include ../cells/lna.sp
.include ../cells/straps/typical.sp

.include fixture.sp
.include gain_state.sp

* Two equal tones 100 MHz apart. Both tones and both third-order products lie
* on the 50 MHz bins of a 20 ns record, and the bins halfway between them
* stay empty, so they show the numerical floor. elavo/two_tone.py holds the
* same frequencies, levels and record timing.
.param flow=59.95g fhigh=60.05g tone_dbm=-36
.param vtone={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}

* source the supply and the references
vsup sup 0 dc {vdd}
iref1 sup ibias1 dc {ibias1}
iref2 sup ibias2 dc {ibias2}

* drive both tones through 50 ohm
bemf emf 0 v={vtone*(sin(2*pi*flow*time)+sin(2*pi*fhigh*time))}
rsource emf rfin 50
rload rfout 0 50

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna rdc={rdc}

.save v(emf) v(rfout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set polydegree=3

* Run each level on its own. reset reloads the header's reltol=1e-4, at which
* the products are numerical error, so set the tolerances again after it. Echo
* them once the run has used them, with the points saved over the record,
* because option's own table holds lines that would be read as figures.
* The record starts after 3 ns of settling, and 6 ns moved the intercept by
* 0.001 dB. Every step must be the whole 0.1 ps, so trtol is raised far enough
* (1000) that the truncation error never cuts a step, even right after a
* Newton recovery. A cut step moves with the envelope
* and lands on the product bins: variable steps at reltol 1e-7 and 1e-8
* scattered the products at -36 dBm by 0.5 dB, while whole steps of 0.1 and
* 0.05 ps agreed within 0.08 dB. The times of the saved points go to a file
* of their own, so that the reduction can tell whole steps from the few
* that a failed Newton iteration cuts to an eighth and doubles back, as a
* few runs at slow do; a recovery leaves the later points off the grid by
* less than a step, which the cubic resampling takes up. linearize
* interpolates along straight lines, so the samples are taken again with
* cubics (polydegree).
alterparam tone_dbm=-36
reset
option reltol=1e-6 vntol=1e-9 abstol=1e-13 trtol=1000
tran 0.2p 23n 3n 0.1p
let points=length(time)
echo "run at -36 dBm: reltol $reltol, vntol $vntol, abstol $abstol, trtol $trtol, $&points points"
rusage trantime tranpoints
wrdata two_tone_m36_steps.txt time
set raw=$curplot
linearize v(emf) v(rfout)
let v(emf)=interpolate({$raw}.v(emf))
let v(rfout)=interpolate({$raw}.v(rfout))
wrdata two_tone_m36.txt v(emf) v(rfout)

alterparam tone_dbm=-30
reset
option reltol=1e-6 vntol=1e-9 abstol=1e-13 trtol=1000
tran 0.2p 23n 3n 0.1p
let points=length(time)
echo "run at -30 dBm: reltol $reltol, vntol $vntol, abstol $abstol, trtol $trtol, $&points points"
rusage trantime tranpoints
wrdata two_tone_m30_steps.txt time
set raw=$curplot
linearize v(emf) v(rfout)
let v(emf)=interpolate({$raw}.v(emf))
let v(rfout)=interpolate({$raw}.v(rfout))
wrdata two_tone_m30.txt v(emf) v(rfout)
.endc
.end
