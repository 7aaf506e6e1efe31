Design review
=============

The plan was reviewed before design work by reading and hand calculation. A second set of cases was found later by reading the plan and the specification, and a third by reading the first whole circuit, its benches and waveforms, and the plan as revised for it. Each finding below has its failing case, its severity, the fix and the run or test that covers it. A finding whose covering part is not built yet says which part will cover it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A TRIP left high by the last strobe of a wake-up is read at the next EN before any strobe, so BOOST falls and READY rises with no carrier.
     - high
     - The latch is held cleared while STROBE_EN is low, and TRIP is taken only on a falling edge after a strobe since STROBE_EN rose.
     - Sequencer bench cases with TRIP high at EN and through power-down. Row powerdown_trip prints TRIP in power-down after a wake-up.
   * - R2
     - Model parameters from small-signal runs miss the steady Colpitts capacitance by up to 5%.
     - high
     - Parameters come from a driven large-signal run at the steady amplitude.
     - Row model_agreement at every corner, from the model bench, which drives the extracted core across its tank in amplitude stages with the tank's common mode free and never reads the transient frequencies it is compared with. The extraction is tested on a van der Pol conductance across a linear tank with a known steady point (tests/test_model_extract.py). The small-signal resonance sits 5 to 8% above the large-signal carrier on the drawn core, more than the plan's 5%.
   * - R3
     - A synchroniser and gating latency push the first strobe to 50 to 75 ns and the wake-up past its budget.
     - medium
     - STROBE_EN comes from one flop, the timeout is the 5th rising edge, and the bench places EN at its worst phase.
     - Row wakeup, and the phase sweep of make phase-sweep, recorded in doc/wakeup_phase_sweep.txt.
   * - R4
     - Switching a leg at the cascode gate kicks VBN, and the 10 uA diode restores it in about 60 ns.
     - medium
     - VBN and VBC are driven from a 300 uA branch fed by the pre-mirror, and READY comes on the second rising edge after the release, 37.5 ns later, with the filter bypass opened on the first.
     - Row bias_release_settling, and the wakeup bench's VBN settling figures.
   * - R5
     - Half the kit's MIM spread was used, which puts code 0 inside band_low at ff_hot.
     - medium
     - The typical band is 2.18 to 2.72 GHz.
     - Rows band_low and band_high at every corner.
   * - R6
     - The LSB grows with the MIM corner while the varactor shrinks, which uses up the code overlap at ss_hot.
     - medium
     - The varactor spans about 1.6 steps in small signal.
     - Row band_overlap at every corner.
   * - R7
     - Boost and the off bank switches overstress the gate oxide.
     - high
     - The boost legs carry a fifteenth of the nominal current, off switches sit at VDD/2 and the varactor gate at 2/3 of VDD, both held through power-down.
     - Rows wakeup_device_voltage, pair_voltage, varactor_voltage and switch_voltage, read after the bias has settled.
   * - R8
     - IREF kept flowing and the clock tree toggled in power-down.
     - medium
     - The IREF path opens in power-down, the bench's reference is a PMOS source whose current is counted, and CLK_REF stops at one gating cell.
     - Row powerdown_current at ff_hot with CLK_REF running.
   * - R9
     - The verification did not fit the CI time on two cores.
     - medium
     - The sequencer runs through d_cosim, the tuning codes run in one ngspice session, and each bench has a CPU budget.
     - The CPU time of each bench in the datasheet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band, amplitude and wake-up rows can be met on a schematic with no wiring, while the extracted core misses them by its wire capacitance.
     - high
     - vco_core is drawn, and every bench that holds it simulates the netlist extracted in the same run. The first extraction lowered code 7 at ss_hot from 2.589 to 2.448 GHz, so the bank and varactor were widened and the trim cut before the rows were closed.
     - Every row of the tuning, wakeup, settling, startup, negres, powerdown, mismatch and pnoise benches, and signoff/vco_core.toml (drc, lvs, pex, core_negative_conductance).
   * - 2
     - Bias noise of IREF and the mirrors enters both sources together and acts through frequency pushing, which a differential injection does not see.
     - high
     - The estimator also injects at SRC_P and SRC_N together and weights that by the tail current noise from .noise.
     - Row phase_noise at ss_hot.
   * - 3
     - From the second packet on, DET still holds the last envelope and the first strobe trips on it.
     - high
     - DET and DREF are held at VSS while PWR is low, and TRIP is only taken after a strobe passed since STROBE_EN rose.
     - The wakeup bench measures a wake-up that follows an active period and a power-down. Rows release_by_detector and trip_on_carrier.
   * - 4
     - A detector that never trips passes every row, but READY comes at 175 ns.
     - medium
     - The bench fails where BOOST ends by timeout or where TRIP comes before the carrier, and READY has a row of its own.
     - Rows release_by_detector, trip_on_carrier and ready_time. The timeout itself is covered by the sequencer bench.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The bank's divider nodes rose to VDD in power-down and took a microsecond to return, so the carrier was about 3600 ppm off at READY, and the tuning and stress figures were read on a moving bias.
     - high
     - A 2 Mohm hold divider keeps n12 and n09 at their level through power-down, and switched drive dividers in the same ratios drive them stiffly while PWR is high. The tuning and phase-noise benches start at the active operating point.
     - Row frequency_settling (settling bench), and the tuning bench's f_drift_ppm and gate_drift_mv residuals.
   * - C2
     - Boost kept the envelope 32% high until the release, so the wake-up figure was the release time.
     - high
     - Boost legs of 0.1 mA a half keep the boosted amplitude within 7% of nominal, STROBE_EN rises on the first falling edge, the filter bypass opens on the first rising edge after the release and READY on the next.
     - Rows wakeup, wakeup_fast and ready_fast (stretch), release_by_detector and trip_on_carrier; the startup bench prints the settling time with BOOST low and high.
   * - C3
     - The phase noise was tail flicker from the reference diode and pre-mirror, with 0.57 dB of margin, and its common-mode sensitivity had no independent check.
     - high
     - Low-pass filters on the nominal legs' gates and cascode gates, the vbn diode cascoded, the estimator run on the settled carrier with a direct injection beside it and the whole passive network in its tank term.
     - Rows phase_noise, phase_noise_stretch and cm_sensitivity_check.
   * - C4
     - The bench measured only a wake-up 10.3 ns after a rising edge that followed a short sleep.
     - medium
     - The wakeup bench measures the first wake-up from power-down and a second after a short sleep, and every row takes the worse. The phase sweep at tt (doc/wakeup_phase_sweep.txt) puts the latest READY, 106.3 ns, at EN 19.05 ns after a rising edge, so the bench now places EN there; the envelope settles latest at 0.3 ns, 0.7 ns later than at 19.05 ns.
     - Rows wakeup, wakeup_mismatch, ready_time, function and their neighbours; the phase sweep in doc/wakeup_phase_sweep.txt.
   * - C5
     - The LO swing at ss_cold had 5% of margin before extraction.
     - medium
     - The buffer's tail is drawn at the vbn diode's length, so it carries its 2 mA at every corner instead of 1.13 mA at ss_cold.
     - Row function at ss_cold.
   * - C6
     - The oxide figures were read before the bias settled, and the switch figure included on switches.
     - medium
     - Both are read from the active operating point, the switch over off units only.
     - Rows varactor_voltage and switch_voltage.
   * - C7
     - The tank noise source was 3 dB strong and fixed in temperature.
     - low
     - The source is scaled to sqrt(2kT/(R·Ts)) at the run's temperature.
     - circuits/tank_inductor.spice, used by the startup, wakeup and settling benches.
   * - C8
     - Neither a held divider nor a stiff drive alone brings the varactor gates within 100 ppm in time.
     - high
     - Both, with the gate resistors cut to 2.7 kohm because the carrier's start shifts the gates' mean by about 10 mV.
     - Row frequency_settling at mid VTUNE with the earliest READY.
   * - C9
     - A bypass that opens at the release freezes the release kick into the filter.
     - high
     - The bypass has its own control, BYPASS, which opens on the first rising edge after the release, 12.5 ns or more later, and READY rises one edge after that, once the opening's own kick has settled. The boost legs stay on the unfiltered VBN. On the extracted core the bypass halves were widened fourfold, because at ss_cold the narrow ones let the filtered node lag VBN by 14 ns and froze 1.4 mV into it.
     - The sequencer bench's BYPASS checks, rows bias_release_settling and frequency_settling.
   * - C10
     - The filter's own resistor noise and a plain switch's charge step undo the filter.
     - medium
     - 1 Mohm on the legs' 3.4 pF, the resistor counted in .noise, and CMOS bypasses with half-size dummies, of low threshold where the bias sits mid-rail.
     - Rows phase_noise and frequency_settling over 200 ns from READY.
   * - C11
     - A settled frequency from the wake-up run itself needs microseconds of simulation.
     - medium
     - A separate short run of the same macro with the sequencer's outputs held in the READY state starts at the active operating point. The filter bypass is held closed there, because the carrier's start kicks the open filters by millivolts for microseconds, and the run prints how far the open filters settle from the held levels.
     - The settling bench's settled_drift_ppm and filter_offset_uv.
   * - C12
     - READY comes 75 ns after EN at the worst phase.
     - low
     - STROBE_EN rises on the first falling edge. READY now comes one edge later than in the plan, 100.2 ns after EN at the worst phase and corner, because the filter bypass needs an edge of its own (C9); the datasheet gives READY at the worst phase, and ready_fast stays a missed stretch row.
     - Rows ready_time and ready_fast.

