model extraction case, a van der Pol conductance on a linear tank with a known steady point
.param drive=2.4g g1=4m g3=3m

vstage stage 0 pwl(@STAGES@)
bdrive tp tn v=v(stage)*sin(2*pi*drive*time)
rground tn 0 1g

* the core, 1 pF across a cubic conductance, so its describing function is -g1 + 3/4 g3 a^2
vcp tp cp 0
vcn tn cn 0
ccore cp cn 1p
bcore cp cn i=-g1*v(cp,cn)+g3*v(cp,cn)*v(cp,cn)*v(cp,cn)

* the load, 50 fF
vdp tp dp 0
vdn tn dn 0
cload dp dn 50f

* the tank inductor, 5 nH in series with 7.67 ohm
vlp tp lp 0
vln tn ln 0
ltank lp lm 5n
rtank lm ln 7.67

.tran 5p @STOP@ 0 5p
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata driven.txt v(tp) v(tn) i(vcp) i(vcn) i(vdp) i(vdn) i(vlp) i(vln)
.endc
.end
