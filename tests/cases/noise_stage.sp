One npn13G2 stage for the noise budget test
* Every budget group has a member: the npn, the two coils, an rppd bias feed and
* a plain collector resistor. Source and load are noiseless.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/coil.sp
vin src 0 dc 0 ac 1
rs src rfin 50 noisy=0
vcc vcc 0 2.0
vb vbias 0 0.9
cin rfin b1x 1p
xlb1 b1x b1 coil l=100p
xr1 vbias b1 0 rppd w=0.5e-6 l=10e-6 b=0
xq1 c1 b1 e1 0 npn13G2 Nx=4
xle1 e1 0 coil l=30p
rc vcc c1 200
cout c1 rfout 1p
rl rfout 0 50 noisy=0
.control
set num_threads=1
noise v(rfout) vin lin 1 60g 60g 1
set filetype=ascii
setplot noise1
write noise.raw all
.endc
.end
