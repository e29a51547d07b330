* The cells of bench sp
* lna_core, extracted by Magic
* coil
.subckt coil a b l=100p lstrap=0 rstrap=0 rdc=1
L1 a mid {l + lstrap - max((1 - rdc)*6.283185307*60e9*l/15, 0.01)*1.01*10/101/(6.283185307*60e9)}
R1 mid loss {6.283185307*60e9*l/15 - max((1 - rdc)*6.283185307*60e9*l/15, 0.01) + rstrap}
R2 loss b {max((1 - rdc)*6.283185307*60e9*l/15, 0.01)*1.01}
L2 loss b {max((1 - rdc)*6.283185307*60e9*l/15, 0.01)*1.01*10/(6.283185307*60e9)}
.ends coil
.subckt lna rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub rdc=0.525 lesd_dc=2 lesd=400p lb1=100p le1=44p
xstraps in1 lb1_end e1 le1_end rfin lesd_end lna_straps
xlesd lesd_end vss1 coil l={lesd} rdc={lesd_dc/(6.283185307*60e9*lesd/15)}
xlb1 lb1_end b1 coil l={lb1} rdc={rdc}
xle1 le1_end vss1 coil l={le1} rdc={rdc}
.ends lna
* lna_straps
.subckt lna_straps in1 lb1_end e1 le1_end rfin lesd_end
r_lb1 in1 s_lb1 0.5
l_lb1 s_lb1 lb1_end 16p
r_le1 e1 s_le1 0.45
l_le1 s_le1 le1_end 5p
r_lesd rfin s_lesd 0.1
l_lesd s_lesd lesd_end 11p
.ends lna_straps
