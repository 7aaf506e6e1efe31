* amecolpitts macro top
.subckt amecolpitts VDD VDDD VSS EN CLK_REF IREF CODE0 CODE1 CODE2 VTUNE LO_P LO_N READY

* analog
xvco TANK_P TANK_N SRC_P SRC_N CODE0 CODE1 CODE2 VTUNE IREF PWR BOOST BYPASS VBN VBC VDD VSS vco_core
xind TANK_P TANK_N VDD tank_inductor
xdet TANK_P TANK_N DET DREF PWR VBN VDD VSS envelope_detector
xlatch DET DREF STROBE STROBE_EN TRIP VDD VSS strongarm_latch
xbuf SRC_P SRC_N LO_P LO_N PWR VBN VDD VSS lo_buffer

* clock gating, CLK_REF stopped at the input in power-down and after READY
xgate_in CLK_REF CLK_RUN VSS VSS VDDD VDDD CLK_G sky130_fd_sc_hd__dlclkp_1
xgate_strobe CLK_G STROBE_EN VSS VSS VDDD VDDD STROBE sky130_fd_sc_hd__dlclkp_1

* sequencer
xseq EN CLK_G TRIP PWR BOOST STROBE_EN CLK_RUN READY BYPASS VDDD VSS sequencer_logic

* estimated wire load, control nets across the macro
cw_pwr PWR VSS 20f
cw_boost BOOST VSS 10f
cw_bypass BYPASS VSS 10f
cw_strobe STROBE VSS 10f
cw_trip TRIP VSS 5f
.ends amecolpitts
