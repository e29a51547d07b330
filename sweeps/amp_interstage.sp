whole amplifier interstage and output coil sweep
.include ../cells/coil.sp
.include ../cells/lna_stage1.sp
.include ../cells/lna_stage2.sp
.include ../cells/lna_step.sp
.include ../cells/lna_steer.sp
.include ../cells/lna_mirror.sp
.include ../cells/lna_supply.sp
.include ../cells/lna_core.sp
.include ../cells/lna_step_drv.sp
.include ../cells/lna_steer_drv.sp
.include ../cells/lna.sp
.include ../cells/straps/typical.sp

.param ibias1=0.375m ibias2=0.5m lpin=5p lshared=1p
.param lc1v=120p lb2v=60p lc2v=120p

* supply feed and reference currents as in the benches
vsup sup 0 dc {vdd}
rfeed sup feed 0.5
lfeed feed vcc 0.5n
iref1 sup ibias1 dc {ibias1}
iref2 sup ibias2 dc {ibias2}

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
* ground pins through their own and a shared feed, as in the benches
lvss1 vss1 gjoin {lpin}
lvss2 vss2 gjoin {lpin}
lvsub vsub gjoin {lpin}
lshare gjoin 0 {lshared}

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna lc1={lc1v} lb2={lb2v} lc2={lc2v}

.control
set num_threads=1
echo "lc1_pH lb2_pH lc2_pH s21_60 s21_min s21_max s11_max s22_max"
foreach lc1 70p 85p 90p 100p 110p 120p
  foreach lb2 10p 20p 30p 45p 60p 90p
    foreach lc2 80p 100p 120p 135p 150p 165p
      alterparam lc1v = $lc1
      alterparam lb2v = $lb2
      alterparam lc2v = $lc2
      reset
      sp lin 29 57g 64g
      let s21db = db(s_2_1)
      let s11db = db(s_1_1)
      let s22db = db(s_2_2)
      meas sp s21_60 find s21db at=60g
      meas sp s21_min min s21db from=57g to=64g
      meas sp s21_max max s21db from=57g to=64g
      meas sp s11_max max s11db from=57g to=64g
      meas sp s22_max max s22db from=57g to=64g
      echo "$lc1 $lb2 $lc2 $&s21_60 $&s21_min $&s21_max $&s11_max $&s22_max"
      destroy all
    end
  end
end
.endc
.end
