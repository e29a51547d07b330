* Shunt gate driver
.subckt lna_step_drv gain_low shunt_g vddl vss1 vsub

* input inverter
* near the smallest devices, so the controller's output cell sees a few fF
xmn1 gain_n gain_low vss1 vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 gain_n gain_low vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter
* The core's 20 kohm gate feed sets the edge at the switch gate (1.3 to 1.8 ns),
* so 1 um already gives the pin an edge under 0.15 ns at every corner.
xmn2 shunt_g gain_n vss1 vsub sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 shunt_g gain_n vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* discharge with vddl off
* With vddl at 0 its gate is low, so it drains shunt_g to vss1 whatever
* charge gain_n was left with. With vddl on its gate sits at its source in low
* gain, so it only leaks. Nothing powered can pull shunt_g below a threshold,
* so the last few hundred mV leave by subthreshold current.
xmp3 vss1 vddl shunt_g vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwgain_n gain_n vsub cparasitic c=5f
xwshunt_g shunt_g vsub cparasitic c=10f
.ends lna_step_drv
