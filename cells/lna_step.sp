* Low-gain shunt at the interstage node
.subckt lna_step c2 shunt_g vss1 vsub

* block DC at c2
* 0.5 pF leaves 5 ohm at 60 GHz against the switch's 40 to 90 ohm
xcblock c2 drain cap_cmim w=18u l=18u

* shunt the drain to vss1
* The on-resistance alone sets this part of the step. A resistor between c2
* and the off capacitance would turn that capacitance into loss. The source
* takes the four outer diffusions of the six fingers, the drain the three inner.
xswitch drain gate vss1 vsub sg13_lv_nmos w=18u l=0.13u ng=6
+ as=4.32p ad=3.42p ps=26.88u pd=20.28u

* hold the drain and feed the gate
* 20 um is the length with the least S21 loss; shorter ones lose S21 in
* their resistance and longer ones in their substrate capacitance.
xrhold drain vss1 vsub rppd w=0.5u l=20u b=0
xrgate shunt_g gate vsub rppd w=0.5u l=20u b=0
.ends lna_step
