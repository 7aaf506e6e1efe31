* vco core, the drawn unit
.include colpitts_core.spice
.include tail_mirror.spice
.include cap_bank.spice

.subckt vco_core TANK_P TANK_N SRC_P SRC_N CODE0 CODE1 CODE2 VTUNE IREF PWR BOOST BYPASS VBN VBC VDD VSS
xcore TANK_P TANK_N SRC_P SRC_N VSS colpitts_core
xtail IREF PWR BOOST BYPASS SRC_P SRC_N VBN VBC VDD VSS tail_mirror
xbank TANK_P TANK_N CODE0 CODE1 CODE2 VTUNE PWR VDD VSS cap_bank
.ends vco_core
