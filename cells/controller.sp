* Offset-null controller, okerep_control as XSPICE gates

* The null output is the port nulling, because ngspice leaves a subcircuit port named null
* unconnected.

.include $ROOT/build/okerep_control_gates.sp

.subckt controller clk reset above0 above1 above2 above3 above4 nulling
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ arm0 arm1 arm2 arm3 arm4 run ready vdd vss

* Input thresholds
* One threshold, so a slow edge gives one clean event and never an unknown state. The gates
* roll back with a rejected analog step, so the delay need not cover the largest step.
asense [%vd(clk vss) %vd(reset vss) %vd(above0 vss) %vd(above1 vss)
+ %vd(above2 vss) %vd(above3 vss) %vd(above4 vss)]
+ [d_clk d_reset d_above0 d_above1 d_above2 d_above3 d_above4] sense
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* Logic (build/okerep_control_gates.sp, from rtl/write_xspice.py)
xlogic d_clk d_reset d_above0 d_above1 d_above2 d_above3 d_above4
+ d_null d_trim0_0 d_trim0_1 d_trim0_2 d_trim0_3 d_trim0_4 d_trim1_0 d_trim1_1
+ d_trim1_2 d_trim1_3 d_trim1_4 d_trim2_0 d_trim2_1 d_trim2_2 d_trim2_3 d_trim2_4
+ d_trim3_0 d_trim3_1 d_trim3_2 d_trim3_3 d_trim3_4 d_trim4_0 d_trim4_1 d_trim4_2
+ d_trim4_3 d_trim4_4 d_arm0 d_arm1 d_arm2 d_arm3 d_arm4 d_run
+ d_ready okerep_control_gates

* Rail levels for the output inverters, inverted on the way in
alevel [~d_null ~d_arm0 ~d_arm1 ~d_arm2 ~d_arm3 ~d_arm4
+ ~d_run ~d_ready ~d_trim0_4 ~d_trim0_3 ~d_trim0_2 ~d_trim0_1
+ ~d_trim0_0 ~d_trim1_4 ~d_trim1_3 ~d_trim1_2 ~d_trim1_1 ~d_trim1_0
+ ~d_trim2_4 ~d_trim2_3 ~d_trim2_2 ~d_trim2_1 ~d_trim2_0 ~d_trim3_4
+ ~d_trim3_3 ~d_trim3_2 ~d_trim3_1 ~d_trim3_0 ~d_trim4_4 ~d_trim4_3
+ ~d_trim4_2 ~d_trim4_1 ~d_trim4_0]
+ [%vd(g_null vss) %vd(g_arm0 vss) %vd(g_arm1 vss) %vd(g_arm2 vss) %vd(g_arm3 vss) %vd(g_arm4 vss)
+ %vd(g_run vss) %vd(g_ready vss) %vd(g_trim0_4 vss) %vd(g_trim0_3 vss) %vd(g_trim0_2 vss) %vd(g_trim0_1 vss)
+ %vd(g_trim0_0 vss) %vd(g_trim1_4 vss) %vd(g_trim1_3 vss) %vd(g_trim1_2 vss) %vd(g_trim1_1 vss) %vd(g_trim1_0 vss)
+ %vd(g_trim2_4 vss) %vd(g_trim2_3 vss) %vd(g_trim2_2 vss) %vd(g_trim2_1 vss) %vd(g_trim2_0 vss) %vd(g_trim3_4 vss)
+ %vd(g_trim3_3 vss) %vd(g_trim3_2 vss) %vd(g_trim3_1 vss) %vd(g_trim3_0 vss) %vd(g_trim4_4 vss) %vd(g_trim4_3 vss)
+ %vd(g_trim4_2 vss) %vd(g_trim4_1 vss) %vd(g_trim4_0 vss)] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* Output drivers
* inv_2 drives the 110 fF null line (wire and bench load) with a 0.34 ns fall at tt.
xdrive_null g_null vss vss vdd vdd nulling sky130_fd_sc_hd__inv_2
xdrive_arm0 g_arm0 vss vss vdd vdd arm0 sky130_fd_sc_hd__inv_1
xdrive_arm1 g_arm1 vss vss vdd vdd arm1 sky130_fd_sc_hd__inv_1
xdrive_arm2 g_arm2 vss vss vdd vdd arm2 sky130_fd_sc_hd__inv_1
xdrive_arm3 g_arm3 vss vss vdd vdd arm3 sky130_fd_sc_hd__inv_1
xdrive_arm4 g_arm4 vss vss vdd vdd arm4 sky130_fd_sc_hd__inv_1
xdrive_run g_run vss vss vdd vdd run sky130_fd_sc_hd__inv_2
xdrive_ready g_ready vss vss vdd vdd ready sky130_fd_sc_hd__inv_2
xdrive_trim0_4 g_trim0_4 vss vss vdd vdd trim0_4 sky130_fd_sc_hd__inv_1
xdrive_trim0_3 g_trim0_3 vss vss vdd vdd trim0_3 sky130_fd_sc_hd__inv_1
xdrive_trim0_2 g_trim0_2 vss vss vdd vdd trim0_2 sky130_fd_sc_hd__inv_1
xdrive_trim0_1 g_trim0_1 vss vss vdd vdd trim0_1 sky130_fd_sc_hd__inv_1
xdrive_trim0_0 g_trim0_0 vss vss vdd vdd trim0_0 sky130_fd_sc_hd__inv_1
xdrive_trim1_4 g_trim1_4 vss vss vdd vdd trim1_4 sky130_fd_sc_hd__inv_1
xdrive_trim1_3 g_trim1_3 vss vss vdd vdd trim1_3 sky130_fd_sc_hd__inv_1
xdrive_trim1_2 g_trim1_2 vss vss vdd vdd trim1_2 sky130_fd_sc_hd__inv_1
xdrive_trim1_1 g_trim1_1 vss vss vdd vdd trim1_1 sky130_fd_sc_hd__inv_1
xdrive_trim1_0 g_trim1_0 vss vss vdd vdd trim1_0 sky130_fd_sc_hd__inv_1
xdrive_trim2_4 g_trim2_4 vss vss vdd vdd trim2_4 sky130_fd_sc_hd__inv_1
xdrive_trim2_3 g_trim2_3 vss vss vdd vdd trim2_3 sky130_fd_sc_hd__inv_1
xdrive_trim2_2 g_trim2_2 vss vss vdd vdd trim2_2 sky130_fd_sc_hd__inv_1
xdrive_trim2_1 g_trim2_1 vss vss vdd vdd trim2_1 sky130_fd_sc_hd__inv_1
xdrive_trim2_0 g_trim2_0 vss vss vdd vdd trim2_0 sky130_fd_sc_hd__inv_1
xdrive_trim3_4 g_trim3_4 vss vss vdd vdd trim3_4 sky130_fd_sc_hd__inv_1
xdrive_trim3_3 g_trim3_3 vss vss vdd vdd trim3_3 sky130_fd_sc_hd__inv_1
xdrive_trim3_2 g_trim3_2 vss vss vdd vdd trim3_2 sky130_fd_sc_hd__inv_1
xdrive_trim3_1 g_trim3_1 vss vss vdd vdd trim3_1 sky130_fd_sc_hd__inv_1
xdrive_trim3_0 g_trim3_0 vss vss vdd vdd trim3_0 sky130_fd_sc_hd__inv_1
xdrive_trim4_4 g_trim4_4 vss vss vdd vdd trim4_4 sky130_fd_sc_hd__inv_1
xdrive_trim4_3 g_trim4_3 vss vss vdd vdd trim4_3 sky130_fd_sc_hd__inv_1
xdrive_trim4_2 g_trim4_2 vss vss vdd vdd trim4_2 sky130_fd_sc_hd__inv_1
xdrive_trim4_1 g_trim4_1 vss vss vdd vdd trim4_1 sky130_fd_sc_hd__inv_1
xdrive_trim4_0 g_trim4_0 vss vss vdd vdd trim4_0 sky130_fd_sc_hd__inv_1

