stage 2 supply network DC over the supply range
.include ../cells/lna_supply.sp

* supply with its feed
vsup sup 0 dc {vdd}
rfeed sup feed 0.5
lfeed feed vcc 0.5n

* stage loads, base currents from the stage 2 fixture at typical
ivc1 vc1 0 3m
ivc2 vc2 0 6m
ivcas1 vcas1 0 5u
ivcas2 vcas2 0 10u

xsupply vcc vc1 vc2 vcas1 vcas2 0 0 0 lna_supply

.control
set num_threads=1
echo "vdd_V tap_V tap_ratio vcas1_V vcas2_V vc1_V vc2_V network_mA"
foreach supply 1.9 2.0 2.1
  alterparam vdd = $supply
  reset
  op
  let tap = v(xsupply.tap)
  let ratio = tap/v(vcc)
  let inet = (-i(vsup) - 9.015m)*1000
  echo "$supply $&tap $&ratio $&v(vcas1) $&v(vcas2) $&v(vc1) $&v(vc2) $&inet"
  destroy all
end
.endc
.end
