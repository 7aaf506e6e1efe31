* band edge, the carrier's lowest frequency: code 0 at the low end of VTUNE, from the active operating point
.include ../circuits/vco_core.spice
.include vco_bench.inc

.param code=0 vtune=0.2 vddd=1.8 tank_noise=0 pwr_start=1 boost=0 bypass=0

* the first point of the tuning bench alone, with the same kick, step and window
ikick tn tp pulse(0 10m 1.0025n 10p 10p 10p 1)

.options klu
.tran 5p 32n 0 5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(tp) v(tn)
run
wrdata band_edge.txt v(tp) v(tn)
.endc
.end