* Wire loads
cwire_null nulling vss 60f  $ five comparators and five precharge cells
cwire_run run vss 50f  $ five phase generators
cwire_ready ready vss 10f
cwire_arm0 arm0 vss 15f  $ to one precharge cell
cwire_arm1 arm1 vss 15f  $ to one precharge cell
cwire_arm2 arm2 vss 15f  $ to one precharge cell
cwire_arm3 arm3 vss 15f  $ to one precharge cell
cwire_arm4 arm4 vss 15f  $ to one precharge cell
cwire_trim0_4 trim0_4 vss 15f  $ to one comparator's trim DAC
cwire_trim0_3 trim0_3 vss 15f  $ to one comparator's trim DAC
cwire_trim0_2 trim0_2 vss 15f  $ to one comparator's trim DAC
cwire_trim0_1 trim0_1 vss 15f  $ to one comparator's trim DAC
cwire_trim0_0 trim0_0 vss 15f  $ to one comparator's trim DAC
cwire_trim1_4 trim1_4 vss 15f  $ to one comparator's trim DAC
cwire_trim1_3 trim1_3 vss 15f  $ to one comparator's trim DAC
cwire_trim1_2 trim1_2 vss 15f  $ to one comparator's trim DAC
cwire_trim1_1 trim1_1 vss 15f  $ to one comparator's trim DAC
cwire_trim1_0 trim1_0 vss 15f  $ to one comparator's trim DAC
cwire_trim2_4 trim2_4 vss 15f  $ to one comparator's trim DAC
cwire_trim2_3 trim2_3 vss 15f  $ to one comparator's trim DAC
cwire_trim2_2 trim2_2 vss 15f  $ to one comparator's trim DAC
cwire_trim2_1 trim2_1 vss 15f  $ to one comparator's trim DAC
cwire_trim2_0 trim2_0 vss 15f  $ to one comparator's trim DAC
cwire_trim3_4 trim3_4 vss 15f  $ to one comparator's trim DAC
cwire_trim3_3 trim3_3 vss 15f  $ to one comparator's trim DAC
cwire_trim3_2 trim3_2 vss 15f  $ to one comparator's trim DAC
cwire_trim3_1 trim3_1 vss 15f  $ to one comparator's trim DAC
cwire_trim3_0 trim3_0 vss 15f  $ to one comparator's trim DAC
cwire_trim4_4 trim4_4 vss 15f  $ to one comparator's trim DAC
cwire_trim4_3 trim4_3 vss 15f  $ to one comparator's trim DAC
cwire_trim4_2 trim4_2 vss 15f  $ to one comparator's trim DAC
cwire_trim4_1 trim4_1 vss 15f  $ to one comparator's trim DAC
cwire_trim4_0 trim4_0 vss 15f  $ to one comparator's trim DAC
.ends controller
