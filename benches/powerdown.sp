* powerdown, whole macro after a wake-up, EN low with CLK_REF running
.include ../circuits/vco_core.spice
.include ../circuits/amecolpitts.spice
.include ../rtl/sequencer_cosim.spice
.include macro_bench.inc

.param code=0 vtune=0.2 vddd=1.8 vdd=1.8 tank_noise=1
.param clk_delay=5n
ven en_in 0 pwl(0 0 5n 0 5.3n {vddd} 120n {vddd} 120.3n 0)

.options klu
.tran 20p 290n 0 20p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(en) v(xdut.trip) v(ready) v(xdut.pwr) v(xdut.clk_g) i(vpin_vdd) i(vpin_vddd) i(vpin_iref) v(vdd) v(vddd)
run
wrdata powerdown.txt v(en) v(xdut.trip) v(ready) v(xdut.pwr) v(xdut.clk_g) i(vpin_vdd) i(vpin_vddd) i(vpin_iref) v(vdd) v(vddd)
.endc
.end
