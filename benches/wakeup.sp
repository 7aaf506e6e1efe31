* wakeup, whole macro with the sequencer: a first wake-up from power-down, then one after a short sleep
.include ../circuits/vco_core.spice
.include ../circuits/amecolpitts.spice
.include ../rtl/sequencer_cosim.spice
.include macro_bench.inc

.param code=0 vtune=0.2 vddd=1.8 vdd=1.8 tank_noise=1
* CLK_REF rises at 5 ns + k 25 ns, and EN comes en_phase after a rising edge, 19.05 ns, the phase of the latest
* READY in the phase sweep (doc/wakeup_phase_sweep.txt); at 0.3 ns the envelope settles 0.7 ns later than here, at tt
.param clk_delay=5n en_phase=19.05n
* READY of the first wake-up comes on the rising edge at 105 ns (130 ns at ss_cold), and the post script reads the
* 20 ns before t_off, so a READY one edge later stops the run with an error; the sleep stays 69 ns
.param t_en1={5n+en_phase} t_off=155n t_en2={205n+en_phase}
ven en_in 0 pwl(0 0 {t_en1} 0 {t_en1+0.3n} {vddd} {t_off} {vddd} {t_off+0.3n} 0 {t_en2} 0 {t_en2+0.3n} {vddd})

* signoff renames a probed node of the extracted core (xtail.vbf to xtail_vbf) only below a core placed in the
* deck itself, and here the core sits inside the macro, so the probe sums both names and holds the absent one at 0 V
rvbf_schematic xdut.xvco.xtail.vbf 0 1e12
rvbf_extracted xdut.xvco.xtail_vbf 0 1e12
bvbf vbf_probe 0 v=v(xdut.xvco.xtail.vbf)+v(xdut.xvco.xtail_vbf)

.options klu
* the figures are times and amplitudes, which 20 ps steps resolve, the carrier's frequency is read elsewhere
.tran 20p 355n 0 20p
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(xdut.clk_g) v(xdut.tank_p) v(xdut.tank_n) v(lop) v(lon) v(en) v(ready) v(xdut.trip) v(xdut.boost) v(xdut.bypass) v(xdut.strobe_en) v(xdut.vbn) v(xdut.vbc) v(vbf_probe) v(xdut.det) v(xdut.dref) i(vpin_vdd) i(vpin_vddd) i(vpin_iref) v(vdd) v(vddd)
run
wrdata wakeup.txt v(xdut.clk_g) v(xdut.tank_p) v(xdut.tank_n) v(lop) v(lon) v(en) v(ready) v(xdut.trip) v(xdut.boost) v(xdut.bypass) v(xdut.strobe_en) v(xdut.vbn) v(xdut.vbc) v(vbf_probe) v(xdut.det) v(xdut.dref) i(vpin_vdd) i(vpin_vddd) i(vpin_iref) v(vdd) v(vddd)
.endc
.end
