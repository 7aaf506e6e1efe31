Sequencer co-simulation on kit cells
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/rtl/sequencer_cosim.spice

.param vdd=1.8 vddd=1.8
.param period=25n clk_delay=5n edge=0.5n
.param t_en=20n t_trip=34n t_off=220n

* supplies
vvddd vddd_src 0 {vdd}
rvddd vddd_src vddd 0.2

* enable through a kit buffer
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+edge} {vdd} {t_off} {vdd} {t_off+edge} 0)
xen en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* reference clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {clk_delay} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 50

* trip rises before strobe_en, so only a strobe may let it through
vtrip trip 0 pwl(0 0 {t_trip} 0 {t_trip+edge} {vdd})

xlogic en clk trip pwr boost strobe_en clk_run ready bypass vddd 0 sequencer_logic

.tran 20p 300n

.meas tran en_rise when v(en)={vdd/2} rise=1
.meas tran en_fall when v(en)={vdd/2} fall=1
.meas tran pwr_rise when v(pwr)={vdd/2} rise=1
.meas tran pwr_fall when v(pwr)={vdd/2} fall=1
.meas tran boost_rise when v(boost)={vdd/2} rise=1
.meas tran boost_fall when v(boost)={vdd/2} fall=1
.meas tran strobe_en_rise when v(strobe_en)={vdd/2} rise=1
.meas tran strobe_en_fall when v(strobe_en)={vdd/2} fall=1
.meas tran clk_run_fall when v(clk_run)={vdd/2} fall=1
.meas tran ready_rise when v(ready)={vdd/2} rise=1
.meas tran ready_fall when v(ready)={vdd/2} fall=1
.meas tran bypass_fall when v(bypass)={vdd/2} fall=1
.meas tran bypass_rise when v(bypass)={vdd/2} rise=1 td={t_en}
.meas tran idle_before max par('v(pwr)+v(boost)+v(strobe_en)+v(clk_run)+v(ready)') from=1n to={t_en}
.meas tran idle_after max par('v(pwr)+v(boost)+v(strobe_en)+v(clk_run)+v(ready)') from={t_off+2n} to=300n
.meas tran bypass_idle_before min v(bypass) from=1n to={t_en}
.meas tran bypass_idle_after min v(bypass) from={t_off+2n} to=300n

.end
