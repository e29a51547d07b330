Gain step drivers in both states and with vddl off
.include ../cells/lna_step_drv.sp
.include ../cells/lna_steer_drv.sp
.param dump_cap_side=25u

* core around the drivers
* The cascode base divider with its vdoff tap, the dumps with their cap and
* the shunt copy the core. The npn13G2 run without self-heating, because the
* dumps at zero current stalled the operating point at slow_cold.
.subckt core_load shunt_g dump_b vcas2 vdoff vcc vss1 vss2 vsub
xrtop vcc tap vsub rppd w=1u l=3.6u
xrmid tap vdoff vsub rppd w=1u l=23.5u
xrbot vdoff vss2 vsub rppd w=1u l=10.5u
xrcas1 tap vcas1 vsub rppd w=1u l=3.6u
xrcas2 tap vcas2 vsub rppd w=1u l=3.6u
xccas1 vss2 vcas1 cap_cmim w=36.5u l=36.5u
xcb4 vss2 vcas2 cap_cmim w=37u l=37u

* dump_b's cap and the core's extracted wiring
xcdump vss2 dump_b cap_cmim w={dump_cap_side} l={dump_cap_side}
xwdump_b dump_b vsub cparasitic c=45f

* dumps and cascodes on Q3's emitter nodes
xqda vcc dump_b n3a vsub npn13G2 Nx=8 selft=0
xqdb vcc dump_b n3b vsub npn13G2 Nx=8 selft=0
xq4a cascode vcas2 n3a vsub npn13G2 Nx=4 selft=0
xq4b cascode vcas2 n3b vsub npn13G2 Nx=4 selft=0
vcascode vcc cascode 0
ie3a n3a vss2 4.15m
ie3b n3b vss2 4.15m

* shunt switch behind its gate feed
xrgate shunt_g gate vsub rppd w=0.5u l=20u b=0
xmshunt vss1 gate vss1 vsub sg13_lv_nmos w=18u l=0.13u ng=6
+ as=4.32p ad=3.42p ps=26.88u pd=20.28u
.ends core_load

* drivers on a core
* Every pin meets the core through a 0 V source, so the currents of vddl, vcc,
* vcas2 and vdoff are the drivers' own. rsource stands for the controller's
* output cell.
.subckt drivers source vddl vdriver vcore shunt_g dump_b vcas2 vdoff
rsource source gain_low 2k
xstep gain_low shunt_g vddl 0 0 lna_step_drv
xsteer gain_low dump_b vcas2_pin vdoff_pin vdriver vddl 0 0 lna_steer_drv
vicas vcas2 vcas2_pin 0
vioff vdoff vdoff_pin 0
xload shunt_g dump_b vcas2 vdoff vcore 0 0 0 core_load
.ends drivers

* one low-gain request with vddl on
vcore vcore 0 {vdd}
vgain gsrc 0 pulse(0 {vddl} 20n 0.2n 0.2n 300n 1u)
vvddl vddl 0 {vddl}
vdriver vdriver 0 {vdd}
xon gsrc vddl vdriver vcore shunt_g dump_b vcas2 vdoff drivers

* vddl off, drivers started wrong or between their states
* Case wrong starts every driver node, dump_b and the shunt gate in the
* low-gain state, and case mid starts them at half of their supply.
vnone none 0 0
vdriver_wrong vdriver_wrong 0 {vdd}
vdriver_mid vdriver_mid 0 {vdd}
xwrong none none vdriver_wrong vcore shunt_g_wrong dump_b_wrong vcas2_wrong vdoff_wrong drivers
xmid none none vdriver_mid vcore shunt_g_mid dump_b_mid vcas2_mid vdoff_mid drivers
.ic v(xwrong.xsteer.release)=0 v(xwrong.xsteer.select_n)={vdd} v(xwrong.xsteer.select)=0
+ v(xwrong.xsteer.kick)={vdd} v(dump_b_wrong)={0.89*vdd} v(shunt_g_wrong)=1.32
.ic v(xmid.xsteer.release)={vdd/2} v(xmid.xsteer.select_n)={vdd/2} v(xmid.xsteer.select)={vdd/2}
+ v(xmid.xsteer.kick)={vdd/2} v(dump_b_mid)={vdd/2} v(shunt_g_mid)=0.66

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vddl) v(gsrc) v(shunt_g) v(xon.xload.gate) v(dump_b) v(vcas2) v(vdoff)
+ i(vvddl) i(vdriver) i(v.xon.vicas) i(v.xon.xload.vcascode)
+ v(shunt_g_wrong) v(dump_b_wrong) v(vdoff_wrong) v(shunt_g_mid) v(dump_b_mid) v(vdoff_mid)
echo "gain_drivers: one low-gain request from 20 to 320 ns, then vddl-off cases to 620 ns"
tran 10p 620n 0 50p

