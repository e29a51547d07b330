* Bias references
.subckt lna_mirror ibias1 ibias2 b1 b3 vss1 vss2 vsub

* stage 1 reference
* one emitter against the 8 of Q1, so it runs at 1/8 of the stage current and the same density
xqr1 ibias1 br1 er1 vsub npn13G2 Nx=1
* 24 kohm replica of 8 x RB1 gives the same base-current drop as Q1 sees
xrrep1 ibias1 br1 vsub rppd w=0.5u l=46.43u b=0
* 7.51 ohm ballast is 8 x the e1 strap (0.358 ohm) and Le1's DC resistance at rdc = 0.525
* (0.581 ohm), the middle of the coils' range, so both ends of the range stay near the ratio
xrbal1 er1 vss1 vsub rppd w=26.61u l=0.5u b=0
* 3 kohm keeps the feed noise at the Q1 base small
xrb1 ibias1 b1 vsub rppd w=0.5u l=5.57u b=0
* 2 pF shorts the reference noise at the RF input
xcd1 vss1 ibias1 cap_cmim w=36.5u l=36.5u

* stage 2 reference
* one emitter against the 12 of Q3 at 0.7 mA an emitter
xqr2 ibias2 br2 er2 vsub npn13G2 Nx=1
* 36 kohm replica of 12 x RB3
xrrep2 ibias2 br2 vsub rppd w=0.5u l=69.79u b=0
* 9.25 ohm ballast is 12 x the e3 strap (0.322 ohm) and Le2's DC resistance at rdc = 0.525
* (0.449 ohm)
xrbal2 er2 vss2 vsub rppd w=21.63u l=0.5u b=0
* 3 kohm keeps the feed noise at the Q3 base small
xrb3 ibias2 b3 vsub rppd w=0.5u l=5.57u b=0
* 2 pF shorts the reference noise at the stage 2 input
xcd2 vss2 ibias2 cap_cmim w=36.5u l=36.5u
.ends lna_mirror
