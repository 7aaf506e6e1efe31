* tuning, codes 0 to 7 at both ends of VTUNE, from the active operating point
.include ../circuits/vco_core.spice
.include vco_bench.inc

.param code=0 vtune=0.2 vddd=1.8 tank_noise=0 pwr_start=1 boost=0 bypass=0

* a 0.1 pC kick across the tank starts the carrier, since the tank's noise only slows the run
ikick tn tp pulse(0 10m 1.0025n 10p 10p 10p 1)

.options klu
.tran 5p 32n 0 5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let run = 0
foreach c 0 1 2 3 4 5 6 7
  foreach t 0.2 1.6
    alterparam code=$c
    alterparam vtune=$t
    reset
    save v(tp) v(tn) v(sp) v(sn) v(vt) v(xv.xbank.gp) v(xv.xbank.gn) v(xv.xbank.s0p) v(xv.xbank.s0n) v(xv.xbank.s1p) v(xv.xbank.s1n) v(xv.xbank.s2p) v(xv.xbank.s2n) v(xv.xbank.on0) v(xv.xbank.on1) v(xv.xbank.on2) v(xv.xtail.vbf)
    tran 5p 32n 0 5p
    wrdata tuning_{$c}_{$t}.txt v(tp) v(tn) v(sp) v(sn) v(vt) v(xv.xbank.gp) v(xv.xbank.gn) v(xv.xbank.s0p) v(xv.xbank.s0n) v(xv.xbank.s1p) v(xv.xbank.s1n) v(xv.xbank.s2p) v(xv.xbank.s2n) v(xv.xbank.on0) v(xv.xbank.on1) v(xv.xbank.on2) v(xv.xtail.vbf)
    let run = run + 1
  end
end
print run
.endc
.end
