* 3-bit switched mim bank and ac-coupled mos varactors
.subckt cap_bank TANK_P TANK_N CODE0 CODE1 CODE2 VTUNE PWR VDD VSS

* bias divider, off in power-down
* 180 kohm total draws 10 uA, n12 at 2/3 vdd for the varactor gates, n09 at vdd/2 for off switches
* no decoupling on n09 and n12, so both follow PWR within a nanosecond
xr_top VDD n12 VSS sky130_fd_pr__res_high_po w=0.35 l=64.6
xr_mid n12 n09 VSS sky130_fd_pr__res_high_po w=0.35 l=32.3
xr_bot n09 foot VSS sky130_fd_pr__res_high_po w=0.35 l=97
xm_foot foot PWR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* unit 1, two 89 fF mims (6.52 um square) around the switch
* w 18.7 gives 37 ohm on, unit q 40 at 2.44 GHz
xc_u0p TANK_P s0p sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u0n TANK_N s0n sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xm_s0 s0p on0 s0n VSS sky130_fd_pr__nfet_01v8 w=18.7 l=0.15 nf=4 ad=2.71 as=4.07 pd=19.8 ps=29.7
xr_u0p s0p bias0 VSS sky130_fd_pr__res_high_po w=0.35 l=54
xr_u0n s0n bias0 VSS sky130_fd_pr__res_high_po w=0.35 l=54

* unit 2, two mims a side
xc_u1pa TANK_P s1p sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u1pb TANK_P s1p sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u1na TANK_N s1n sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u1nb TANK_N s1n sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xm_s1 s1p on1 s1n VSS sky130_fd_pr__nfet_01v8 w=37.5 l=0.15 nf=8 ad=5.44 as=6.8 pd=39.6 ps=49.5
xr_u1p s1p bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=54
xr_u1n s1n bias1 VSS sky130_fd_pr__res_high_po w=0.35 l=54

* unit 4, four mims a side
xc_u2pa TANK_P s2p sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u2pb TANK_P s2p sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u2pc TANK_P s2p sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u2pd TANK_P s2p sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u2na TANK_N s2n sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u2nb TANK_N s2n sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u2nc TANK_N s2n sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xc_u2nd TANK_N s2n sky130_fd_pr__cap_mim_m3_1 w=6.52 l=6.52
xm_s2 s2p on2 s2n VSS sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=16 ad=10.9 as=12.2 pd=79 ps=88.9
xr_u2p s2p bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=54
xr_u2n s2n bias2 VSS sky130_fd_pr__res_high_po w=0.35 l=54

* varactors, wells and channels at VTUNE, gates ac-coupled
* gate at 2/3 vdd keeps the device in accumulation to depletion, so capacitance falls with VTUNE
* the oxide reaches 1.84 V at typical and 2.04 V at ff_hot, where 2/3 of 1.98 V is too high a gate bias
* size.py asks 27 um2 at l 0.5 for 1.6 steps with no coupling mim, the series 1.7 pF and l 0.3 need w 300
* l 0.3 because the accumulation loss grows as l squared, q 6 at l 0.3 against 3.4 at l 0.5
* coupling mim of 1.7 pF, twice the varactor maximum
xc_vp TANK_P gp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc_vn TANK_N gn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xm_vp VTUNE gp VTUNE VTUNE sky130_fd_pr__pfet_01v8 w=300 l=0.3 nf=30 ad=87 as=90 pd=354 ps=366
xm_vn VTUNE gn VTUNE VTUNE sky130_fd_pr__pfet_01v8 w=300 l=0.3 nf=30 ad=87 as=90 pd=354 ps=366
* the gate node carries the 1.7 pF coupling mim, so 5 kohm is needed for a 10 ns settling after power-down
* by hand estimate it costs about 3% of tank q
xr_gp gp n12 VSS sky130_fd_pr__res_high_po w=0.35 l=3.6
xr_gn gn n12 VSS sky130_fd_pr__res_high_po w=0.35 l=3.6

* fixed trim, 0.35 pF a half, sets code 7 at 2.72 GHz at typical
xc_tp TANK_P VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xc_tn TANK_N VSS sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* estimated wire load, bank and varactor routes
cw_p TANK_P VSS 20f
cw_n TANK_N VSS 20f
.ends cap_bank