Review of the signed-off macro
------------------------------

The signed-off macro was read with its layout, extracted netlist, benches and wake-up waveforms, and short runs of the extracted core were made beside CI. The plan beyond the specification was then read for the way its new targets interact with each other and with the existing rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C13
     - The fine-tune gain changes sign at the top of VTUNE, most at ss_hot (code 0 peaks at 2.1866 GHz at 1.3 V and falls to 2.1673 GHz at 1.6 V), and runs from 2 to 266 MHz/V within code 7 at tt.
     - high
     - Varactor well at VTUNE and p+ source and drain at VSS, so the channel cannot invert, with the gate biased by a pfet diode that centres the accumulation-to-depletion step in the range, and the fixed trim redone to 160 fF a half.
     - Row tuning_monotonic (codes 0 and 7 in 0.1 V steps from the model bench's driven runs, one free-running step a corner beside them) and the stretch row tuning_spread. make tuning-steps records free-running steps at every corner.
   * - C14
     - The wake-up is the bias's start-up: VBN within 2% 27 to 34 ns after EN, the envelope 4 to 5 ns later, and boost buys 0.3 to 0.4 ns.
     - high
     - VBN and VBC are held through power-down by a 0.2 uA ladder, the diodes and mirror outputs are cut at their sources until the reference has landed, and the reference, pre-mirror and dump diodes sit on the IREF pin. The envelope is within 10% 17.5 ns after EN at tt, 24.6 at ss_hot, 45.0 at ss_cold and 13.5 at ff_hot on the extracted core (CI run at commit 9994b23), against 34.1 to 45.3 ns before, but the bias itself takes 19.5 to 37.6 ns, so bias_start (10 ns) stays open after three recorded attempts (doc/design_notes.rst, Bias start-up). Boost buys under 1 ns, and the design notes say why.
     - Rows bias_start and bias_start_mismatch (t_bias_ns of the wakeup bench, VBN, VBC and the legs' filtered gate within 2%), the stretch row wakeup_quick, and the datasheet's boost table.
   * - C15
     - The tail's flicker, converted by the varactor's common-mode sensitivity at the 2.44 GHz point, is 86 to 88% of the phase-noise estimate.
     - medium
     - The tail's noise at 1 MHz was half the 1 Mohm leg gate filter's thermal noise and a third the reference diode's flicker through VBC, and only a tenth the legs' own flicker, so the filters are now 6 Mohm on the leg gates and 2 Mohm on the cascode gates (doc/design_notes.rst, Tail noise at 1 MHz).
     - The stretch rows phase_noise_stretch (tt) and phase_noise_hot_stretch (ss_hot, -114 dBc/Hz), with the pnoise bench printing the common-mode sensitivity at VTUNE 0.2, 0.9 and 1.6 V and the estimate's shares.
   * - C16
     - CI takes 36 to 45 minutes against the 30 that it aims at.
     - medium
     - The macro's benches simulate the extracted core with each device's parallel fingers as m copies, 116 transistors against Magic's 403, which takes a third of the time (doc/design_notes.rst, Parallel fingers in the extracted core). The bank's fault is aimed at the new row band_low_edge, whose bench is one tuning point a corner, so the faults, which signoff runs side by side after the spec check, last about one powerdown run, and vco_core is signed off beside the macro. CI on a clean clone at commit 9994b23 took 15.7 minutes with every row, corner, sample and fault (doc/datasheet.rst, Bench CPU time).
     - CI's wall time on a clean clone, and the datasheet's CPU table.
   * - C17
     - layout/vco_core.py typed every device of the three schematics again.
     - low
     - The layout reads its devices and nets from circuits/colpitts_core.spice, tail_mirror.spice and cap_bank.spice through layout/schematic.py, and stops on a device placed nowhere or missing from the schematic. The new varactor and gate reference were drawn by adding one placement row.
     - LVS of signoff/vco_core.toml, and tests/test_schematic.py.
   * - C18
     - A varactor well at VDD cannot tune the bottom of VTUNE and puts 2.0 to 2.4 V across the oxide at ff_hot.
     - high
     - The well is at VTUNE with the p+ source and drain at VSS (C13).
     - Rows tuning_monotonic and varactor_voltage, which reads the worse of gate to well and gate to source and drain.
   * - C19
     - Holding VBN through power-down turns the LO buffer's tail on, about 4 mW at ff_hot.
     - high
     - The LO buffer's tail has its own switch on PWR before VBN is held, and the hold ladder's 0.2 uA counts in the power-down current.
     - Row powerdown_current at ff_hot.
   * - C20
     - The drawn macro's LVS cannot match circuits/amecolpitts.spice, which holds the inductor, and moving the clock gates into the flow's block would empty the power-down check.
     - high
     - A drawn-macro subcircuit with TANK_P and TANK_N as ports, the inductor outside it, and the gating cells kept as transistor-level kit cells in every simulated netlist.
     - Not built: it belongs to the drawn macro, which follows the drawn detector, latch and buffer.
   * - C21
     - A quadrature mode at today's currents draws about 24 mW at tt, and a phase-error row cannot tell which of the two modes started.
     - medium
     - Currents revisited before the second core, a coupling with a designed phase shift, and a row on the sign of the I-Q phase over seeds, EN phases and a kick towards the wrong mode.
     - Not built: it belongs to the quadrature mode.
   * - C22
     - The new gain sweep, drawn blocks and extracted macro add CPU time while the wake-up runs cannot shorten, because two READYs set by the clock must fit in them.
     - medium
     - The gain row comes from the model bench's driven runs (about 60 CPU-seconds a corner more) with one free-running step a corner, and the wake-up runs end at 355 ns. Splitting the two wake-ups into two runs was not done, because the second wake-up's state after an active period, a sleep and the co-simulated sequencer cannot be handed from one ngspice run to another.
     - CI's wall time, and the datasheet's CPU table.
   * - C23
     - The varactor's gate bias is 2/3 of VDD, so 10 mV of supply ripple moves the 2.44 GHz carrier by 1.8 MHz.
     - medium
     - The gate bias comes from a pfet diode, whose level moves 7 to 9% of a VDD step.
     - Stretch row supply_pushing (pushing bench, code 4 at VTUNE 0.2, 0.9 and 1.6 V, VDD 20 mV either side, VDDD held).
   * - C24
     - make wakeup failed on a fresh clone, because it did not build the layout that its extracted core needs.
     - medium
     - The target builds the layout and its extraction (make extracted).
     - .ci/run runs make wakeup in a fresh clone of the checkout beside the tests.
   * - C25
     - EN high at power-up leaves the sequencer unreset. VDDD below VDD, or code 7 at VTUNE 1.6 V after a short sleep, exceed the power-down or settling limits.
     - medium
     - Datasheet and README state them.
     - No bench runs them.
