Okerep controller alone, against comparators that mimic fixed offsets

.include ../cells/controller.sp

vsupply vdd 0 {vdd}

* Clock held low until 150 ns, then 40 MHz with rising edges at 150 ns + k 25 ns
vclock clock_in 0 pulse({vdd} 0 150n 100p 100p 12.4n 25n)
xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* Reset from 0 to 202 ns, 2 ns after a rising edge
vreset reset_in 0 pwl(0 0 202n 0 202.1n {vdd})
xreset reset_in 0 0 vdd vdd reset sky130_fd_sc_hd__inv_2

xcontrol clk reset above0 above1 above2 above3 above4 nulling
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ arm0 arm1 arm2 arm3 arm4 run ready vdd 0 controller

* Comparator stand-ins
* Each slice has a fixed input offset and a reservoir error that the bench steps. The margin is the
* sense input less the trim level, (code - 16) 2.8 mV, which null lowers by half a step. Its sign is
* latched at the rising clock edge, 3 ns late, and driven in through a kit inverter.
.param step=2.8m
verror0 error0 0 pwl(0 -60m 700n -60m 1000n 3m)
verror1 error1 0 pwl(0 -60m 700n -60m 900n 30m 1300n -2m)
verror2 error2 0 pwl(0 -3m)
verror3 error3 0 pwl(0 0 1100n 0 1101n -3m 1150n -3m 1151n 0)
verror4 error4 0 pwl(0 5m 1000n 5m 1050n -2m)

bcode0 code0 0 v=(16*v(trim0_4)+8*v(trim0_3)+4*v(trim0_2)+2*v(trim0_1)+v(trim0_0))/{vdd}
bcode1 code1 0 v=(16*v(trim1_4)+8*v(trim1_3)+4*v(trim1_2)+2*v(trim1_1)+v(trim1_0))/{vdd}
bcode2 code2 0 v=(16*v(trim2_4)+8*v(trim2_3)+4*v(trim2_2)+2*v(trim2_1)+v(trim2_0))/{vdd}
bcode3 code3 0 v=(16*v(trim3_4)+8*v(trim3_3)+4*v(trim3_2)+2*v(trim3_1)+v(trim3_0))/{vdd}
bcode4 code4 0 v=(16*v(trim4_4)+8*v(trim4_3)+4*v(trim4_2)+2*v(trim4_1)+v(trim4_0))/{vdd}

bmargin0 margin0 0 v=39m+v(error0)*(1-v(nulling)/{vdd})-(v(code0)-16)*{step}+{step/2}*v(nulling)/{vdd}
bmargin1 margin1 0 v=-40m+v(error1)*(1-v(nulling)/{vdd})-(v(code1)-16)*{step}+{step/2}*v(nulling)/{vdd}
bmargin2 margin2 0 v=45m+v(error2)*(1-v(nulling)/{vdd})-(v(code2)-16)*{step}+{step/2}*v(nulling)/{vdd}
bmargin3 margin3 0 v=-1.5m+v(error3)*(1-v(nulling)/{vdd})-(v(code3)-16)*{step}+{step/2}*v(nulling)/{vdd}
bmargin4 margin4 0 v=10m+v(error4)*(1-v(nulling)/{vdd})-(v(code4)-16)*{step}+{step/2}*v(nulling)/{vdd}

asample [margin0 margin1 margin2 margin3 margin4] [d_want0 d_want1 d_want2 d_want3 d_want4] sample
.model sample adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
aclock [clk] [d_clk] clock_sense
.model clock_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
alatch0 d_want0 d_clk null null d_above0 d_below0 decision
alatch1 d_want1 d_clk null null d_above1 d_below1 decision
alatch2 d_want2 d_clk null null d_above2 d_below2 decision
alatch3 d_want3 d_clk null null d_above3 d_below3 decision
alatch4 d_want4 d_clk null null d_above4 d_below4 decision
.model decision d_dff clk_delay=3n set_delay=3n reset_delay=3n rise_delay=10p fall_delay=10p ic=0
adrive [d_below0 d_below1 d_below2 d_below3 d_below4] [below0 below1 below2 below3 below4] drive_level
.model drive_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
xabove0 below0 0 0 vdd vdd above0 sky130_fd_sc_hd__inv_2
xabove1 below1 0 0 vdd vdd above1 sky130_fd_sc_hd__inv_2
xabove2 below2 0 0 vdd vdd above2 sky130_fd_sc_hd__inv_2
xabove3 below3 0 0 vdd vdd above3 sky130_fd_sc_hd__inv_2
xabove4 below4 0 0 vdd vdd above4 sky130_fd_sc_hd__inv_2

