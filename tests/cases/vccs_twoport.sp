Transconductance two-port with a known stability factor
* Its Y matrix is [[1/150, gmr], [gm, 1/150]] at every frequency. With gm = 0.1,
* gmr = 0.2m gives K = 3.44 (stable) and gmr = 2m gives K = -0.56 (unstable).
.param gm=0.1 gmr=0.2m
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Rin in 0 150
Rout out 0 150
Gforward out 0 in 0 {gm}
Greverse in 0 out 0 {gmr}
.csparam Rbase=50
.control
set num_threads=1
sp lin 120 1g 120g
wrs2p twoport.s2p
.endc
.end
