Design notes
============

Each failure below was met while the blocks were simulated, first at the typical corner and later at every corner and on the extracted core. The fix is in the circuit unless the note says otherwise. Figures named with a bench come from `signoff sim` of that bench at the corner given.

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
   The first estimate that included the tail's common-mode injection gave -108.78 dBc/Hz at ss_hot. After the bias changes above it read -106.94 dBc/Hz, and after the cascode gate switches were widened it read -108.57 dBc/Hz, against -108. About 94% of it was flicker noise of the tail current, which the mirrors carry from the IREF diode and the pre-mirror to both sources. The leg filters below replaced this note's margin.

Bank bias after power-down
   The bank's divider was off in power-down, so n12 and n09 rose to VDD and came back through about 40 kohm with several pF on them. The carrier was 3600 ppm off at READY. A 2 Mohm hold divider (0.9 uA) now keeps both nodes at their level in power-down, and two drive dividers switched by PWR, in the same ratios, drive n12 from 0.7 kohm and n09 from 2.5 kohm while active. A single drive divider across both nodes shorted n12 to n09 in power-down through its middle resistor, so each node has its own.

Varactor gates at the earliest READY
   With the bias held, the carrier still read 139 ppm high at READY at mid VTUNE and the earliest EN phase (settling bench, tt). The carrier's own start shifts the mean of the varactor gates by about 10 mV through the varactor's nonlinear capacitance, and the gates returned through 4.5 kohm with 2.4 pF each. The gate resistors are now 1.9 kohm and n12 carries 5 pF, which takes the common-mode part of the kick. A 20 pF capacitor there did better at tt but held the kick longer at ff_hot, where n12 had its own step to make.

Drive divider steps at wake-up
   The drive dividers' switches shifted their ratio by 2 to 4%, and the top pfet's leakage lifted the hold divider by 52 mV at ff_hot, so n12 stepped by up to 71 mV when PWR rose. With the decoupled n12 that step lasted past READY. The top pfets are now long and wide (l 0.5 um), the hold divider's taps are trimmed to where the drive dividers land (0.657 and 0.497 of VDD), and the foot nfets switch from a second inverter after the pfets, since a slow pfet gate let the foot pull n12 down by 37 mV alone. The step is now 2 to 6 mV at the four corners.

Tail flicker
   A .noise run of the tail showed 99% of the legs' current noise at 1 MHz coming from above VBN (the IREF diode 74%, the pre-mirror 15%), and 0.5% from the legs themselves. A 1 Mohm resistor now feeds the nominal legs' gates, whose 3.4 pF at l = 1 um is the filter capacitance, and it cut the noise by only 7 dB at first. The rest came through the cascode gates: the mirror devices sat at 0.19 V across 0.17 V of saturation voltage, so VBC noise reached the legs through their output conductance. The vbc diode is now longer (0.36 V across the mirrors at tt), the cascode gates have a 500 kohm and 1 pF filter of their own, and the vbn diode has its own cascode so that the mirror ratio holds at every corner. The legs' noise at 1 MHz is 8.8e-21 A^2/Hz against 5.9e-19 before.

Filter bypass at ss_cold
   At ss_cold and 1.62 V the CMOS bypass of the leg filter was off at VBN's 0.8 V, since both devices had under 0.9 V of drive less a raised threshold, and the legs reached their current 30 ns late. The leg bypass uses low-threshold devices, and the cascode-gate bypass a wide pfet, which is the one that conducts at VBC.

Bias start at ss_cold
   The IREF pin, charged to VDD in power-down, first settles into a dummy diode for a few ns and then reaches the reference diode. With a dummy of the reference's size the pin landed above the reference level and overshot the bias by 9%, which held the amplitude 38% high for 20 ns at ss_hot. A dummy of twice the size removed the overshoot, but on the extracted core at ss_cold the bias then took 40 ns to rise: the 2 um reference switch had 0.9 V of drive, so the pin floated near 1.3 V and drifted, and the nfet-only dump switch barely discharged it. The dump switch is now cmos, the reference switch 10 um, the dump window half as long, the pre-mirror 100 uA and the vbn branch 450 uA. VBN now settles within 26 ns of EN at every corner on the schematic.

Buffer input bias
   The carrier's start also shifts the mean of the buffer's input gates, by about 100 mV, and they returned through 20 kohm and a 46 kohm divider. Their bias now comes from a 160 uA divider through 5 kohm, which costs no tank Q because the source node is transformed down by the Colpitts capacitors.

