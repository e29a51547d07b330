Series R and L between 50 ohm ends for the band noise figure test
* The loss and so the noise figure rise with frequency. With C1 in place of
* L1 they fall. The circuit sits at 290 K, so F is one over the available gain.
.temp 16.85
vin src 0 dc 0 ac 1
rs src rfin 50 noisy=0
r1 rfin rfout 20
l1 rfin rfout 53p
rl rfout 0 50 noisy=0
.control
set num_threads=1
noise v(rfout) vin lin 15 57g 64g 1
set filetype=ascii
setplot noise1
write noise.raw all
.endc
.end
