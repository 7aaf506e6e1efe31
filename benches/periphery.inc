* bench periphery shared by every deck: supplies, reference current, code and tune pins, mixer load

* supplies through 0.2 ohm, ammeters at the macro pins
vsup vsup 0 {vdd}
rsup vsup vdd_bench 0.2
vpin_vdd vdd_bench vdd 0
vsupd vsupd 0 {vddd}
rsupd vsupd vddd_bench 0.2
vpin_vddd vddd_bench vddd 0

* reference current, a pmos source on vdd with 1 Mohm and 0.5 pF, its current counted at the pin
iset iref_set 0 10u
xmrd iref_set iref_set vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs iref_src iref_set vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rrs iref_src vdd_bench 1meg
crs iref_src vdd_bench 0.5p
vpin_iref iref_src iref 0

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

* mixer switch pair on LO_P and LO_N, 0.5 mA tail
xmxp mxp lop mxt 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29
xmxn mxn lon mxt 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29
rmxp vdd_bench mxp 500
rmxn vdd_bench mxn 500
xmxt mxt mxb 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=7.25 pd=23.2 ps=29
xmxd mxb mxb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
imxb vdd_bench mxb 50u