Buffer current at ss_cold
   The buffer's tail at l = 0.5 um mirrored a vbn diode at l = 1 um and carried 1.13 mA instead of 2 mA at ss_cold, which left 336 mV at the mixer gates. The tail is now drawn at the diode's length (w 400, l 1), and the LO reads 422 mV there on the schematic.

Boost inside the band
   With 0.5 mA boost legs the boosted amplitude was 27 to 46% above nominal, so the envelope only settled after the release. The boost legs now carry 0.1 mA a half, the boosted amplitude is 5 to 7% above nominal at every corner (startup bench), and the wake-up is set by the growth.

Transient stall at bridge edges
   The wake-up runs stopped with a timestep too small at the first edge of EN, then at READY. The tank noise source stepped every 10 ps, and a step met a bench source's breakpoint or an XSPICE event that the bridges' 50 ps delays had placed on the same grid. The step is now 25.37 ps, off the 10 ps grid and long enough that the wake-up runs take half the time, which leaves the noise density flat within 1.2% at the carrier, and the source is disabled when the tank noise is off.

Settled reference with the bypass open
   A settled run started with the filter bypass open read 65 ppm away from one with the bypass closed at mid VTUNE. The carrier's start kicks the filtered leg and cascode gates by 1 and 9 mV through the devices' capacitances, and they return through the filters over microseconds. At the operating point with the bypass open they sit within 16 uV of VBN and VBC at every corner, so the settled reference holds the bypass closed, where they are at their final values.

Extraction and the band
   The first extracted core lowered code 7 at ss_hot from 2.589 to 2.448 GHz and code 0 at ff_hot from 2.294 to 2.204 GHz (tuning bench). About 150 fF of each tank node is a plate-to-plate term that the kit's Magic rules add to every MIM (0.084 fF/um^2 of metal 4 over metal 3, in parallel with the MIM itself), and about 50 fF is wiring. The bank's units and the varactor were widened by 18% and the trim cut from 0.35 pF to 70 fF a half, which widens the tuning ratio from 1.22 to 1.27 and centres the band.

Extracted simulation time
   Magic extracted every finger and every straight piece of the serpentine resistors as a device of its own, 587 devices and 199 resistor pieces, and a tuning point took 65 s against 19 s on the schematic. Each resistor is now one bent generator cell and the bias devices have fewer, longer fingers, which leaves 298 devices.

