* startup, the analog blocks with BOOST held low, from the tank's own noise
.include vco_bench.inc

* code 0 at the low end of VTUNE has the largest tank loss
.param code=0 vtune=0.2 vddd=1.8

.tran 10p 60n 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(pwr)
run
wrdata startup.txt v(tp) v(tn) v(pwr)
.endc
.end
