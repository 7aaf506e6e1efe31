* cascode tail mirror with power-down and boost legs
.subckt tail_mirror IREF PWR BOOST BYPASS SRC_P SRC_N VBN VBC VDD VSS

* control inverters
xm_pbn pwr_b PWR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pbp pwr_b PWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* boost only while PWR is high, because vbn and vbc are held through power-down
xm_bbn boost_b BOOST boost_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_bbs boost_s PWR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_bbp boost_b BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_bbq boost_b PWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_bon boost_on boost_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_bop boost_on boost_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_ybn bypass_b BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ybp bypass_b BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the dummies switch two and three inverters after BYPASS, once both halves of each bypass are off, so each
* dummy takes its charge from the filtered node alone rather than through the still-closed pfet half
xm_yln byp_late bypass_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ylp byp_late bypass_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ymn byp_late_b byp_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ymp byp_late_b byp_late VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake-up delay of about 3 ns (6 ns at ss_cold), pwr_late follows PWR through 25 kohm and 100 fF
xm_pin pwr_i pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_pip pwr_i pwr_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr_dly pwr_i dly VSS sky130_fd_pr__res_high_po w=0.35 l=27
xc_dly dly VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* both delays reset at once when PWR falls, so the diodes are cut together with their feeds
* and the held levels are kept through a short sleep
xm_dlr dly pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d1n dly_b dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_d1p dly_b dly VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_d2n pwr_late dly_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_d2p pwr_late dly_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs connect about 1.5 ns after the dump ends, once the pin has come within a few mV of its level,
* and until then vbn and vbc stay on their held levels
xr_dl2 pwr_late dl2 VSS sky130_fd_pr__res_high_po w=0.35 l=7
xc_dl2 dl2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xm_dl2r dl2 pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_e1n conn_b dl2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_e1p conn_b dl2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_e2n conn conn_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_e2p conn conn_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* late_b follows conn, so the feeds of vbc and the cascode gates close after the diodes
xm_d3n late_b conn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_d3p late_b conn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump window, dump = PWR and not pwr_late
xm_w1p dump_a pwr_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm_w2p dump pwr_late dump_a VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm_w1n dump pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_w2n dump pwr_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the reference, pre-mirror and dump diodes sit on the pin itself and are cut at their sources, where the
* switches have the whole supply as gate drive, because a series switch on the pin barely conducts at ss_cold
* IREF floats to VDD in power-down, and for the first 3 ns the pin settles into the dump diode and the
* reference together, so it lands close below its level and ref never shares charge with it afterwards
xm_dsw dummy_s dump VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_dummy IREF IREF dummy_s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference diode and a 1:2 pre-mirror, small so the pin's own capacitance sets the time constant
* the source switches are scaled with their devices, so they cost no ratio
xm_ref IREF IREF ref_s VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_rs ref_s PWR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pre pa IREF pre_s VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm_pres pre_s PWR VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* buffer chain, 20 uA to 100 uA and back up to pd, each stage with a fan-out of at most 7.5
* so that every node settles within a nanosecond once the pin has landed
xm_pa pa pa VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_paoff pa PWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_pb nd pa VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xm_nd nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm_ndoff nd pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_ne pd nd VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* pmos mirror, 100 uA into pd, 450 uA into the vbn diode and 300 uA into the vbc diode
* pd follows the reference during the dump, while the outputs stay cut at their sources and vbn and vbc
* are held, because 450 uA cannot slew the 9 pF on vbn in time
xm_pd pd pd pd_s VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm_pds pd_s VSS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm_pdoff pd PWR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_pn VBN pd pn_s VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=9 ad=13.05 as=15.95 pd=92.61 ps=113.19
xm_pns pn_s late_b VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=6.53 as=7.98 pd=46.31 ps=56.59
xm_pc VBC pd pc_s VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm_pcs pc_s late_b VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=4.35 as=5.8 pd=30.87 ps=41.16
* the sources of pn and pc rise to VDD as their switches close and lift pd through their gates,
* so late_b pulls pd down by about as much at the same moment
xc_pdk pd late_b sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* vbn diode with its own cascode, so it sees the legs' drain voltage and the ratio holds at every corner
* the cut is at the drain, where its drop costs no ratio
xm_bn dvb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=1 nf=3 ad=17.4 as=17.4 pd=91.16 ps=91.16
xm_bnc bnd VBC dvb VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm_bns VBN conn bnd VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* vbc diode, long so the mirror devices keep 0.2 to 0.35 V across them, cut at its source
xm_bc VBC VBC bcs VSS sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_bcs bcs conn VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* vbn and vbc held through power-down, the foot at the vbn diode's current density so the level tracks the corner
xr_hta VDD VBC VSS sky130_fd_pr__res_xhigh_po w=0.35 l=400
xr_htb VBC VBN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=380
xm_hn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.6 ps=1.6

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
xm_gnn cgn conn vcf VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_gnp cgn late_b vcf VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=3.3 as=6.2 pd=20.66 ps=41.24
xm_gno cgn pwr_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a follower lifts the cascode gates during the dump, so their charge is not taken from the held vbc
xm_gpf VDD VBC cgf VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xm_gps cgn dump cgf VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xm_gbn cgb boost_on VBC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