Parallel fingers in the extracted core
   With the new varactor, its diode gate reference and the held bias the extraction grew to 403 transistors, because Magic writes each finger as a device of its own (the gate reference alone is 80 fingers and each varactor 30), and every device brings the kit's body-resistance and series-resistance nodes. A tuning point at tt took 36 s of analysis for 2400 equations, and the CI run at commit 27032ee, at 12 to 14 simulations on 8 cores, could not finish its spec check. make extracted now writes the core as Magic extracts it with each group of fingers that share model, nets, width and length as one device with m copies, their junction areas and perimeters averaged, and mult set to m so that the kit draws the mismatch of the whole area once. The same point then took 11.4 s for 965 equations, with the same 6427 time points and 19057 iterations, and its carrier moved by 0.34 kHz and its amplitude by 0.7 mV (code 0, VTUNE 0.2 V, tuning bench deck run alone with and without merging). Over the tuning bench's 16 points at tt the two netlists agree within 0.2 MHz and 1 mV (signoff sim on Magic's netlist against the sign-off run on the merged one, both at this change). The wiring capacitance is Magic's, unchanged. The mismatch samples draw one set of random numbers a merged device instead of one a finger, so the same seeds give other samples of the same spread: the ten samples of the mismatch bench read a frequency spread of 2.52 MHz against 2.06 MHz before (one sigma, code 3 at VTUNE 0.9 V), and the wake-up's six samples a bias start of 21.96 to 22.91 ns against 21.88 to 23.38 ns.

Negative conductance of the drawn core
   Once drawn, the core's drains can no longer be driven apart from the bank. The negres bench now drives the whole core at its tank ports twice, with the tails on and with IREF at zero and the bank still biased, and takes the difference as the pair's active part. On the schematic at ss_hot, code 0 and VTUNE 0.2 V, it gives 2.745 against 2.747 from the earlier method that drove the pair alone.

Settled reference and the simulator's step
   Halving the transient step from 10 ps to 5 ps raised the settled carrier at ff_hot and mid VTUNE by 643 ppm and its amplitude by 0.25% (settling bench's settled run), so no absolute frequency here is better than about 0.1%. The settling row compares two runs at the same step, and the offset between them moved by 24 ppm at ff_hot and by under 1 ppm at ss_cold when both were rerun at 5 ps, so the row's figure carries about 25 ppm of the simulator's own error.

Frequency offset after READY on the extracted core
   On the drawn core the carrier settled 154 ppm off at ff_hot and mid VTUNE (settling bench), and 87 ppm off at ss_cold, for as long as the run lasted. Three causes were found by saving every node of a wake-up run and of the settled run and comparing them. The VTUNE pin's 1 kohm and 10 pF were still 0.5 mV high at READY from the charge that the varactor wells give up when the boost is released, and the carrier moves 77 ppm per mV there. The filter bypass opened at READY, 18 ns after the release at the earliest phase. And the bypass itself was too weak: at ss_cold its low-threshold halves had 0.2 to 0.3 V of drive, the legs' gate capacitance pushed the filtered node 12 mV above VBN after the release, and it came back with a 14 ns time constant, so 1.4 mV was frozen into the filter when the bypass opened. The sequencer now opens the bypass on the first rising edge after the release and raises READY on the next one, 37.5 ns after the release. The bypass halves are four times wider, with their dummies, and the dummies switch two and three inverters after BYPASS, once both halves are off, so that each takes its charge from the filtered node alone. The row then read 28 ppm at ss_cold, 45.5 at ss_hot, 61.8 at tt and 80.4 at ff_hot on the extracted core (settling bench at commit 01f7794), against 89.9 at ss_cold with the narrow bypass and 154 at ff_hot before the sequencer change. The wider bypass kicks the filter harder at tt and ff_hot, where the narrow one had read 21.8 and 60.7, so the worst corner moved rather than vanished. With the mid-VTUNE case then moved to the phase of the earliest READY from the phase sweep (EN 15.925 ns after a rising edge), the row reads 90.9 ppm at ff_hot, 63.9 at tt, 40.6 at ss_hot and 36.8 at ss_cold (settling bench alone, after commit ec07780).

Model capacitance with the tank's common mode held
   The first driven run held each tank node to VDD plus half the drive, so the tank's common mode could not move. In single driven runs of the extracted core outside CI, at tt, code 0 and VTUNE 0.2 V it read the core at 1071.5 fF and put the steady carrier 1.07% above the transistors' 2.1352 GHz. In oscillation the common mode carries a second harmonic of 65 to 98 mV through the inductor's centre tap, and the pair sees it. The drive is now one floating source across the tank with the inductor in place, and each block is read through its own ammeters. The same point then read 1092.8 fF and 2.1368 GHz, 0.07% from the transistors.

Model drive frequency
   The core's capacitance moves with the drive frequency through that common-mode harmonic: 1076 fF at 2.30 GHz against 1071.5 fF at 2.135 GHz with the common mode held. The small-signal resonance sits 5 to 8% above the large-signal carrier (ratio 0.919 at ff_hot to 0.951 at ss_hot in the model bench of the CI run at commit e887fa0), so code 0 driven at its small-signal resonance read 0.4% high at tt (model bench before the probe). The bench now drives a probe at that resonance, takes the ratio of the probe's steady carrier to it, and drives every run at its own small-signal resonance times the ratio.

Model drive stages at ss_cold
   The driven runs stepped the tank from 0.8 to 2.0 V, and the steady amplitude is where the core's net conductance crosses zero between two stages. With the held bias and the new tail filters code 0 at VTUNE 0.2 V settles at about 0.78 V at ss_cold, below the first stage, so the net conductance read 0.117, 0.788, 1.283 and 1.611 mS, never crossed zero, and the model bench stopped at its probe (sign-off run at commit 445337e, outside CI). The stages are now 0.6, 1.0, 1.4 and 1.8 V, which bracket the steady amplitudes from 0.78 V at ss_cold to 1.70 V at ff_hot, at the same 0.4 V spacing and the same run length. At ss_cold the bench then read a worst model error of 0.138%, a smallest gain of 36.9 MHz/V and a spread of 5.07 (signoff sim of the model bench at ss_cold).

Model varactor across codes
   With the varactor taken at code 3 alone, the model at VTUNE 1.6 V read 0.76% high at code 7 and 0.51% at code 0 at tt (model bench at that stage, signoff sim at tt). The varactor's capacitance is averaged over the swing, and the steady amplitude grows from 1.20 V at code 0 to 1.57 V at code 7 at that VTUNE, so the varactor's step from 0.2 to 1.6 V shrinks from 140.0 to 132.3 fF. The varactor is now taken at codes 0 and 7 and interpolated in code, and the worst error is 0.21% at tt, 0.25% at ss_hot, 0.20% at ss_cold and 0.23% at ff_hot (model bench in the CI run at commit e887fa0), at codes 4 and 5, where the amplitude is not linear in code.

Tuning reversal at ss_hot
   The model's frequency surface (make model-surface with the cards of the CI run at commit e887fa0) peaks near VTUNE 1.2 V at code 0 and 1.4 V at code 7 at ss_hot, and falls by about 0.75% to 1.6 V. One transistor run at code 7 and VTUNE 1.3 V read 2.6791 GHz against the model's 2.6780 GHz and the tuning bench's 2.6567 GHz at 1.6 V, so the fall is in the circuit. The varactor's gate sits at 2/3 of VDD, 1.08 V at 1.62 V, so at VTUNE 1.6 V its gate is about 0.5 V below the well, and the likely cause is the onset of inversion there. It was not examined further. The band rows read the ends of VTUNE and still hold, but a loop that needs a monotonic VCO must keep VTUNE below 1.2 V at that corner, where adjacent codes still overlap by 82 MHz in the model.

   The varactor now has its well at VTUNE and its p+ source and drain at VSS, so the channel has no source of holes while the gate stays above VSS, and the capacitance falls from accumulation through depletion as VTUNE rises and never turns back. On the extracted core the smallest gain of codes 0 and 7 in 0.1 V steps is 31.85 MHz/V at ss_hot and 37.53 MHz/V at ss_cold (model bench, signoff sim at commit 143dac2), and one free-running step at code 0 from 1.5 to 1.6 V reads 32.09 and 56.71 MHz/V against the driven runs' 31.85 and 55.63.

Varactor gate reference
   A divider at 2/3 of VDD moved the 2.44 GHz carrier by -177 MHz per volt of VDD. The gate bias (vgate) now comes from a wide pfet diode fed from VDD through 4.4 kohm, which moves 7 to 9% of a VDD step, and supply pushing at code 4 falls to between -27 and +11 MHz/V at the four corners (pushing bench on the schematic). A first diode at w 200 l 0.5 sat at 0.95 V at ss_hot and put the steepest step at VTUNE 0.4 to 0.5 V, so the top of the range fell to 45 MHz/V, and one at l 1 w 400 moved the same fault to ss_cold. The diode's level rises 0.23 V from ss_hot to ss_cold while the varactor's step moves about 0.15 V the other way, so the gain's peak walks across the range with the corner. The w 800 l 0.5 diode balances the two slow corners, and the gain's spread within a code is 4.8 to 5.3 at the slow corners on the extracted core, against the stretch of 4. The hold divider's tap moved from 0.657 to 0.55 of VDD, so the step from the held level onto the diode's at wake-up is at most about 0.2 V.

Gate kick at the carrier's start
   The gates' mean falls about 7 mV when the carrier starts, through the varactor's nonlinear capacitance, and returns through the gate resistors and vgate with about 11 ns. The free-running gain steps therefore drift 46 to 78 ppm between the halves of their 22 to 32 ns window at the steepest steps, and each step prints its drift. The signed-off varactor showed the same (84 ppm at ss_hot).

Wake-up bench on the extracted core
   Once the wake-up bench saved the legs' filtered gate (xdut.xvco.xtail.vbf) for the bias's settling, ngspice stopped at wrdata with "no such vector" after the whole 400 ns run on the extracted core, so every wake-up row failed (signoff sim of the wakeup bench at tt, commit e87fbaa). The extracted core names that node xtail_vbf, and signoff renames a path through the core only where the deck places the core itself, as the startup bench does, not inside the macro's subcircuit. The deck now adds both names into one top-level probe through 1e12 ohm to ground each, so the absent name reads 0 V, and the post script reads the probe. At tt the probe equals xtail_vbf at the operating point.

Wake-up run length
   The wake-up bench ran 400 ns so that two READYs fit in it. The first wake-up now ends at 155 ns and the run at 355 ns, with the same 69 ns of sleep and EN phase, which saves 16% of its CPU time (815.7 against 683.7 CPU-seconds at tt on the extracted core, on a shared machine) and moves no figure by more than 0.03%. READY of the first wake-up rises at 130.63 ns at tt, and the post script needs it before 135 ns. READY moves only by whole reference periods (25 ns), so a READY one edge later stops the run with an error rather than a figure.

Bias start-up
   The carrier's start waited for the bias. In the signed-off tail, VBN, VBC and the legs' filtered gate came within 2% of their level 23.1 ns after PWR at tt, 24.0 at ss_hot, 15.5 at ss_cold and 20.7 at ff_hot (startup bench on the schematic), and 33.1 ns after EN at tt on the extracted core (wakeup bench). Everything downstream follows the IREF pin, which floats to VDD in power-down, is dumped into a diode for a fixed RC window, and then makes its last approach on IREF's 10 uA into about 0.5 pF.

   The first attempt kept the bias off in power-down and reshaped the front end: a smaller or larger dump diode, the pin tied to the reference during the window, larger VBN and VBC currents, shorter pmos mirrors, a larger pre-mirror and an lvt follower buffering the reference. The best variant reached 13.0, 22.9 and 10.1 ns at tt, ss_cold and ff_hot. The dump leaves the pin 10% low at tt and ff_hot with a double-size diode and 2 to 4% high at ss_cold with a single one, short pmos devices break the mirror ratio (30 mW at ff_hot at l 0.15), and the follower leaves the reference's pmos source without headroom at 1.62 V.

   The second attempt holds VBN and VBC through power-down. The LO buffer's tail, which also sits on VBN, got its own switch on PWR first, because a held VBN would otherwise turn it on in power-down (about 4 mW at ff_hot). One 0.2 uA ladder from VDD, with its foot at the VBN diode's current density, holds the levels, the diodes and mirror outputs are cut at their sources until a second delay after the dump, the reference, pre-mirror and dump diodes sit on the pin and are cut at their sources, where the switch has the whole supply as drive, and 40 fF from the late edge onto pd cancels the lift that pn and pc's source switches give it. On the schematic this reaches 7.7 ns at tt, 15.5 at ss_hot, 15.1 at ss_cold and 12.3 at ff_hot after PWR, with VBC overshooting 6% at ff_hot. It is the adopted circuit. The powerdown bench reads 3.58 uA at ff_hot on the extracted core with the ladder counted.

   The third attempt aimed at the pin's landing. A five-transistor amplifier driving the reference gates to hold the pin rang at about 400 MHz when referenced to VBN, which closes a second loop through VBN's 9 pF. With its own divider it was stable (11.2 to 11.8 ns at tt), but it saturates while the pin slews, the pin passes its target by 3 to 5%, and it returns only on IREF's current. A kick capacitor from the connecting edge onto the cascode gates' feed removed VBC's dip on the startup bench (5.2 ns at tt), but the same edge falls at power-down and takes the charge back, so VBC waits 27% low at the next EN, and the wakeup bench got slower (10.9 against 10.0 ns at tt). A one-shot kick kept the held level but sagged VBC at ss (17.9 ns at ss_hot).

   What still limits the bias is the pin. At ss_hot the dump leaves it 15 mV low and it creeps back over 10 ns, and at ff_hot the 1.9 ns window leaves it 22 mV high, so VBN and VBC overshoot by 4 and 6%. VBC's held level is 13% low at ss_hot, because the ladder divides VDD while VBC rises with the threshold, and part of it is lost at every power-down. On the extracted core the bias is slower again, 21.5 and 22.6 ns after EN for the two wake-ups at tt against 10.0 ns on the schematic: the connecting edge comes about 3 ns later, and VBN and VBC wait 14% and 27% low at the second EN. The row bias_start (10 ns) therefore stays open. A regulated input whose target tracks the reference diode and whose dump device turns off once the pin is a few mV above it, and a power-down order that opens the cascode gate switches before the gates are pulled down, are what is left to try.

Boost with the fast bias
   With the adopted bias the boost buys 0.16 ns at tt, 0.49 at ss_hot, 0.77 at ss_cold and 0.09 at ff_hot (startup bench on the schematic, BOOST held low against held high), with the boosted amplitude 5.5 to 7.0% above its final value. The boost legs add 0.1 mA to each 1.5 mA half, about 7% more transconductance, which raises the growth rate by about 10% at the small-signal margin of 2.9 at ss_hot, and growth from the bias's arrival to the 10% band takes 5 to 8 ns. The oscillator is current-limited, so its amplitude follows the tail current, and a boost that bought 1 ns (20 to 30% more current) would put the boosted amplitude outside the 10% band before TRIP releases it. The legs were therefore not resized.

Drawn x-high resistors
   Magic extracts a 16-finger x-high resistor 3.15 um longer than its fingers, where res_high_po extracts 4.29 um shorter less 0.13 um a finger, so LVS failed on the hold ladder by 5.4 um until the layout script sized the x-high fingers for it. The 4.5 um and 7 um capacitors of the new delay rows need 1.5 um clear of neighbouring metal 3.

Tail noise at 1 MHz
   With the new varactor the estimate at tt was -110.96 dBc/Hz, 4.0 dB short of the -115 dBc/Hz stretch, and the tail's noise at 1 MHz was 91% of it (pnoise bench on the extracted core at commit e87fbaa). The new connection moved the carrier's common-mode sensitivity at VTUNE 0.9 V to +36.2 MHz/mA into each source, so the tail's conversion did not shrink. A .noise run of the tail alone, with the legs held at the oscillator's source levels, split the legs' common noise current at 1 MHz (1.17e-20 A^2/Hz at tt) into 49% thermal noise of the 1 Mohm leg gate filter, 31% flicker of the reference diode reaching the legs through VBC and their cascodes, and only 10% flicker of the legs themselves, so a mirror of larger area would have bought little. Above the filter's corner the resistor's noise at the gates falls as 1/R, so the leg gate filter is now 6 Mohm and the cascode gate filter 2 Mohm, which brings the common noise to 2.40e-21 A^2/Hz and the estimate to -116.30 dBc/Hz at tt and -118.88 at ss_hot (pnoise bench on the extracted core at commit f407fdf, with the signed-off bias front end). Both filters are bypassed through the wake-up, so their time constants do not slow it. The leg gate filter is 6462 um of poly in 56 bends, and vco_core grew by about 12000 um2 for both filters.

Phase-noise bench time
   The pnoise bench at ss_hot passed the 30 minutes that the sign-off allowed it while the machine ran eight other simulations, in its impulse-sensitivity runs (2258 CPU-seconds at ss_hot and 3057 at tt after the change). Its time-out, with every other bench's, is now three times longer (Sign-off time-outs under CI's load), 90 minutes for this bench. It is a time-out of the run, not a limit on any figure.

Sign-off time-outs under CI's load
   The clean-clone CI run at commit 27032ee was stopped after 70 minutes with its spec check unfinished. With 12 to 14 simulations on the 8 cores every run took about four times as long as in the CI run at e887fa0 (tuning 1104 against 253 s, the longest wake-up 1993 against 540 s), and the model bench passed its 20-minute time-out at every corner. The model, settling and phase-noise benches each run two simulations at once on one of signoff's threads, so the machine carries more simulations than cores. The sign-off's time-outs are now three times longer. Most of the slowdown was the netlist, not the load: the extraction had grown to 403 transistors (Parallel fingers in the extracted core). With each device's fingers merged, the spec check of signoff/amecolpitts.toml took 769 s and its planted faults 85 s on the otherwise idle machine (sign-off run at commit 445337e, outside CI).

Open rows in the sign-off and the newcomer's command
   The CI run at commit 865cf8d failed its spec check, because bias_start and bias_start_mismatch carried an out_of_reach key holding the three attempts as text, and signoff reads each entry as a file. That key belongs only where the specification is locked, so both rows now stand in signoff/pending with their best figures, and the attempts stay under Bias start-up. The sign-off then ends SIGNOFF OPEN on those two rows alone. In the CI run at commit 9994b23 the newcomer's ``make wakeup`` failed although its bench printed every figure, because signoff sim exits 1 where a binding row is missed, and bias_start is missed while it is open. The target now fails only where the bench prints no figures, and prints the exit status beside the rows, and ``make phase-sweep`` and ``make crossings`` do the same and name the rows missed.
