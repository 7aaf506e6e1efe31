Design notes
============

Each failure below was met while the blocks were first simulated at the typical corner. The fix is in the circuit unless the note says otherwise.

Coupled inductor sign
   The second half of the tank inductor was written from the tank node to the centre tap, so the coupling subtracted and the tank oscillated at 4.26 GHz with 1.67 nH differential. The half is now written from the centre-tap side and the coupling aids differential current.

Slow bias start-up
   The reference diode and the pre-mirror had 0.33 pF of gate, which 10 uA took 20 ns to charge. Both were made smaller, and the VBN and VBC branch was raised to 300 uA because 100 uA slewed the 3 pF of leg gates on VBN in 20 ns. VBN now settles to 1% about 20 ns after EN.

Divider decoupling
   MIM decoupling on the bank's 0.9 V and 2/3 VDD nodes made them settle over more than 30 ns after power-down. The decoupling was removed. The channel nodes of the off bank switches still settle through 50 kohm in about 20 ns, which moves the frequency slightly but not the amplitude.

Varactor loss
   The pfet varactor at l 0.5 has a Q of 3.4 in accumulation, which halved the tank's parallel resistance at code 0 and left 0.73 V of differential amplitude. The varactor is now l 0.3 (Q 6 at the same bias) and the bank switches were widened to the on resistance of a unit Q of 40. The steady amplitude is 0.8 to 1.3 V at typical.

IREF pin charge at wake-up
   The IREF pin rises to VDD in power-down, and the 0.5 pF of the bench's reference source is dumped into the reference diode at wake-up. The bias overshoots about threefold for 10 ns and the tank reaches about 3 V peak differential during wake-up. A wider reference diode shortened the overshoot. A two-diode clamp on the pin took part of the reference current in steady operation and was removed. The wake-up device voltage row stays open.

Stale detector output
   DET and DREF floated up in power-down and fell through their 5 uA sinks at wake-up, so the first strobe read DET above DREF. Both are now held at VSS in power-down, with the divider switch at the top so that the followers carry no current, and they rise through their followers together.

Sequencer start in co-simulation
   With EN low from time zero and the input clock gated, the sequencer's flops saw no reset edge and started unknown, so STROBE_EN rose at once and the first wake-up never released BOOST. The co-simulation top gives the flops a one-picosecond enable pulse at time zero, as the silicon sees EN low at power-up as a held reset. The synthesised sequencer is unchanged.

ngspice expression names
   A measure named gt made ngspice reject the expression that divides by it, because gt is a comparison operator in ngspice expressions. The measures are now named g_core and g_tank.
