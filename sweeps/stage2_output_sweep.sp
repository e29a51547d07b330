stage 2 output network sweep
.param lc1=88p lb2=10p lc2=125p ccs=6.5u couts=5.5u rql=1.4u
.include stage2_fixture.sp

* 300 ohm source and 50 ohm load
vport1 src 0 dc 0 ac 1 portnum 1 z0 300
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
echo "lc2_pH cout_um rq_um s21_60 s21_min s22_max"
foreach rq 1u 1.2u 1.4u 1.65u 2u 2.4u
  foreach lc 110p 115p 120p 125p 130p 135p 140p 150p
    foreach co 4u 4.5u 5u 5.5u 6u
      alterparam rql = $rq
      alterparam lc2 = $lc
      alterparam couts = $co
      reset
      sp lin 57 40g 96g
      let s21db = db(s_2_1)
      let s22db = db(s_2_2)
      meas sp s21_60 find s21db at=60g
      meas sp s21_min min s21db from=57g to=64g
      meas sp s22_max max s22db from=57g to=64g
      echo "$lc $co $rq $&s21_60 $&s21_min $&s22_max"
      destroy all
    end
  end
end
.endc
.end
