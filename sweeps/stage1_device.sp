Stage 1 device sweep at 3 mA
.param nx=4 itot=3m

* bias servo
* The collector current is forced and the base follows the collector 0.1 V lower, so Vce sits near Vbe + 0.1 V.
ic cf 0 dc {-itot}
lc cf c 1
eb bf 0 cf 0 1
vsh bf bf2 dc 0.1
lb bf2 b 1
xqa c b 0 0 npn13G2 Nx={nx}
xqb c b 0 0 npn13G2 Nx={nx}

* two-port ports
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cp1 p1 b 1
vp2 p2 0 dc 0 ac 0 portnum 2 z0 50
cp2 p2 c 1

* h21 copy with the collector shorted
ich cfh 0 dc {-itot}
lch cfh ch 1
ebh bfh 0 cfh 0 1
vshh bfh bfh2 dc 0.1
lbh bfh2 bh 1
iin 0 bh dc 0 ac 1
vsc ch2 0 dc 0
cch ch ch2 1
xha ch bh 0 0 npn13G2 Nx={nx}
xhb ch bh 0 0 npn13G2 Nx={nx}

.control
set num_threads=1
echo "two npn13G2 in parallel at 3 mA total, fT from h21 at 20 GHz, noise from .sp at 60 GHz"
echo "Nx  emitters  fT_GHz  NFmin_dB  NF50_dB  Rn_ohm  Ropt_ohm  Xopt_ohm"
foreach n 2 3 4 5 6 7 8 10
  alterparam nx=$n
  reset
  ac lin 1 20g 20g
  let ft = mag(i(vsc)) * 20
  set ftg = "$&ft"
  sp lin 1 60g 60g 1
  let zopt = 50 * (1 + SOpt) / (1 - SOpt)
  let nfm = real(NFmin)
  let nf50 = real(NF)
  let rn = real(Rn)
  let ropt = real(zopt)
  let xopt = imag(zopt)
  let ne = 2 * $n
  echo "$n  $&ne  $ftg  $&nfm  $&nf50  $&rn  $&ropt  $&xopt"
end
.endc
.end
