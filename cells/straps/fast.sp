* lna_straps at fast: the drawn paths that each coil closes, at bcs metal and vias and -20 C
* Written by python -m elavo.strap_cells from the strap table of the drawn core (make strap_cells); do not edit.
* The extraction of the core gives capacitance only, so each path is a
* series resistance and inductance from the core's pin to the coil's end.
.subckt lna_straps in1 lb1_end e1 le1_end c2 lc1_end in3 lb2_end e3 le2_end c4 lc2_end rfin lesd_end
* the in1 and b1 routes, in series with Lb1
r_lb1 in1 s_lb1 0.3477
l_lb1 s_lb1 lb1_end 15.96p
* Q1's emitter bar to its pin, in series with Le1
r_le1 e1 s_le1 0.1873
l_le1 s_le1 le1_end 2.719p
* Q2's collectors to the c2 pin, in series with Lc1
r_lc1 c2 s_lc1 0.2582
l_lc1 s_lc1 lc1_end 16.33p
* the in3 route, Cc's bottom plate and the b3 route, in series with Lb2
r_lb2 in3 s_lb2 0.3924
l_lb2 s_lb2 lb2_end 22.06p
* Q3's emitter bar to its pin, in series with Le2
r_le2 e3 s_le2 0.1621
l_le2 s_le2 le2_end 2.543p
* Q4's collectors to the c4 pin, in series with Lc2
r_lc2 c4 s_lc2 0.5634
l_lc2 s_lc2 lc2_end 26.57p
* rfin's and vss1's routes in the core, in series with Lesd
r_lesd rfin s_lesd 0.08193
l_lesd s_lesd lesd_end 11.28p
.ends lna_straps
