* mismatch, code 3 at mid VTUNE, one sample a run
.include ../circuits/vco_core.spice
.include vco_bench.inc

.param code=3 vtune=0.9 vddd=1.8 tank_noise=0 pwr_start=1 boost=0 bypass=0
ikick tn tp pulse(0 10m 1.0025n 10p 10p 10p 1)

.options klu
.tran 5p 40n 0 5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(tp) v(tn)
run
wrdata mismatch.txt v(tp) v(tn)
.endc
.end
