* Okerep split-reference buffer, five slices and the sub-DAC select

.subckt okerep clk amp fine up_p down_p up_n down_n dac_p dac_n
+ vrefp_in vrefn_in vrefcm_in nulling run arm0 arm1 arm2 arm3 arm4
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ above0 above1 above2 above3 above4
+ vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm vdd vss

* vrefp_dirty, sources only
xcmp0 clk vrefp_dirty vrefp_in nulling trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 vrefp_in vrefn_in vrefp_dirty vrefn_dirty above0 ready0 vdd vss comparator_nmos
xphase0 clk ready0 run prepare0 connect0 kick0 vdd vss phase_generator
xcell0 vrefp_dirty above0 prepare0 connect0 kick0 vdd vss packet_source
xres0 vrefp_dirty vss reservoir c=50e-12
xpre0 arm0 above0 nulling vrefp_dirty vdd vss precharge r=16e3

* vrefp_clean
xcmp1 clk vrefp_clean vrefp_in nulling trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 vrefp_in vrefn_in vrefp_dirty vrefn_dirty above1 ready1 vdd vss comparator_nmos
xphase1 clk ready1 run prepare1 connect1 kick1 vdd vss phase_generator
xcell1 vrefp_clean above1 prepare1 connect1 kick1 vdd vss packet_cell
xres1 vrefp_clean vss reservoir c=200e-12
xpre1 arm1 above1 nulling vrefp_clean vdd vss precharge r=4e3

* vrefn_dirty, sinks only
xcmp2 clk vrefn_dirty vrefn_in nulling trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 vrefp_in vrefn_in vrefp_dirty vrefn_dirty above2 ready2 vdd vss comparator_pmos
xphase2 clk ready2 run prepare2 connect2 kick2 vdd vss phase_generator
xcell2 vrefn_dirty above2 prepare2 connect2 kick2 vdd vss packet_sink
xres2 vrefn_dirty vss reservoir c=50e-12
xpre2 arm2 above2 nulling vrefn_dirty vdd vss precharge r=40e3

* vrefn_clean
xcmp3 clk vrefn_clean vrefn_in nulling trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 vrefp_in vrefn_in vrefp_dirty vrefn_dirty above3 ready3 vdd vss comparator_pmos
xphase3 clk ready3 run prepare3 connect3 kick3 vdd vss phase_generator
xcell3 vrefn_clean above3 prepare3 connect3 kick3 vdd vss packet_cell
xres3 vrefn_clean vss reservoir c=200e-12
xpre3 arm3 above3 nulling vrefn_clean vdd vss precharge r=10e3

* vrefcm, one clean replica
xcmp4 clk vrefcm vrefcm_in nulling trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 vrefp_in vrefn_in vrefp_dirty vrefn_dirty above4 ready4 vdd vss comparator_nmos
xphase4 clk ready4 run prepare4 connect4 kick4 vdd vss phase_generator
xcell4 vrefcm above4 prepare4 connect4 kick4 vdd vss packet_cell
xres4 vrefcm vss reservoir c=100e-12
xpre4 arm4 above4 nulling vrefcm vdd vss precharge r=12.5e3

* sub-DAC select, one side each
xselp up_p down_p amp fine vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm dac_p vdd vss load_select
xseln up_n down_n amp fine vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm dac_n vdd vss load_select
.ends okerep
