One npn13G2 stage with a shunt switch for the noise budget test
* The stage of noise_stage.sp with an sg13_lv_nmos shunt switch at its
* collector, on, behind a DC block. The kit's MOS card repeats the generator
* name flicker.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt
.include ../../cells/coil.sp
vin src 0 dc 0 ac 1
rs src rfin 50 noisy=0
vcc vcc 0 2.0
vb vbias 0 0.9
vg gate 0 1.2
cin rfin b1x 1p
xlb1 b1x b1 coil l=100p
xr1 vbias b1 0 rppd w=0.5e-6 l=10e-6 b=0
xq1 c1 b1 e1 0 npn13G2 Nx=4
xle1 e1 0 coil l=30p
rc vcc c1 200
cblock c1 drain 1p
xswitch drain gate 0 0 sg13_lv_nmos w=18u l=0.13u ng=6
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
