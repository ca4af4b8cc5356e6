* comparator_pmos at VREFN, 1 mV of either sign
* comparator refs, 1 kOhm with local decoupling
rrn vrefn_s ref_n 1k
xcrn ref_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* reservoirs held 1 mV off the ref through 100 kOhm
vnp_src np_s 0 {vrefn+1m}
rnp np_s sense_np 100k
xres_np sense_np 0 reservoir c=50e-12
vnm_src nm_s 0 {vrefn-1m}
rnm nm_s sense_nm 100k
xres_nm sense_nm 0 reservoir c=50e-12

* devices under test
xp_p clk sense_np ref_n low high first first first first vrefp_in vrefn_in coarse_p coarse_n ab_pp rd_pp vdd 0 comparator_pmos
xp_m clk sense_nm ref_n low second low low low low vrefp_in vrefn_in coarse_p coarse_n ab_pm rd_pm vdd 0 comparator_pmos

* loads: controller inverter on above, phase generator on ready
xl3 ab_pp 0 0 vdd vdd ab_pp_b sky130_fd_sc_hd__inv_2
xl4 ab_pm 0 0 vdd vdd ab_pm_b sky130_fd_sc_hd__inv_2
xl7 rd_pp 0 0 vdd vdd rd_pp_b sky130_fd_sc_hd__inv_2
xl8 rd_pm 0 0 vdd vdd rd_pm_b sky130_fd_sc_hd__inv_2
cl3 ab_pp 0 5f
cl4 ab_pm 0 5f
cl7 rd_pp 0 5f
cl8 rd_pm 0 5f
