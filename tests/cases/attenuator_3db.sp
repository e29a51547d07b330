Matched 3 dB T pad for the noise figure test
* Arms of 50 (3 - 2 sqrt 2) ohm and a shunt of 100 sqrt 2 ohm halve the power
* between 50 ohm ports. Source and load are noiseless, so only the pad counts.
.temp 16.85
vin src 0 dc 0 ac 1
rs src rfin 50 noisy=0
r1 rfin mid 8.578643763
r2 mid 0 141.4213562
r3 mid rfout 8.578643763
rl rfout 0 50 noisy=0
.control
set num_threads=1
noise v(rfout) vin lin 1 60g 60g 1
set filetype=ascii
setplot noise1
write noise.raw all
.endc
.end
