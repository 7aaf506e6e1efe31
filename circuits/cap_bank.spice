* 3-bit switched mim bank and ac-coupled mos varactors
.subckt cap_bank TANK_P TANK_N CODE0 CODE1 CODE2 VTUNE PWR VDD VSS

* power control
* pwr_b drives the long pfets of the gate reference and n09 divider, pwr_d their nfets after them, so neither
* ever pulls its node down alone
xm_pbn pwr_b PWR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_pbp pwr_b PWR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm_pdn pwr_d pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pdp pwr_d pwr_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold divider, always on, so vgate (varactor gates) and n09 (vdd/2, off switches) keep their level
* through power-down and no slow node has to come back at wake-up, about 2 Mohm draws 0.9 uA
* vgate's tap sits at 0.55 of VDD, near the gate reference at typical, and n09's at 0.497, where its drive
* divider lands with its switches
xr_h1 VDD h1 VSS sky130_fd_pr__res_high_po w=0.35 l=484.65
xr_h2 h1 vgate VSS sky130_fd_pr__res_high_po w=0.35 l=484.65
xr_h3 vgate n09 VSS sky130_fd_pr__res_high_po w=0.35 l=115
xr_h4 n09 h4 VSS sky130_fd_pr__res_high_po w=0.35 l=356.6
xr_h5 h4 h5 VSS sky130_fd_pr__res_high_po w=0.35 l=356.6
xr_h6 h5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=356.6

* gate reference while PWR is high, a wide pfet diode fed from VDD through 4.4 kohm
* its source sits one |vtp| above VSS, so 20 mV of VDD moves it by about 1.5 mV, where a divider moves it by 11
* the diode runs near weak inversion at 170 uA, so it is stiff (about 300 ohm) and its thermal noise is low
* w 800 because a narrower diode is less stiff, and its level falls 0.23 V from ss_cold to ss_hot
xm_grt grt pwr_b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xr_grf grt vgate VSS sky130_fd_pr__res_high_po w=1.41 l=19.6
xm_grd vgate grd grd vgate sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=80 ad=116 as=117.45 pd=823.2 ps=833.49
xm_grb grd pwr_d VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=3.3 as=6.2 pd=20.66 ps=41.24
* 5 pF on vgate shares the gates' common-mode kick at the carrier's start
xm_c12 VSS vgate VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* n09 drive divider while PWR is high, in the hold divider's ratio, so switching it on moves n09 by little
* n09 only biases the off switches' channels through 50 kohm, so 2.5 kohm is stiff enough
xm_d09t d09t pwr_b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xr_d09a d09t n09 VSS sky130_fd_pr__res_high_po w=0.35 l=5.4
xr_d09b n09 d09b VSS sky130_fd_pr__res_high_po w=0.35 l=5.4
xm_d09b d09b pwr_d VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* code decode, a unit is on for a code bit of 0 so code 0 is the lowest band
xm_i0n on0 CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i0p on0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i1n on1 CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i1p on1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_i2n on2 CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_i2p on2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* switch channel bias, 0.9 V for an off unit and VSS for an on unit
* these inverters run from n09 and drive only resistors, so the divider sees no load
xm_b0n bias0 on0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_b0p bias0 on0 n09 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_b1n bias1 on1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_b1p bias1 on1 n09 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_b2n bias2 on2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_b2p bias2 on2 n09 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* unit 1, two 105 fF mims (7.08 um square) around the switch
* w 22 gives 31 ohm on, unit q 40 at 2.44 GHz
xc_u0p TANK_P s0p sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u0n TANK_N s0n sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xm_s0 s0p on0 s0n VSS sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.79 pd=23.2 ps=34.8
xr_u0p s0p bias0 VSS sky130_fd_pr__res_high_po w=0.35 l=54
xr_u0n s0n bias0 VSS sky130_fd_pr__res_high_po w=0.35 l=54

* unit 2, two mims a side
xc_u1pa TANK_P s1p sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u1pb TANK_P s1p sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u1na TANK_N s1n sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u1nb TANK_N s1n sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xm_s1 s1p on1 s1n VSS sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=8 ad=6.38 as=7.98 pd=46.3 ps=57.9
xr_u1p s1p bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=54
xr_u1n s1n bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=54

* unit 4, four mims a side
xc_u2pa TANK_P s2p sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u2pb TANK_P s2p sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u2pc TANK_P s2p sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u2pd TANK_P s2p sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u2na TANK_N s2n sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u2nb TANK_N s2n sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u2nc TANK_N s2n sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xc_u2nd TANK_N s2n sky130_fd_pr__cap_mim_m3_1 w=7.08 l=7.08
xm_s2 s2p on2 s2n VSS sky130_fd_pr__nfet_01v8 w=88.5 l=0.15 nf=16 ad=12.8 as=14.4 pd=93.1 ps=104.8
xr_u2p s2p bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=54
xr_u2n s2n bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=54

* varactors, wells at VTUNE, p+ source and drain at VSS, gates ac-coupled
* the channel cannot invert, because its holes would come from p+ at VSS while the gate never falls below VSS,
* so capacitance falls from accumulation through depletion as VTUNE rises and never turns back
* gates at 0.86 to 1.09 V put the steepest step at VTUNE 0.4 to 0.9 V, and the oxide peaks at 1.6 V
* l 0.3 because the accumulation loss grows as l squared, q 6 at l 0.3 against 3.4 at l 0.5
* coupling mim of 1.7 pF, twice the varactor maximum
xc_vp TANK_P gp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc_vn TANK_N gn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xm_vp VSS gp VSS VTUNE sky130_fd_pr__pfet_01v8 w=354 l=0.3 nf=30 ad=102.7 as=106.2 pd=417.8 ps=432
xm_vn VSS gn VSS VTUNE sky130_fd_pr__pfet_01v8 w=354 l=0.3 nf=30 ad=102.7 as=106.2 pd=417.8 ps=432
* 1.9 kohm gate resistors on a decoupled vgate, because the carrier's start shifts the gates' mean by mV
* through the varactor's nonlinear capacitance, and they must return within the earliest READY, 25 ns later
* they cost about 8% of tank q
xr_gp gp vgate VSS sky130_fd_pr__res_high_po w=0.35 l=0.9
xr_gn gn vgate VSS sky130_fd_pr__res_high_po w=0.35 l=0.9

* fixed trim, 160 fF a half, centres the extracted band between the slow and fast corners
xc_tp TANK_P VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xc_tn TANK_N VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
.ends cap_bank
