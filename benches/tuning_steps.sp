* fine-tune gain, codes 0 and 7 over VTUNE in 0.1 V steps, from the active operating point
.include ../circuits/vco_core.spice
.include vco_bench.inc

.param code=0 vtune=0.2 vddd=1.8 tank_noise=0 pwr_start=1 boost=0 bypass=0

* a 0.1 pC kick across the tank starts the carrier, as in the tuning bench
ikick tn tp pulse(0 10m 1.0025n 10p 10p 10p 1)

.options klu
.tran 5p 32n 0 5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let run = 0
foreach c 0 7
  foreach t 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
    alterparam code=$c
    alterparam vtune=$t
    reset
    save v(tp) v(tn) v(xv.xbank.gp)
    tran 5p 32n 0 5p
    wrdata steps_{$c}_{$t}.txt v(tp) v(tn) v(xv.xbank.gp)
    let run = run + 1
  end
end
print run
.endc
.end
