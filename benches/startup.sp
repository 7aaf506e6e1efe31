* startup, the analog blocks from power-down with BOOST held low, then held high, from the tank's own noise
.include ../circuits/vco_core.spice
.include vco_bench.inc

* code 0 at the low end of VTUNE has the largest tank loss, the bypass is closed as while waking
.param code=0 vtune=0.2 vddd=1.8 tank_noise=1 pwr_start=0 boost=0 bypass=1

.options klu
.tran 10p 60n 0 10p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
foreach level 0 1
  alterparam boost=$level
  reset
  save v(tp) v(tn) v(pwr) v(vbn) v(vbc) v(xv.xtail.vbf) i(vpin_vdd) i(vpin_vddd) i(vpin_iref)
  tran 10p 60n 0 10p
  wrdata startup_{$level}.txt v(tp) v(tn) v(pwr) v(vbn) v(vbc) v(xv.xtail.vbf) i(vpin_vdd) i(vpin_vddd) i(vpin_iref)
end
.endc
.end
