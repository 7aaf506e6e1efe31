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
* tank_noise is the deck's standard deviation of a seeded 10 ps gaussian current, sized from 4kT over the 767 ohm loss
inoise TANK_P TANK_N dc 0 trrandom(2 10p 0 {tank_noise})
.ends tank_inductor
