* cascode tail mirror with power-down and boost legs
.subckt tail_mirror IREF PWR BOOST BYPASS SRC_P SRC_N VBN VBC VDD VSS

* control inverters
xm_pbn pwr_b PWR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pbp pwr_b PWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_bbn boost_b BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_bbp boost_b BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_ybn bypass_b BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ybp bypass_b BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the dummies switch two and three inverters after BYPASS, once both halves of each bypass are off, so each
* dummy takes its charge from the filtered node alone rather than through the still-closed pfet half
xm_yln byp_late bypass_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ylp byp_late bypass_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ymn byp_late_b byp_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ymp byp_late_b byp_late VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake-up delay of about 3 ns (6 ns at ss_cold), pwr_late follows PWR through 25 kohm and 100 fF
xr_dly PWR dly VSS sky130_fd_pr__res_high_po w=0.35 l=27
xc_dly dly VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xm_d1n dly_b dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d1p dly_b dly VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_d2n pwr_late dly_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d2p pwr_late dly_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* dump window, dump = PWR and not pwr_late
xm_w1p dump_a pwr_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm_w2p dump pwr_late dump_a VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm_w1n dump pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_w2n dump pwr_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the IREF pin rises to VDD in power-down, and its source's own capacitance would overshoot the bias at wake-up
* so for the first 3 ns the pin settles into a diode of twice the reference size, and only then reaches ref
* at twice the size the pin lands just below the reference level, and the bias rises without overshoot
* the dump switch is cmos, because the pin starts at VDD, where an nfet alone barely conducts at ss_cold
xm_dbn dump_b dump VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_dbp dump_b dump VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_dsw IREF dump dummy VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm_dswp IREF dump_b dummy VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm_dummy dummy dummy VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* reference diode, its path opened in power-down so IREF sinks nothing
* the switch is wide, because at ss_cold it has 0.9 V of gate drive over the diode, and a weak one lets the pin
* float up and drift, which moves the reference through the source's own output resistance
xm_rs IREF pwr_late ref VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm_ref ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_refoff ref pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pre-mirror 1:10 to 100 uA, then 450 uA into the vbn diode and 300 uA into the vbc diode
* 450 uA slews the 6 pF on vbn (leg gates through the bypass, buffer tail) in about 11 ns at ss_cold
xm_pre pd ref VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=10 ad=12.76 as=12.76 pd=93.16 ps=93.16
* l 0.25 keeps pd light, so it slews within 2 ns
xm_pd pd pd VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm_pdoff pd PWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_pn VBN pd VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=9 ad=13.05 as=15.95 pd=92.61 ps=113.19
xm_pc VBC pd VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* vbn diode with its own cascode, so it sees the legs' drain voltage and the ratio holds at every corner
xm_bn dvb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1 nf=3 ad=17.4 as=17.4 pd=91.16 ps=91.16
xm_bnc VBN VBC dvb VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm_bnoff VBN pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vbc diode, long so the mirror devices keep 0.2 to 0.35 V across them
xm_bc VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_bcoff VBC pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* leg gate filters, opened one reference edge before READY
* 6 Mohm on the nominal legs' 3.4 pF of gate is an 8 kHz corner, and above it the resistor's own noise falls as 1/R
* 2 Mohm and 1 pF hold the reference diode's flicker, which reaches the legs through vbc and their cascodes, well
* below the legs' own. Both filters are bypassed through the wake-up, so their time constants do not slow it
xr_flt VBN vbf VSS sky130_fd_pr__res_high_po w=0.35 l=6462
xr_flc VBC vcf VSS sky130_fd_pr__res_high_po w=0.35 l=2152
xm_cap VSS vcf VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bypasses, cmos with half-size dummies on each side to cancel the channel charge
* low-threshold devices, because at ss_cold and 1.62 V a standard pair is off at vbn's 0.8 V
* four times the first 4 and 8 um, because at ss_cold those let vbf lag vbn by 14 ns after the release and
* the bypass opened on a 1.4 mV error that the filter then held for microseconds
xm_ysn VBN BYPASS vbf VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_ysp VBN bypass_b vbf VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm_ydn1 vbf byp_late_b vbf VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_ydp1 vbf byp_late vbf VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_ydn2 VBN byp_late_b VBN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_ydp2 VBN byp_late VBN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* vbc sits 1.1 to 1.5 V up, where only the pfet conducts, so it carries the 1 pF of vcf
xm_csn VBC BYPASS vcf VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_csp VBC bypass_b vcf VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_cdn1 vcf byp_late_b vcf VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cdp1 vcf byp_late vcf VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_cdn2 VBC byp_late_b VBC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cdp2 VBC byp_late VBC VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* cascode gate switches, nominal legs on PWR and boost legs on BOOST
* VBC is close to VDD minus an nmos threshold at ss_cold, so the pfets carry the charge and are wide
xm_gnn cgn PWR vcf VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_gnp cgn pwr_b vcf VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=3.3 as=6.2 pd=20.66 ps=41.24
xm_gno cgn pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_gbn cgb BOOST VBC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_gbp cgb boost_b VBC VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_gbo cgb boost_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nominal legs on the filtered gate, 10/3 of the vbn diode for 1.5 mA a half
xm_mnp dnp vbf VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=1 nf=10 ad=45 as=54 pd=309 ps=372
xm_cnp SRC_P cgn dnp VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=9.9 as=12.8 pd=61.98 ps=82.56
xm_mnn dnn vbf VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=1 nf=10 ad=45 as=54 pd=309 ps=372
xm_cnn SRC_N cgn dnn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=9.9 as=12.8 pd=61.98 ps=82.56

* boost legs on the unfiltered vbn, 2/9 of the diode for 0.1 mA a half, so the boosted amplitude stays within 10%
xm_mbp dbp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xm_cbp SRC_P cgb dbp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_mbn dbn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xm_cbn SRC_N cgb dbn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends tail_mirror
