ideal lossless tank for the phase-noise estimator
* one half of the tank, 2.5 nH and 1.70 pF near 2.44 GHz, started at its positive peak
L1 p 0 2.5n
C1 p 0 1.70p
.ic v(p)=0.6
.options method=trap
* @INJECTION@
.end
