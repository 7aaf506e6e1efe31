* bench around the vco core with its real loads, PWR high and BOOST low
.include ../circuits/vco_core.spice
* 4kT/767 ohm over the 50 GHz of a 10 ps sample
.param tank_noise=1.47u

* supplies through 0.2 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 0.2
vsupd vsupd 0 {vddd}
rsupd vsupd vddd 0.2

* control, static PWR high and BOOST low through kit buffers
vpwr_in pwr_in 0 pwl(0 0 1n 0 1.5n {vddd})
xpwr pwr_in 0 0 vddd vddd pwr sky130_fd_sc_hd__buf_2
vboost_in boost_in 0 0
xboost boost_in 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2

* code pins and VTUNE through their source impedances
vc0 c0_in 0 {vddd*(code-2*floor(code/2))}
vc1 c1_in 0 {vddd*(floor(code/2)-2*floor(code/4))}
vc2 c2_in 0 {vddd*floor(code/4)}
rc0 c0_in c0 1k
rc1 c1_in c1 1k
rc2 c2_in c2 1k
vvt vt_in 0 {vtune}
rvt vt_in vt 1k
cvt vt 0 10p

* reference current, a pmos source on vdd with 1 Mohm and 0.5 pF
iset iref_set 0 10u
xmrd iref_set iref_set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs iref iref_set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrs iref vdd 1meg
crs iref vdd 0.5p

* core, tank and its loads
xl tp tn vdd tank_inductor
xv tp tn sp sn c0 c1 c2 vt iref pwr boost vbn vbc vdd 0 vco_core
xd tp tn det dref pwr vbn vdd 0 envelope_detector
xb sp sn lop lon pwr vbn vdd 0 lo_buffer

* mixer switch pair on the lo, 0.5 mA tail
xmxp mxp lop mxt 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29
xmxn mxn lon mxt 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29
rmxp vdd mxp 500
rmxn vdd mxn 500
xmxt mxt mxb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29
xmxd mxb mxb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
imxb vdd mxb 50u


