Cubic amplifier under two tones for the intercept test
* The 50 ohm input is matched, so x = v(rfin) is half the emf and carries the
* available power of each tone. The output is 10 x - 133.33 x^3, whose input
* third-order intercept is x^2 = (4/3)(10/133.33) = 0.1 V^2 peak, 0 dBm. The
* tones, levels, record and control block are those of the two-tone bench.
.param flow=59.95g fhigh=60.05g tone_dbm=-36
.param vtone={sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
bemf emf 0 v={vtone*(sin(2*pi*flow*time)+sin(2*pi*fhigh*time))}
rs emf rfin 50
rin rfin 0 50
bout rfout 0 v = 10 * v(rfin) - 133.33333 * v(rfin) * v(rfin) * v(rfin)
rl rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set polydegree=3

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
