ideal lossless differential tank for the phase-noise estimator
* two uncoupled halves of 2.5 nH and 1.70 pF, started in antiphase at the positive differential peak
L1 p 0 2.5n
C1 p 0 1.70p
L2 n 0 2.5n
C2 n 0 1.70p
.ic v(p)=0.6 v(n)=-0.6
.options method=trap
* @INJECTION@
.end
