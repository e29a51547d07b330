Stage 1 Z(b1) sweep
.param le1ph=50
.include ../cells/coil.sp
.include ../cells/lna_stage1.sp
.include ../cells/lna_mirror.sp

* ideal supplies and references
vc1 vc1 0 dc {vdd}
vcas vcasx 0 dc {0.88*vdd}
rcas vcasx vcas1 1k
iref1 vc1 ibias1 dc 0.375m
iref2 vc1 ibias2 dc 0.5m

* stage with Lb1 left out and a test current into b1
rs rfin 0 50
ib 0 b1 dc 0 ac 1
xstage rfin in1 b1 e1 c2 vcas1 0 0 lna_stage1
xle1 e1 0 coil l={le1ph*1e-12}
xlc1 c2 vc1 coil l=190p
ccpl c2 out 1p
rload out 0 150
xmirror ibias1 ibias2 b1 b3 0 0 0 lna_mirror

.control
set num_threads=1
echo "Z(b1) in ohm with Le1, C_bc, wire load and RB1 in place"
echo "Le1_pH  R57 X57  R60 X60  R64 X64  Lres60_pH"
foreach l 20 30 40 50 65 80 95
  alterparam le1ph=$l
  reset
  ac lin 15 57g 64g
  let zr = real(v(b1))
  let zx = imag(v(b1))
  let lres = -zx[6] / (2 * pi * 60e9) * 1e12
  let r57 = zr[0]
  let x57 = zx[0]
  let r60 = zr[6]
  let x60 = zx[6]
  let r64 = zr[14]
  let x64 = zx[14]
  echo "$l  $&r57 $&x57  $&r60 $&x60  $&r64 $&x64  $&lres"
end
.endc
.end
