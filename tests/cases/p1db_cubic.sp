Cubic limiter stepped in power for the compression test
* The 50 ohm input is matched, so x = v(rfin) is half the emf. The output is
* 10 x - 3633.6 x^3, whose gain is 20 dB into 50 ohm and falls 1 dB at x = 20 mV
* peak, an available power of -23.98 dBm. Each 100 ps step raises it 1 dB from -45 dBm.
bemf emf 0 v = sqrt(0.4 * pow(10, (-45 + floor(time / 100p)) / 10)) * sin(2 * pi * 60g * time)
rs emf rfin 50
rin rfin 0 50
bout rfout 0 v = 10 * v(rfin) - 3633.6 * v(rfin) * v(rfin) * v(rfin)
rl rfout 0 50
.control
set num_threads=1
tran 0.5p 2.6n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(emf) v(rfout)
.endc
.end
