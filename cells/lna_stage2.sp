* Stage 2 cascode
.subckt lna_stage2 c2 in3 b3 e3 c4 rfout vcas2 vc2 dump_b vss2 vsub
+ cc_side=6.5u cout_side=6.6u rq_l=0.54u

* interstage coupling
* 63 fF is the series arm of the interstage match with Lb2, so it is kept small on purpose
* in3 takes the top plate, so c2 reaches the bottom plate from below in the drawn core
xcc in3 c2 cap_cmim w={cc_side} l={cc_side}

* gain pair
* 12 emitters at 0.7 mA each run at the density of the stage 2 reference
xq3a n3a b3 e3 vsub npn13G2 Nx=6
xq3b n3b b3 e3 vsub npn13G2 Nx=6

* cascode
* 8 emitters near the fT peak keep the c4 capacitance small for the output match
xq4a c4 vcas2 n3a vsub npn13G2 Nx=4
xq4b c4 vcas2 n3b vsub npn13G2 Nx=4
* 2 pF, wide and shallow, because its plate lies in the base loop, and a
* deep plate there turned the cascode's output resistance negative
xcb4 vss2 vcas2 cap_cmim w=63u l=21.8u

* steer the low-gain step
xsteer n3a n3b vc2 dump_b vss2 vsub lna_steer

* output match
* 65 fF series arm with Lc2 as the shunt arm transforms c4 to 50 ohm
* c4 takes the top plate, because c4's substrate capacitance sets the stability
xcout c4 rfout cap_cmim w={cout_side} l={cout_side}
* About 100 ohm across Lc2 lowers the tank Q, so S22 holds over the band
* with 0.1 to 10 pH on vss2, at the cost of gain.
xrq c4 vc2 vsub rppd w=2u l={rq_l}

.ends lna_stage2
