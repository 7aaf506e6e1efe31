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
   The IREF pin rises to VDD in power-down, and the 0.5 pF of the bench's reference source was dumped into the reference diode at wake-up. The bias overshot about threefold for 10 ns, the tank reached about 3 V peak differential during wake-up, and at ss_hot the bias took 45 ns to settle. A two-diode clamp on the pin took part of the reference current in steady operation and was removed. The tail mirror now has a 5 ns window after PWR in which the pin settles into a dummy of the reference diode, and only then reaches the reference. The wake-up peak fell to 1.26 V at ff_hot.

Cascode gate switches at ss_cold
   VBC is close to VDD less an nfet threshold at ss_cold, so the 2 um transmission gates to the cascode gates barely conducted and the nominal legs took 40 ns to reach their current. The oscillator without boost had only 217 mV at 60 ns. The pfets of these switches are now 20 um for the nominal legs and 8 um for the boost legs, and the tank reaches 466 mV at ss_cold.

Detector and latch common mode
   DET and DREF sat near 0.3 to 0.6 V at the slow corners, where the latch's nfet input pair hardly conducts, so the detector never tripped and BOOST was released by the timeout at ss_hot and ss_cold. The rectifier gates are now biased at 0.9 VDD and the latch's input pair is nfet_01v8_lvt. The detector now trips at every corner.

Varactor gate settling
   The varactor gate node carries the 1.7 pF coupling MIM, so the 20 kohm bias resistor gave a 40 ns time constant after power-down, and the carrier drifted for over 100 ns. The resistor is now 5 kohm.

Stale detector output
   DET and DREF floated up in power-down and fell through their 5 uA sinks at wake-up, so the first strobe read DET above DREF. Both are now held at VSS in power-down, with the divider switch at the top so that the followers carry no current, and they rise through their followers together.

Sequencer start in co-simulation
   With EN low from time zero and the input clock gated, the sequencer's flops saw no reset edge and started unknown, so STROBE_EN rose at once and the first wake-up never released BOOST. The co-simulation top gives the flops a one-picosecond enable pulse at time zero, as the silicon sees EN low at power-up as a held reset. The synthesised sequencer is unchanged.

ngspice expression names
   A measure named gt made ngspice reject the expression that divides by it, because gt is a comparison operator in ngspice expressions. The measures are now named g_core and g_tank.

Phase noise at ss_hot
   The first estimate that included the tail's common-mode injection gave -108.78 dBc/Hz at ss_hot. After the bias changes above it read -106.94 dBc/Hz, and after the cascode gate switches were widened it read -108.57 dBc/Hz, against -108. About 94% of it is flicker noise of the tail current, which the mirrors carry from the IREF diode and the pre-mirror to both sources. The margin is thin, and a larger reference diode or a filter on the leg gates is the next step if a later change costs it.
