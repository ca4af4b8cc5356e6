Gate netlist of okerep_control against fixed-offset comparators, digital only

.include $ROOT/build/okerep_control_gates.sp

.param vdd=1.8
.param step=2.8m

* Clock from 50 ns; reset from the start, released 2 ns after a rising edge and raised again mid-run
vclock clock 0 pulse(0 {vdd} 50n 10p 10p 12.49n 25n)
vreset reset 0 pwl(0 {vdd} 77n {vdd} 77.01n 0 852n 0 852.01n {vdd} 902n {vdd} 902.01n 0)
abridge [clock reset] [d_clk d_reset] threshold
.model threshold adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

xlogic d_clk d_reset d_above0 d_above1 d_above2 d_above3 d_above4
+ d_null d_trim0_0 d_trim0_1 d_trim0_2 d_trim0_3 d_trim0_4 d_trim1_0 d_trim1_1
+ d_trim1_2 d_trim1_3 d_trim1_4 d_trim2_0 d_trim2_1 d_trim2_2 d_trim2_3 d_trim2_4
+ d_trim3_0 d_trim3_1 d_trim3_2 d_trim3_3 d_trim3_4 d_trim4_0 d_trim4_1 d_trim4_2
+ d_trim4_3 d_trim4_4 d_arm0 d_arm1 d_arm2 d_arm3 d_arm4 d_run
+ d_ready okerep_control_gates

* Codes and null as levels
alevel [d_null d_trim0_0 d_trim0_1 d_trim0_2 d_trim0_3 d_trim0_4 d_trim1_0 d_trim1_1
+ d_trim1_2 d_trim1_3 d_trim1_4 d_trim2_0 d_trim2_1 d_trim2_2 d_trim2_3 d_trim2_4
+ d_trim3_0 d_trim3_1 d_trim3_2 d_trim3_3 d_trim3_4 d_trim4_0 d_trim4_1 d_trim4_2
+ d_trim4_3 d_trim4_4]
+ [nulling t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4
+ t3_0 t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

bcode0 code0 0 v=(16*v(t0_4)+8*v(t0_3)+4*v(t0_2)+2*v(t0_1)+v(t0_0))/{vdd}
bcode1 code1 0 v=(16*v(t1_4)+8*v(t1_3)+4*v(t1_2)+2*v(t1_1)+v(t1_0))/{vdd}
bcode2 code2 0 v=(16*v(t2_4)+8*v(t2_3)+4*v(t2_2)+2*v(t2_1)+v(t2_0))/{vdd}
bcode3 code3 0 v=(16*v(t3_4)+8*v(t3_3)+4*v(t3_2)+2*v(t3_1)+v(t3_0))/{vdd}
bcode4 code4 0 v=(16*v(t4_4)+8*v(t4_3)+4*v(t4_2)+2*v(t4_1)+v(t4_0))/{vdd}

* Drift after the null, stepped between clock edges
vdrift0 drift0 0 pwl(0 -30m 490n -30m 490.01n 10m)
vdrift1 drift1 0 pwl(0 10m 590n 10m 590.01n -10m 690n -10m 690.01n 10m)
vdrift2 drift2 0 pwl(0 -30m 490n -30m 490.01n -10m 565n -10m 565.01n 10m)
vdrift3 drift3 0 pwl(0 -10m 540n -10m 540.01n 10m 640n 10m 640.01n -10m)
vdrift4 drift4 0 pwl(0 10m 715n 10m 715.01n -10m)

* Single wrong votes, 1 V for 10 ns around a rising edge
vflip0 flip0 0 pwl(0 0 95n 0 95.01n 1 105n 1 105.01n 0 995n 0 995.01n 1 1005n 1 1005.01n 0)
vflip1 flip1 0 pwl(0 0 145n 0 145.01n 1 155n 1 155.01n 0 945n 0 945.01n 1 955n 1 955.01n 0)
vflip2 flip2 0 pwl(0 0 195n 0 195.01n 1 205n 1 205.01n 0 1020n 0 1020.01n 1 1030n 1 1030.01n 0)
vflip3 flip3 0 pwl(0 0 270n 0 270.01n 1 280n 1 280.01n 0 345n 0 345.01n 1 355n 1 355.01n 0)
vflip4 flip4 0 pwl(0 0 370n 0 370.01n 1 380n 1 380.01n 0 395n 0 395.01n 1 405n 1 405.01n 0)

* Comparators: offset less the trim threshold, which null lowers by half a step
bmargin0 margin0 0 v=(1-2*v(flip0))*(39m-(v(code0)-16)*{step}+v(nulling)/{vdd}*{step/2}+(1-v(nulling)/{vdd})*v(drift0))
bmargin1 margin1 0 v=(1-2*v(flip1))*(-40m-(v(code1)-16)*{step}+v(nulling)/{vdd}*{step/2}+(1-v(nulling)/{vdd})*v(drift1))
bmargin2 margin2 0 v=(1-2*v(flip2))*(45m-(v(code2)-16)*{step}+v(nulling)/{vdd}*{step/2}+(1-v(nulling)/{vdd})*v(drift2))
bmargin3 margin3 0 v=(1-2*v(flip3))*(-12m-(v(code3)-16)*{step}+v(nulling)/{vdd}*{step/2}+(1-v(nulling)/{vdd})*v(drift3))
bmargin4 margin4 0 v=(1-2*v(flip4))*(3m-(v(code4)-16)*{step}+v(nulling)/{vdd}*{step/2}+(1-v(nulling)/{vdd})*v(drift4))

* Decisions latched at the rising edge, 3 ns late
asign [margin0 margin1 margin2 margin3 margin4] [d_want0 d_want1 d_want2 d_want3 d_want4] sign
.model sign adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
adecide0 d_want0 d_clk null null d_above0 null decision
adecide1 d_want1 d_clk null null d_above1 null decision
adecide2 d_want2 d_clk null null d_above2 null decision
adecide3 d_want3 d_clk null null d_above3 null decision
adecide4 d_want4 d_clk null null d_above4 null decision
.model decision d_dff clk_delay=3n rise_delay=10p fall_delay=10p ic=0

.control
set num_threads=1
tran 1n 1400n
eprvcd d_null d_trim0_4 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0 d_trim1_4 d_trim1_3 d_trim1_2
+ d_trim1_1 d_trim1_0 d_trim2_4 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0 d_trim3_4 d_trim3_3
+ d_trim3_2 d_trim3_1 d_trim3_0 d_trim4_4 d_trim4_3 d_trim4_2 d_trim4_1 d_trim4_0
+ d_arm4 d_arm3 d_arm2 d_arm1 d_arm0 d_run d_ready > gates.vcd
quit
.endc

.end
