stage 2 output compression
.param lc1=88p lb2=10p lc2=125p ccs=6.5u couts=5.5u rql=1.4u
.param vamp=10m
.include stage2_fixture.sp

* 60 GHz tone from 300 ohm into a 50 ohm load
vtone tone 0 dc 0 sin(0 {vamp} 60g)
rsource tone src 300
rload rfout 0 50

.option method=gear reltol=1e-4
.control
set num_threads=1
let pi = 3.14159265358979
let gain0 = 0
let gainprev = 0
let poutprev = 0
let pinprev = 0
let op1db = 0
let ip1db = 0
let found = 0
echo "vamp_V pin_avail_dBm pout_dBm gain_dB"
foreach amp 0.01 0.02 0.04 0.07 0.1 0.14 0.2 0.28 0.4 0.56 0.8
  alterparam vamp = $amp
  reset
  tran 0.1p 1.2n 0 0.1p
  let vcos = v(rfout)*cos(2*pi*60e9*time)
  let vsin = v(rfout)*sin(2*pi*60e9*time)
  meas tran icos integ vcos from=0.7n to=1.2n
  meas tran isin integ vsin from=0.7n to=1.2n
  let vout = 2/0.5e-9*sqrt(icos^2 + isin^2)
  let pin = 10*log10($amp^2/(8*300)/1e-3)
  let pout = 10*log10(vout^2/(2*50)/1e-3)
  let gain = pout - pin
  if gain0 = 0
    let gain0 = gain
  end
  if found = 0
    if gain < gain0 - 1
      let frac = (gainprev - (gain0 - 1))/(gainprev - gain)
      let ip1db = pinprev + frac*(pin - pinprev)
      let op1db = poutprev + frac*(pout - poutprev)
      let found = 1
    end
  end
  echo "$amp $&pin $&pout $&gain"
  let gainprev = gain
  let poutprev = pout
  let pinprev = pin
  destroy all
end
if found = 1
  echo "input_p1db_dbm = $&ip1db"
  echo "output_p1db_dbm = $&op1db"
else
  echo "compression not reached: input_p1db_dbm missing"
end
.endc
.end
