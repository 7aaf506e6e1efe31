* bench around the whole macro: the shared periphery, the reference clock and the enable
.include periphery.inc

* 40 MHz reference, 0.5 ns edges through 50 ohm
vclk clk_src 0 pulse(0 {vddd} {clk_delay} 0.5n 0.5n 12n 25n)
rclk clk_src clk_ref 50

* enable from a kit buffer
xen en_in 0 0 vddd_bench vddd_bench en sky130_fd_sc_hd__buf_2

xdut vdd vddd 0 en clk_ref iref c0 c1 c2 vt lop lon ready amecolpitts
cready ready 0 5f