* Next-stage loads: trim DAC gates, comparator and precharge inputs
cload_trim0_4 trim0_4 0 5f
cload_trim0_3 trim0_3 0 5f
cload_trim0_2 trim0_2 0 5f
cload_trim0_1 trim0_1 0 5f
cload_trim0_0 trim0_0 0 5f
cload_trim1_4 trim1_4 0 5f
cload_trim1_3 trim1_3 0 5f
cload_trim1_2 trim1_2 0 5f
cload_trim1_1 trim1_1 0 5f
cload_trim1_0 trim1_0 0 5f
cload_trim2_4 trim2_4 0 5f
cload_trim2_3 trim2_3 0 5f
cload_trim2_2 trim2_2 0 5f
cload_trim2_1 trim2_1 0 5f
cload_trim2_0 trim2_0 0 5f
cload_trim3_4 trim3_4 0 5f
cload_trim3_3 trim3_3 0 5f
cload_trim3_2 trim3_2 0 5f
cload_trim3_1 trim3_1 0 5f
cload_trim3_0 trim3_0 0 5f
cload_trim4_4 trim4_4 0 5f
cload_trim4_3 trim4_3 0 5f
cload_trim4_2 trim4_2 0 5f
cload_trim4_1 trim4_1 0 5f
cload_trim4_0 trim4_0 0 5f
cload_arm0 arm0 0 5f
cload_arm1 arm1 0 5f
cload_arm2 arm2 0 5f
cload_arm3 arm3 0 5f
cload_arm4 arm4 0 5f
cload_null nulling 0 50f
cload_run run 0 25f
cload_ready ready 0 5f

.tran 0.1n 1.45u

.save v(nulling) v(run) v(ready) v(reset) v(arm0) v(arm1) v(arm2) v(arm3) v(arm4)
+ v(code0) v(code1) v(code2) v(code3) v(code4)

* Reset with no clock edge yet
.meas tran null_in_reset_v find v(nulling) at=100n
.meas tran cosim_reset_code find v(code0) at=100n
.meas tran run_in_reset_v find v(run) at=100n

* Search
.meas tran reset_release when v(reset)={vdd/2} fall=1
.meas tran null_end when v(nulling)={vdd/2} fall=1
.meas tran null_cycles param='(null_end-reset_release)/25n'
.meas tran null_fall trig v(nulling) val={0.9*vdd} fall=1 targ v(nulling) val={0.1*vdd} fall=1
.meas tran null_fall_ps param='null_fall*1e12'
.meas tran cosim_code_slice0 find v(code0) at=700n
.meas tran cosim_code_slice1 find v(code1) at=700n
.meas tran cosim_code_slice2 find v(code2) at=700n
.meas tran cosim_code_slice3 find v(code3) at=700n
.meas tran cosim_code_slice4 find v(code4) at=700n

* Arming, bit s set where slice s got a pulse
.meas tran arm_peak0 max v(arm0) from=550n to=750n
.meas tran arm_peak1 max v(arm1) from=550n to=750n
.meas tran arm_peak2 max v(arm2) from=550n to=750n
.meas tran arm_peak3 max v(arm3) from=550n to=750n
.meas tran arm_peak4 max v(arm4) from=550n to=750n
.meas tran armed_mask param='1*(arm_peak0>vdd/2)+2*(arm_peak1>vdd/2)+4*(arm_peak2>vdd/2)+8*(arm_peak3>vdd/2)+16*(arm_peak4>vdd/2)'
.meas tran arm_width trig v(arm0) val={vdd/2} rise=1 targ v(arm0) val={vdd/2} fall=1
.meas tran arm_width_ns param='arm_width*1e9'

* Ready
.meas tran release when v(run)={vdd/2} rise=1
.meas tran ready_time when v(ready)={vdd/2} rise=1
.meas tran ready_cycle param='(ready_time-release)/25n'

.end
