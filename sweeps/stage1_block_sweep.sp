Stage 1 block sweep
.param q1nx=4 q2nx=4 lb1ph=110 le1ph=50 cshff=0
.include ../cells/coil.sp

* stage variant with swept sizes
.subckt stage_sweep rfin in1 b1 e1 c2 vcas1 vss1 vsub
xcin rfin in1 cap_cmim w=18.2u l=18.2u
xcsh in1 vss1 cap_cmim w={sqrt(cshff/1.5)*1u} l={sqrt(cshff/1.5)*1u}
xq1a n1 b1 e1 vsub npn13G2 Nx={q1nx}
xq1b n1 b1 e1 vsub npn13G2 Nx={q1nx}
xq2a c2 vcas1 n1 vsub npn13G2 Nx={q2nx}
xq2b c2 vcas1 n1 vsub npn13G2 Nx={q2nx}
xccas vcas1 vss1 cap_cmim w=36.5u l=36.5u
xwb1 b1 vsub cparasitic c=8f
xwe1 e1 vsub cparasitic c=8f
xwc2 c2 vsub cparasitic c=8f
xwn1 n1 vsub cparasitic c=5f
.ends stage_sweep

* stage 1 reference scaled with Q1
* Ballast and replica follow the emitter count 2 Nx and Le1, so every point runs near 3 mA.
.subckt reference_sweep ibias1 b1 vss1 vsub
xqr1 ibias1 br1 er1 vsub npn13G2 Nx=1
xrrep1 ibias1 br1 vsub rppd w=0.5u l={(2*q1nx*2970-140)*0.506/260*1u} b=0
xrbal1 er1 vss1 vsub rppd w={200/(2*q1nx*6.283185*60e9*le1ph*1e-12/15)*1u} l=0.5u b=0
xrb1 ibias1 b1 vsub rppd w=0.5u l=5.57u b=0
xcd1 ibias1 vss1 cap_cmim w=36.5u l=36.5u
.ends reference_sweep

* ideal supplies and references
vc1 vc1 0 dc {vdd}
vcas vcasx 0 dc {0.88*vdd}
rcas vcasx vcas1 1k
vsup vcc 0 dc {vdd}
iref1 vcc ibias1 dc {1.5m/q1nx}

* 50 ohm source, noiseless so that the output noise excludes it
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
xstage rfin in1 b1 e1 c2 vcas1 0 0 stage_sweep
xlb1 in1 b1 coil l={lb1ph*1e-12}
xle1 e1 0 coil l={le1ph*1e-12}
xlc1 c2 vc1 coil l=190p

* stage 2 stand-in, noiseless because its noise is budgeted separately
ccpl c2 out 1p
rload out 0 150 noisy=0
xreference ibias1 b1 0 0 reference_sweep

.control
set num_threads=1

* define one point
* NF is 1 plus the output noise over that of a 290 K, 50 ohm source.
echo "Q1 Nx sweep at Le1 50 pH, Q2 two Nx = 4, Lc1 190 pH"
echo "Q1_Nx  Lb1_pH  I1_mA  S11max_dB  G60_dB  NF60_dB"
foreach n 3 4 5 6
  foreach l 80 100 120 140
    alterparam q1nx=$n
    alterparam lb1ph=$l
    reset
    op
    let i1 = -i(vc1) * 1e3
    set i1v = "$&i1"
    ac lin 15 57g 64g
    let s11w = vecmax(db(2 * v(rfin) - 1))
    let g60 = mag(v(out)[6])
    let g60db = db(g60)
    set s11v = "$&s11w"
    set gv = "$&g60db"
    set g2 = "$&g60"
    noise v(out) vs lin 1 60g 60g
    let nf = 10 * log10(1 + onoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50 * $g2^2))
    echo "$n  $l  $i1v  $s11v  $gv  $&nf"
  end
end

echo "Q2 Nx sweep with Q1 two Nx = 4, Lb1 110 pH"
echo "Q2_Nx  S11max_dB  G60_dB  NF60_dB"
alterparam q1nx=4
alterparam lb1ph=110
foreach n 2 3 4 5 6
  alterparam q2nx=$n
  reset
  ac lin 15 57g 64g
  let s11w = vecmax(db(2 * v(rfin) - 1))
  let g60 = mag(v(out)[6])
  let g60db = db(g60)
  set s11v = "$&s11w"
  set gv = "$&g60db"
  set g2 = "$&g60"
  noise v(out) vs lin 1 60g 60g
  let nf = 10 * log10(1 + onoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50 * $g2^2))
  echo "$n  $s11v  $gv  $&nf"
end

echo "L-section with Le1 30 pH and Csh 40 fF against Le1 50 pH alone"
echo "Le1_pH  Csh_fF  Lb1_pH  S11max_dB  G60_dB  NF60_dB"
alterparam q2nx=4
foreach c 0 40
  foreach l 110 130 150 170
    if $c = 0
      alterparam le1ph=50
      set lev = 50
    else
      alterparam le1ph=30
      set lev = 30
    end
    alterparam cshff=$c
    alterparam lb1ph=$l
    reset
    ac lin 15 57g 64g
    let s11w = vecmax(db(2 * v(rfin) - 1))
    let g60 = mag(v(out)[6])
    let g60db = db(g60)
    set s11v = "$&s11w"
    set gv = "$&g60db"
    set g2 = "$&g60"
    noise v(out) vs lin 1 60g 60g
    let nf = 10 * log10(1 + onoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50 * $g2^2))
    echo "$lev  $c  $l  $s11v  $gv  $&nf"
  end
end
.endc
.end
