stage 2 interstage sweep
.param lc1=88p lb2=10p lc2=125p ccs=6.5u couts=5.5u rql=1.4u
.include stage2_fixture.sp

* 300 ohm source and 50 ohm load
vport1 src 0 dc 0 ac 1 portnum 1 z0 300
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
echo "lc1_pH lb2_pH cc_um s21_60 s21_min s11_max s22_max"
foreach lb 10p 20p 30p 45p
  foreach cc 5u 5.5u 6u 6.5u 7u 8u
    foreach lc 80p 88p 95p 102p 110p 120p
      alterparam lb2 = $lb
      alterparam ccs = $cc
      alterparam lc1 = $lc
      reset
      sp lin 57 40g 96g
      let s21db = db(s_2_1)
      let s11db = db(s_1_1)
      let s22db = db(s_2_2)
      meas sp s21_60 find s21db at=60g
      meas sp s21_min min s21db from=57g to=64g
      meas sp s11_max max s11db from=57g to=64g
      meas sp s22_max max s22db from=57g to=64g
      echo "$lc $lb $cc $&s21_60 $&s21_min $&s11_max $&s22_max"
      destroy all
    end
  end
end
.endc
.end
