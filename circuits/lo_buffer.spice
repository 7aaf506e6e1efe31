* source-coupled lo buffer into the mixer switch gates
.subckt lo_buffer SRC_P SRC_N LO_P LO_N PWR VBN VDD VSS

* input bias, 0.61 vdd from a 160 uA divider, off in power-down
* stiff, because the carrier's start kicks the input gates' mean by about 100 mV through their nonlinear
* capacitance, which moves the carrier until they return, and the earliest READY comes 25 ns after the start
xr_top VDD vbb VSS sky130_fd_pr__res_high_po w=1.41 l=17.9
xr_bot vbb foot VSS sky130_fd_pr__res_high_po w=1.41 l=28.5
xm_foot foot PWR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ac coupling from the core sources, 200 fF against 40 fF of gate
xc_p SRC_P gp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc_n SRC_N gn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xr_p gp vbb VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
xr_n gn vbb VSS sky130_fd_pr__res_high_po w=0.35 l=4.05

* pair, 1 mA a side near gm/ID 10
xm_p LO_N gp tail VSS sky130_fd_pr__nfet_01v8 w=38 l=0.15 nf=8 ad=11 as=12.4 pd=44 ps=49.6
xm_n LO_P gn tail VSS sky130_fd_pr__nfet_01v8 w=38 l=0.15 nf=8 ad=11 as=12.4 pd=44 ps=49.6

* poly loads, about 700 ohm each for 300 mV at the mixer gates at ss_cold
xr_lp VDD LO_P VSS sky130_fd_pr__res_high_po w=5 l=8.5
xr_ln VDD LO_N VSS sky130_fd_pr__res_high_po w=5 l=8.5

* tail, 40/9 of the vbn diode for 2 mA, at the diode's length so the ratio holds at every corner
xm_t tail_d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=116 as=119 pd=432 ps=443.6

* vbn is held through power-down, so the tail has its own switch, driven locally to keep PWR light
xm_pbn pwr_b PWR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pbp pwr_b PWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_pon pwr_on pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_pop pwr_on pwr_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ts tail pwr_on tail_d VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=91.86 ps=104.44

* estimated wire load, outputs to the mixer
cw_p LO_P VSS 15f
cw_n LO_N VSS 15f
.ends lo_buffer