* take the levels of each state
meas tran shunt_high find v(shunt_g) at=19n
meas tran shunt_low find v(shunt_g) at=319n
meas tran gate_low find v(xon.xload.gate) at=319n
meas tran dump_high find v(dump_b) at=19n
meas tran dump_low find v(dump_b) at=319n
meas tran cas_high find v(vcas2) at=19n
meas tran cas_low find v(vcas2) at=319n
meas tran off_high find v(vdoff) at=19n
meas tran base_low find i(v.xon.vicas) at=319n
let dump_minus_off = (dump_high - off_high)*1e3
let dump_minus_cas = (dump_low - cas_low)*1e3
let base_current = base_low*1e6

* time the edges from 10 to 90 percent of each swing
let shunt_10 = shunt_high + 0.1*(shunt_low - shunt_high)
let shunt_90 = shunt_high + 0.9*(shunt_low - shunt_high)
let dump_10 = dump_high + 0.1*(dump_low - dump_high)
let dump_90 = dump_high + 0.9*(dump_low - dump_high)
meas tran shunt_rise trig v(shunt_g) val=$&shunt_10 rise=1 targ v(shunt_g) val=$&shunt_90 rise=1
meas tran shunt_fall trig v(shunt_g) val=$&shunt_90 fall=1 targ v(shunt_g) val=$&shunt_10 fall=1
meas tran gate_rise trig v(xon.xload.gate) val=$&shunt_10 rise=1 targ v(xon.xload.gate) val=$&shunt_90 rise=1
meas tran gate_fall trig v(xon.xload.gate) val=$&shunt_90 fall=1 targ v(xon.xload.gate) val=$&shunt_10 fall=1
meas tran dump_rise trig v(dump_b) val=$&dump_10 rise=1 targ v(dump_b) val=$&dump_90 rise=1
meas tran dump_fall trig v(dump_b) val=$&dump_90 fall=1 targ v(dump_b) val=$&dump_10 fall=1

* time the delay from the gain_low edge to 90 percent
meas tran vddl_level find v(vddl) at=1n
let edge = vddl_level/2
meas tran gate_delay_rise trig v(gsrc) val=$&edge rise=1 targ v(xon.xload.gate) val=$&shunt_90 rise=1
meas tran gate_delay_fall trig v(gsrc) val=$&edge fall=1 targ v(xon.xload.gate) val=$&shunt_10 fall=1
meas tran dump_delay_rise trig v(gsrc) val=$&edge rise=1 targ v(dump_b) val=$&dump_90 rise=1
meas tran dump_delay_fall trig v(gsrc) val=$&edge fall=1 targ v(dump_b) val=$&dump_10 fall=1

* measure the disturbance of the cascode base
meas tran cas_min min v(vcas2) from=20n to=40n
meas tran cas_max max v(vcas2) from=320n to=340n
meas tran cas_late_low find v(vcas2) at=40.1n
meas tran cas_late_high find v(vcas2) at=340.1n
let cas_dip = (cas_min - cas_low)*1e3
let cas_bump = (cas_max - cas_high)*1e3
let cas_error_low = (cas_late_low - cas_low)*1e3
let cas_error_high = (cas_late_high - cas_high)*1e3

* compare the cascode's share of Q3's current with its final share
* Its ratio is stage 2's gain ratio, so the error 20 ns after each edge
* stands for the gain's settling.
meas tran cascode_high find i(v.xon.xload.vcascode) at=19n
meas tran cascode_low find i(v.xon.xload.vcascode) at=319n
meas tran cascode_late_low find i(v.xon.xload.vcascode) at=40.1n
meas tran cascode_late_high find i(v.xon.xload.vcascode) at=340.1n
let step = 20*log10(cascode_high/cascode_low)
let gain_error_low = 20*log10(cascode_late_low/cascode_low)
let gain_error_high = 20*log10(cascode_late_high/cascode_high)

* time the cascode's share into 1 dB of its final share
let share_error_low = abs(db(i(v.xon.xload.vcascode)/cascode_low))
let share_error_high = abs(db(i(v.xon.xload.vcascode)/cascode_high))
meas tran settle_low trig v(gsrc) val=$&edge rise=1 targ share_error_low val=1 fall=last from=20n to=319n
meas tran settle_high trig v(gsrc) val=$&edge fall=1 targ share_error_high val=1 fall=last from=320n to=619n
let settle_low = settle_low*1e9
let settle_high = settle_high*1e9

