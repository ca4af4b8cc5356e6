* comparator_nmos at VREFP, 1 mV of either sign
* comparator refs, 1 kOhm with local decoupling
rrp vrefp_s ref_p 1k
xcrp ref_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* reservoirs held 1 mV off the ref through 100 kOhm
vsp_src sp_s 0 {vrefp+1m}
rsp sp_s sense_pp 100k
xres_pp sense_pp 0 reservoir c=50e-12
vsm_src sm_s 0 {vrefp-1m}
rsm sm_s sense_pm 100k
xres_pm sense_pm 0 reservoir c=50e-12

* devices under test
xn_p clk sense_pp ref_p low high first first first first vrefp_in vrefn_in coarse_p coarse_n ab_np rd_np vdd 0 comparator_nmos
xn_m clk sense_pm ref_p low second low low low low vrefp_in vrefn_in coarse_p coarse_n ab_nm rd_nm vdd 0 comparator_nmos

* loads: controller inverter on above, phase generator on ready
xl1 ab_np 0 0 vdd vdd ab_np_b sky130_fd_sc_hd__inv_2
xl2 ab_nm 0 0 vdd vdd ab_nm_b sky130_fd_sc_hd__inv_2
xl5 rd_np 0 0 vdd vdd rd_np_b sky130_fd_sc_hd__inv_2
xl6 rd_nm 0 0 vdd vdd rd_nm_b sky130_fd_sc_hd__inv_2
cl1 ab_np 0 5f
cl2 ab_nm 0 5f
cl5 rd_np 0 5f
cl6 rd_nm 0 5f
