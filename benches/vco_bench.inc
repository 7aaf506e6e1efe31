* vco core with its real loads, at the active operating point for pwr_start = 1, boost = 0 and bypass = 0
* pwr_start = 0 starts in power-down and raises PWR at 1 ns, and each deck sets tank_noise
.include periphery.inc

* controls through kit buffers
vpwr_in pwr_in 0 pwl(0 {pwr_start*vddd} 1n {pwr_start*vddd} 1.5n {vddd})
xpwr pwr_in 0 0 vddd vddd pwr sky130_fd_sc_hd__buf_2
vboost_in boost_in 0 {boost*vddd}
xboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
vbypass_in bypass_in 0 {bypass*vddd}
xbypass bypass_in 0 0 vddd vddd bypass sky130_fd_sc_hd__buf_2

* core, tank and its loads
xl tp tn vdd tank_inductor
xv tp tn sp sn c0 c1 c2 vt iref pwr boost bypass vbn vbc vdd 0 vco_core
xd tp tn det dref pwr vbn vdd 0 envelope_detector
xb sp sn lop lon pwr vbn vdd 0 lo_buffer
