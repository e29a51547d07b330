elavo gain switching with the controller co-simulated
.include ../cells/coil.sp
.include ../cells/lna_core.sp
.include ../cells/lna_step_drv.sp
.include ../cells/lna_steer_drv.sp
.include ../cells/lna.sp
.include ../cells/straps/typical.sp

.include fixture.sp

* The controller runs in Icarus from build/logic/lna_gain_ctrl_cosim.vvp,
* which make cosim compiles. The request rises in reset, so the first change
* comes at the end of the dwell, and falls so that each state lasts at least
* hold and sees gain_ready rise. dwell and settle lay out that timing, so
* they must equal the DWELL and SETTLE compiled into the controller. A
* request takes three edges after the release to reach gain_low.
.param fin=60g pin=-30 tclk=5n tfirst=0.5n tedge=50p
.param dwell=2 settle=2 hold=22.5n
.param trelease={tfirst + 0.5n}
.param tchange={tfirst + (2 + max(dwell, 3))*tclk}
.param tback={tchange + max(max(dwell, settle + 1), ceil(hold/tclk))*tclk}
.param trequest={tback - 2.5*tclk}
.param tstop={tback + max(hold, settle*tclk + 2.5n)}
.param vtone={sqrt(8*50*1e-3*pwr(10, pin/10))}

* source the supply and the references
vsup sup 0 dc {vdd}
iref1 sup ibias1 dc {ibias1}
iref2 sup ibias2 dc {ibias2}

* drive the clock, reset and request through 200 ohm into the pin loads
vclk clk_src 0 pulse(0 {vddl} {tfirst - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + tedge} {vddl})
vreq req_src 0 pwl(0 0 0.25n 0 {0.25n + tedge} {vddl} {trequest} {vddl} {trequest + tedge} 0)
rclk clk_src clk 200
rrst rst_src rst_n 200
rreq req_src gain_req 200
cclk clk 0 5f
crst rst_n 0 5f
creq gain_req 0 5f

* Compare at half of vddl with no band between in_low and in_high, because
* an unknown band turns every clock edge into two and each flop steps twice.
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
abridge_in [clk rst_n gain_req] [d_clk d_rst_n d_req] logic_in

* The wrapper's ports are one vector each way, with the first node as the
* highest bit. Its third output is high while any controller port is unknown.
* The bridges' and d_cosim's delays default to 1 ns, so they are set here,
* d_cosim's to 0.1 ns for the flops' clock-to-output time.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lna_gain_ctrl_cosim.vvp"] delay=0.1n
actrl [d_clk d_rst_n d_req] [d_gain_low d_gain_ready d_unknown] controller

* drive the outputs at vddl through the output cells' resistance
* An unknown flag is driven to vddl, so it reads as an unknown port.
.model logic_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.1n t_fall=0.1n
.model flag_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl} t_rise=0.1n t_fall=0.1n
abridge_out [d_gain_low d_gain_ready] [low_drive ready_drive] logic_out
abridge_flag [d_unknown] [unknown_drive] flag_out
rlow_out low_drive gain_low 1k
rready_out ready_drive gain_ready 1k
runknown_out unknown_drive unknown 1k
cready gain_ready 0 20f
cunknown unknown 0 20f

* drive the tone through 50 ohm
vemf emf 0 sin(0 {vtone} {fin})
rsource emf rfin 50
rload rfout 0 50

xdut rfin rfout ibias1 ibias2 vcc vss1 vss2 vsub gain_low vddl lna rdc={rdc}

.save v(rfout) v(gain_low) v(gain_ready) v(unknown) v(rst_n) v(vddl)
.tran 0.5p {tstop} 0 0.5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata gain_switch.txt v(rfout) v(gain_low) v(gain_ready) v(unknown) v(rst_n) v(vddl)
.endc
.end
