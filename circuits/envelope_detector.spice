* envelope detector, source-follower rectifiers against a no-signal replica
.subckt envelope_detector TANK_P TANK_N DET DREF PWR VBN VDD VSS

* control inverter
xm_pbn pwr_b PWR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pbp pwr_b PWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* rectifier gate bias, 0.9 vdd from a 10 uA divider, which lifts DET and DREF to 0.6 to 0.75 V at ss_cold for the latch's input pair
* the switch is at the top so that vbd and the followers are at VSS in power-down
xm_top top pwr_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_top top vbd VSS sky130_fd_pr__res_high_po w=0.35 l=18.1
xr_bot vbd VSS VSS sky130_fd_pr__res_high_po w=0.35 l=173

* coupling, 50 fF mims into the rectifier gates
xc_p TANK_P gdp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n TANK_N gdn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xr_p gdp vbd VSS sky130_fd_pr__res_high_po w=0.35 l=54
xr_n gdn vbd VSS sky130_fd_pr__res_high_po w=0.35 l=54

* full-wave rectifier onto DET, 2.5 uA each in weak inversion
xm_rp VDD gdp DET VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_rn VDD gdn DET VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_det DET VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* replica with no signal, its lower current density is the built-in threshold
* 6 times lower density puts DREF about 80 mV above the quiet DET
xm_rr VDD vbd DREF VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=7 as=8.7 pd=28 ps=35
xc_dref DREF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* 5 uA sinks, 1/90 of the vbn diode
xm_sd DET VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr DREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DET and DREF are held at VSS in power-down, so an old envelope never reaches the next wake-up
* and both rise through their followers at the same pace
xm_cld DET pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_clr DREF pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load, detector inputs
cw_p gdp VSS 3f
cw_n gdn VSS 3f
.ends envelope_detector