* average the supply currents late in each state
meas tran ivddl_high avg i(vvddl) from=10n to=19n
meas tran ivddl_low avg i(vvddl) from=310n to=319n
meas tran ivcc_high avg i(vdriver) from=10n to=19n
meas tran ivcc_low avg i(vdriver) from=310n to=319n
let vddl_high = -ivddl_high*1e9
let vddl_low = -ivddl_low*1e9
let vcc_high = -ivcc_high*1e9
let vcc_low = -ivcc_low*1e9

* take the vddl-off cases at the end
meas tran shunt_wrong find v(shunt_g_wrong) at=620n
meas tran shunt_mid find v(shunt_g_mid) at=620n
meas tran dump_wrong find v(dump_b_wrong) at=620n
meas tran off_wrong find v(vdoff_wrong) at=620n
meas tran dump_mid find v(dump_b_mid) at=620n
meas tran off_mid find v(vdoff_mid) at=620n
let dump_off_wrong = (dump_wrong - off_wrong)*1e3
let dump_off_mid = (dump_mid - off_mid)*1e3

echo "levels"
echo "shunt_g_high_gain_V = $&shunt_high"
echo "shunt_g_low_gain_V = $&shunt_low"
echo "shunt_gate_low_gain_V = $&gate_low"
echo "dump_b_high_gain_V = $&dump_high"
echo "dump_b_minus_vdoff_high_gain_mV = $&dump_minus_off"
echo "dump_b_low_gain_V = $&dump_low"
echo "dump_b_minus_vcas2_low_gain_mV = $&dump_minus_cas"
echo "dump_base_current_uA = $&base_current"
echo "edges"
let shunt_rise = shunt_rise*1e9
let shunt_fall = shunt_fall*1e9
let gate_rise = gate_rise*1e9
let gate_fall = gate_fall*1e9
let dump_rise = dump_rise*1e9
let dump_fall = dump_fall*1e9
let gate_delay_rise = gate_delay_rise*1e9
let gate_delay_fall = gate_delay_fall*1e9
let dump_delay_rise = dump_delay_rise*1e9
let dump_delay_fall = dump_delay_fall*1e9
echo "shunt_g_rise_ns = $&shunt_rise"
echo "shunt_g_fall_ns = $&shunt_fall"
echo "shunt_gate_rise_ns = $&gate_rise"
echo "shunt_gate_fall_ns = $&gate_fall"
echo "dump_b_rise_ns = $&dump_rise"
echo "dump_b_fall_ns = $&dump_fall"
echo "shunt_gate_delay_rise_ns = $&gate_delay_rise"
echo "shunt_gate_delay_fall_ns = $&gate_delay_fall"
echo "dump_b_delay_rise_ns = $&dump_delay_rise"
echo "dump_b_delay_fall_ns = $&dump_delay_fall"
echo "settling"
echo "vcas2_dip_mV = $&cas_dip"
echo "vcas2_bump_mV = $&cas_bump"
echo "vcas2_error_20ns_low_gain_mV = $&cas_error_low"
echo "vcas2_error_20ns_high_gain_mV = $&cas_error_high"
echo "cascode_step_dB = $&step"
echo "cascode_error_20ns_low_gain_dB = $&gain_error_low"
echo "cascode_error_20ns_high_gain_dB = $&gain_error_high"
echo "cascode_settle_1dB_low_gain_ns = $&settle_low"
echo "cascode_settle_1dB_high_gain_ns = $&settle_high"
echo "supply currents"
echo "vddl_high_gain_nA = $&vddl_high"
echo "vddl_low_gain_nA = $&vddl_low"
echo "vcc_high_gain_nA = $&vcc_high"
echo "vcc_low_gain_nA = $&vcc_low"
echo "vddl off"
echo "shunt_g_wrong_V = $&shunt_wrong"
echo "shunt_g_mid_V = $&shunt_mid"
echo "dump_b_minus_vdoff_wrong_mV = $&dump_off_wrong"
echo "dump_b_minus_vdoff_mid_mV = $&dump_off_mid"
wrdata waveforms.txt v(gsrc) v(shunt_g) v(xon.xload.gate) v(dump_b) v(vcas2) v(vdoff)
+ v(shunt_g_wrong) v(shunt_g_mid) v(dump_b_wrong) v(vdoff_wrong)
.endc
.end
