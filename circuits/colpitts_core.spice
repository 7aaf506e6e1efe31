* cross-coupled nmos colpitts core, carrier at the sources
.subckt colpitts_core TANK_P TANK_N SRC_P SRC_N VSS

* pair, each gate on the opposite drain
* size.py gives w 34 for gm/ID 8 at 1.5 mA, w 60 runs nearer gm/ID 10 so ss_hot keeps a negative conductance ratio above 2.5
xm_p TANK_P TANK_N SRC_P VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=20.3 pd=69.6 ps=81.2
xm_n TANK_N TANK_P SRC_N VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=20.3 pd=69.6 ps=81.2

* colpitts capacitors, c2 = 4 c1, 0.50 pF in series per half
* c1 drain to source, 17.5 x 17.5 um, 0.625 pF
xc1_p TANK_P SRC_P sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xc1_n TANK_N SRC_N sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
* c2 source to ground, two 24.8 x 24.8 um units, 2.5 pF
xc2_pa SRC_P VSS sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
xc2_pb SRC_P VSS sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
xc2_na SRC_N VSS sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
xc2_nb SRC_N VSS sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
.ends colpitts_core
