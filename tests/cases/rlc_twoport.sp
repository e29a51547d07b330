RLC two-port for the Touchstone cross-check
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 20
L1 mid out 100p
C1 out 0 50f
R2 out 0 200
C2 in out 10f
.csparam Rbase=50
.control
set num_threads=1
sp lin 120 1g 120g
wrs2p twoport.s2p
.endc
.end
