* vco core with its real loads at the active operating point: PWR high, BOOST low, the filter bypass open
.include periphery.inc
.param tank_noise=1

* static controls through kit buffers
vpwr_in pwr_in 0 {vddd}
xpwr pwr_in 0 0 vddd vddd pwr sky130_fd_sc_hd__buf_2
vboost_in boost_in 0 0
xboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
vbypass_in bypass_in 0 0
xbypass bypass_in 0 0 vddd vddd bypass sky130_fd_sc_hd__buf_2

* core, tank and its loads
xl tp tn vdd tank_inductor
xv tp tn sp sn c0 c1 c2 vt iref pwr boost bypass vbn vbc vdd 0 vco_core
xd tp tn det dref pwr vbn vdd 0 envelope_detector
xb sp sn lop lon pwr vbn vdd 0 lo_buffer
