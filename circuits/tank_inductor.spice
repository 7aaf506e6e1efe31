* differential tank inductor, lumped
.subckt tank_inductor TANK_P TANK_N CT
* two coupled halves of 1.667 nH with k = 0.5 give 5 nH differential
* l_n is written from the centre tap side so that the coupling aids differential current
l_p TANK_P a_p 1.6667n
l_n a_n TANK_N 1.6667n
k_pn l_p l_n 0.5
* series loss sets Q = 10 at 2.44 GHz, 7.67 ohm differential
r_p a_p CT 3.833
r_n a_n CT 3.833

* loss noise for transient runs, where the resistors are silent
* a seeded gaussian of unit sigma, scaled to sqrt(2kT/(R Ts)) for the 767 ohm loss at the run's temperature
* tank_noise = 0 silences it, for small-signal and kicked runs, and its step then leaves the transient alone
* a 25.37 ps step keeps the density flat within 1.2% at the carrier and sets the runs' breakpoints, and it is off
* the 10 ps grid because a step that meets a bench or bridge breakpoint stalls the transient
.param noise_step={tank_noise > 0 ? 25.37p : 1}
vnoise unit 0 dc 0 trrandom(2 {noise_step} 0 1)
bnoise TANK_P TANK_N i=tank_noise*v(unit)*sqrt(2*1.380649e-23*(temper+273.15)/(767*noise_step))
.ends tank_inductor
