* Current dumps in stage 2's cascode
.subckt lna_steer n3a n3b vc2 dump_b vss2 vsub

* dump beside each cascode
* With their bases at vcas2 the dumps take 8 of every 12 parts of Q3's
* current, 9.5 dB of the step, so the step follows the emitter ratio and
* tracks the corners. At vdoff their bases stay off without reverse-biasing
* the base-emitter junctions near their breakdown.
xdumpa vc2 dump_b n3a vsub npn13G2 Nx=8
xdumpb vc2 dump_b n3b vsub npn13G2 Nx=8

* ground the dump bases at RF
xcdump vss2 dump_b cap_cmim w=25u l=25u
.ends lna_steer
