* Shunt gate driver
.subckt lna_step_drv gain_low shunt_g vddl vss1 vsub

* pass gain_low to the gate feed
* The controller's output is already CMOS on vddl and must sit at 0 V with
* vddl off, so it drives the core's 20 kohm gate feed itself. vddl and vss1
* connect nothing here and stay as ports for the top cell.
* 1 um square, about 330 ohm beside the core's 20 kohm
xrpass gain_low shunt_g vsub rppd w=1u l=1u b=0

* wire load
xwshunt_g shunt_g vsub cparasitic c=10f
.ends lna_step_drv
