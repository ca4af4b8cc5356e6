Precharge current, clear time and power-up clear by nulling

* supplies
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}

* controls through kit inverters, each source is the complement
varm arm_src 0 pulse({vdd} 0 5n 0.2n 0.2n 24.6n 1u)
xarm arm_src 0 0 vddb vddb arm sky130_fd_sc_hd__inv_2
vabove above_src 0 pulse({vdd} 0 60n 0.2n 0.2n 1u 2u)
xabove above_src 0 0 vddb vddb above sky130_fd_sc_hd__inv_2
vnull null_src 0 pulse({vdd} 0 60n 0.2n 0.2n 1u 2u)
xnull null_src 0 0 vddb vddb nulling sky130_fd_sc_hd__inv_2
vidle idle_src 0 {vdd}
xidle idle_src 0 0 vddb vddb idle sky130_fd_sc_hd__inv_2

* armed for one cycle, then cleared by above; reservoir held at 0 V
xset arm above idle res_set vdd 0 precharge r=4e3
vset res_set 0 0

* powered up set, then cleared by nulling alone
xnull arm_none idle nulling res_null vdd 0 precharge r=4e3
varmnone arm_none 0 0
vnullres res_null 0 0
.ic v(xnull.on)={vdd} v(xnull.on_b)=0

.tran 20p 100n

.control
save vdd i(vset) i(vnullres) v(above) v(nulling)
run
meas tran i_on avg i(vset) from=40n to=55n
meas tran t_above when v(above)=0.9 rise=1
let i_off = i_on/10
meas tran t_off when i(vset)=i_off cross=1 from=58n
let precharge_current_ua = i_on*1e6
let clear_ns = (t_off-t_above)*1e9
meas tran i_null_before avg i(vnullres) from=20n to=55n
meas tran i_null_after avg i(vnullres) from=80n to=100n
let null_clear_ok = (i_null_before gt 0.5*i_on) * (i_null_after lt 0.001*i_on)
echo "precharge_current_ua = $&precharge_current_ua"
echo "clear_ns = $&clear_ns"
echo "null_clear_ok = $&null_clear_ok"
.endc
.end
