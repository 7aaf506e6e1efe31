* wakeup, whole macro with the sequencer: active, power-down, then the measured wake-up
.include macro_bench.inc

.param code=0 vtune=0.2 vddd=1.8 vdd=1.8
* first wake-up at 5 ns, power-down at 170 ns, measured wake-up at 215 ns plus the phase
* the clock rises at 5 ns + k 25 ns, so a phase of 0.3 ns puts EN just after a rising edge
.param clk_delay=5n en_phase=0.3n
.param t_en2={215n+en_phase}
ven en_in 0 pwl(0 0 5n 0 5.3n {vddd} 170n {vddd} 170.3n 0 {t_en2} 0 {t_en2+0.3n} {vddd})

.tran 10p 420n 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(xdut.clk_g) v(xdut.tank_p) v(xdut.tank_n) v(lop) v(lon) v(en) v(ready) v(xdut.trip) v(xdut.boost) v(xdut.strobe_en) v(xdut.vbn) v(xdut.det) v(xdut.dref) i(vpin_vdd) i(vpin_vddd) i(vpin_iref) v(vdd) v(vddd)
run
wrdata wakeup.txt v(xdut.clk_g) v(xdut.tank_p) v(xdut.tank_n) v(lop) v(lon) v(en) v(ready) v(xdut.trip) v(xdut.boost) v(xdut.strobe_en) v(xdut.vbn) v(xdut.det) v(xdut.dref) i(vpin_vdd) i(vpin_vddd) i(vpin_iref) v(vdd) v(vddd)
.endc
.end
