amecolpitts datasheet
=====================

amecolpitts is a 2.4 GHz differential Colpitts VCO for SKY130 at 1.8 V. Each nfet of the core has its gate on the opposite drain, and the carrier is taken at the sources into an AC-coupled source-coupled buffer that drives a mixer switch pair. A 3-bit MIM bank sets the band and a pfet varactor, its well at VTUNE and its source and drain at VSS, tunes within it, so the frequency rises with VTUNE at every code and corner. The tail's bias (VBN and VBC) is held through power-down by a 0.2 uA ladder. At enable the tail runs about 7% above nominal until the envelope detector trips on a strobe, the tail filter's bypass opens on the next rising edge of the reference, and READY rises one edge after that. A Verilog-A model of the oscillator (doc/model.rst) stands in for the analog blocks in logic benches and in records too long for CI.

The figures in this datasheet come from ``bash .ci/run`` on a clean clone at commit 9994b23 unless a table says otherwise. Its spec check and planted faults of signoff/amecolpitts.toml ended SIGNOFF OPEN, with bias_start and bias_start_mismatch as the only open rows, signoff/vco_core.toml ended SIGNOFF PASS and pytest passed, while the newcomer's ``make wakeup`` failed on the exit status that signoff sim gives a missed binding row, which the target now reports instead (see Bench CPU time). vco_core (pair, Colpitts capacitors, tail and bank) is simulated from its drawn layout, extracted by Magic with capacitance only and with each device's parallel fingers as m copies (doc/layout.rst), and the inductor, detector, latch, buffer and kit cells from their schematics. The tables marked as written by ``benches/datasheet_tables.py`` are generated from that run's bench logs. The Source column says which figures come from the model or from the sequencer's logic and flow. The phase noise is an estimate from the impulse sensitivity function, because ngspice has no periodic noise analysis.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     - digital supply of the sequencer and the clock gating cells, at VDD's level. With VDDD below VDD, the VDD-domain gates driven by the sequencer stay partly on, and at ff, 85 C with VDDD at 1.62 V and VDD at 1.98 V the power-down current was seen above the 5 uA limit.
   * - VSS
     - ground
     -
   * - EN
     - input
     - enable, asynchronous, active high. EN must be held low while VDD and VDDD come up, as it is the sequencer's only reset. With EN high at power-up, BOOST can stay on and READY low until EN is toggled.
   * - CLK_REF
     - input
     - 40 MHz reference clock at VDDD levels, gated at the input
   * - IREF
     - input
     - 10 uA reference current, sunk only while EN is high
   * - CODE0 to CODE2
     - input
     - coarse band, binary, static, code 0 is the lowest band
   * - VTUNE
     - input
     - fine tune, 0.2 to 1.6 V, frequency rises with VTUNE
   * - LO_P, LO_N
     - output
     - buffered carrier for the gates of a mixer switch pair
   * - READY
     - output
     - carrier steady, VDDD levels

The cap_bank block has a PWR pin beyond the plan's list, because its bias divider must be off in power-down.

Wake-up sequence
----------------

.. list-table::
   :header-rows: 1

   * - Event
     - Action
   * - EN low
     - PWR, BOOST, STROBE_EN and READY low, BYPASS high, VBN and VBC held, the LO buffer's tail off, the latch cleared, DET and DREF held at VSS, CLK_REF stopped at the input gating cell
   * - EN rises
     - PWR and BOOST rise at once, BYPASS stays high, and the gated clock starts on the next rising edge of CLK_REF
   * - first 3 ns after PWR
     - the IREF pin settles into the dump and reference diodes, while VBN and VBC stay on their held levels
   * - about 1.5 ns after the dump
     - the VBN and VBC diodes, the mirror outputs and the cascode gates connect
   * - first falling edge of the gated clock
     - STROBE_EN rises, and the next rising edge strobes the latch
   * - TRIP high on a falling edge after a strobe
     - BOOST and STROBE_EN fall
   * - fifth rising edge with no TRIP
     - BOOST and STROBE_EN fall by timeout
   * - first rising edge after a release by TRIP
     - BYPASS falls to open the tail filter's bypass
   * - second rising edge after a release by TRIP, or the first after a timeout
     - READY rises and the clock stops (after a timeout BYPASS falls on this edge too)

Results
-------

.. begin table results, written by benches/datasheet_tables.py from the run's bench logs

.. list-table:: Figures from the CI run at commit 9994b23
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - code 0, lowest frequency (GHz)
     - VTUNE 0.2 V
     - 2.1059
     - 2.0326
     - 1.9977
     - 2.2345
     - at most 2.33
     - extracted core
   * - code 7, highest frequency (GHz)
     - VTUNE 1.6 V
     - 2.7342
     - 2.6602
     - 2.6438
     - 2.8248
     - at least 2.55
     - extracted core
   * - least overlap of adjacent codes (MHz)
     - between the VTUNE ends
     - 119.65
     - 93.81
     - 113.12
     - 115.32
     - at least 0
     - extracted core
   * - steady differential amplitude (mV peak)
     - least over codes and VTUNE ends
     - 1048.7
     - 868.7
     - 775.9
     - 1268.2
     - at least 300
     - extracted core
   * - code 0 at VTUNE 0.2 V (GHz)
     - one tuning point, the bank fault's row
     - 2.1059
     - 2.0326
     - 1.9977
     - 2.2345
     - at most 2.33 (project row)
     - extracted core
   * - model frequency error (%)
     - worst of the 8 codes at VTUNE 1.6 V
     - 0.178
     - 0.100
     - 0.138
     - 0.143
     - at most 1
     - model against extracted core
   * - smallest tuning gain (MHz/V)
     - codes 0 and 7, VTUNE 0.2 to 1.6 V in 0.1 V steps, driven runs
     - 45.12
     - 31.62
     - 36.92
     - 42.24
     - at least 20 (project row)
     - extracted core
   * - tuning gain spread
     - largest over smallest within code 0 or 7, the same runs
     - 3.88
     - 5.45
     - 5.07
     - 4.04
     - at most 4 (stretch)
     - extracted core
   * - supply pushing (MHz/V)
     - code 4, VTUNE 0.2, 0.9 and 1.6 V, VDD 20 mV either side
     - 44.1
     - 23.8
     - 30.0
     - 35.7
     - at most 30 (stretch)
     - extracted core
   * - wake-up, EN to within 10% (ns)
     - code 0, VTUNE 0.2 V, worse of two wake-ups
     - 17.51
     - 24.60
     - 44.99
     - 13.50
     - at most 150
     - extracted core
   * - bias within 2% (ns)
     - EN to VBN, VBC and the legs' filtered gate, the same runs
     - 22.86
     - 29.97
     - 37.55
     - 19.53
     - at most 10 (project row, open)
     - extracted core
   * - EN to READY (ns)
     - the same runs, EN 19.05 ns after a CLK_REF rising edge
     - 81.33
     - 81.40
     - 106.42
     - 81.30
     - at most 150 (project row)
     - extracted core
   * - carrier within (ppm), 200 ns from READY
     - VTUNE 0.2 V and 0.9 V at the earliest READY
     - 6.4
     - 9.7
     - 47.0
     - 20.5
     - at most 100 (project row)
     - extracted core
   * - LO at the mixer gates (mV peak, differential)
     - after READY
     - 637.42
     - 519.79
     - 494.76
     - 641.60
     - at least 300
     - extracted core
   * - active power, boost off (mW)
     - VDD, VDDD and IREF
     - 12.047
     - 9.384
     - 8.295
     - 16.007
     - at most 21 at tt
     - extracted core
   * - power-down current (uA)
     - EN low, CLK_REF running
     -
     -
     -
     - 3.5924
     - at most 5
     - extracted core
   * - negative conductance over loss
     - worst of codes 0 and 7 at both VTUNE ends
     -
     - 2.921
     -
     -
     - at least 1.5
     - extracted core
   * - phase noise at 1 MHz (dBc/Hz), estimate
     - 2.44 GHz
     - -116.62
     - -118.91
     -
     -
     - at most -108 at ss_hot
     - extracted core

.. end table results

The six mismatch samples of the wake-up at tt gave 17.00 to 18.08 ns for the envelope and 21.96 to 22.91 ns for the bias. At ss_cold READY comes one reference edge later than at the other corners (106.42 against 81.30 to 81.40 ns), because the latch trips on the strobe after the one it trips on elsewhere, and the ready_fast stretch row (75 ns) is missed there by 31 ns and by 6 ns at the other corners, because READY waits one more edge for the tail filter's bypass to settle.

Over 8 EN phases of CLK_REF at tt (``make phase-sweep`` at commit f80cc6b, doc/wakeup_phase_sweep.txt) the wake-up takes 17.43 to 17.98 ns, the bias 22.78 to 23.12 ns and READY 78.21 to 100.08 ns, since READY is counted in reference edges. At the four crossings of the supply, temperature and passive ranges (``make crossings`` at commit ea9bd55, doc/crossings.txt) every row of the specification is met, with the wake-up at 15.95 to 20.56 ns, the least amplitude at 1003.5 mV and the power-down current at most 3.01 uA, and bias_start, ready_fast and wakeup_quick are missed as at the corners.

The sequencer's rows:

.. list-table:: Logic and flow figures from the same run
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Source
   * - sequencer bench, failed checks
     - 0 of 6691 (3217 in Icarus, 3474 around the model in ngspice)
     - 0
     - Icarus and the model
   * - outputs unknown after reset
     - 0
     - 0
     - Icarus
   * - violations after detailed routing
     - 0
     - 0
     - OpenROAD
   * - setup and hold slack, slow (ss_100C_1v60), 5% derate
     - 8.758 ns and 0.868 ns
     - at least 0
     - OpenROAD
   * - setup and hold slack, fast (ff_n40C_1v95), 5% derate
     - 10.118 ns and 0.237 ns
     - at least 0
     - OpenROAD

The sequencer synthesises to 30 cells (357 um2) and is placed and routed in a 38.5 um square. Its 40 MHz clock uses both edges, EN is an asynchronous reset whose release cannot meet a clock edge, and TRIP is sampled on the falling edge after a strobe (flow/sequencer.sdc). The slack is read on the routed layout with one corner's Liberty at a time, with the flow's nominal RC at both, and the fast Liberty is at 1.95 V against ff_hot's 1.98 V. One path is not timed: when STROBE_EN falls after a falling edge, the latch clears and TRIP falls, which STA cannot follow through the analog latch. On the routed layout at the fast corner STROBE_EN falls 0.70 ns after the falling edge at the port while the capturing flops' clock arrives at about 0.2 ns, which leaves about 0.4 ns before the latch's own delay. That margin was worked out by hand from the flow's reports and is not checked by the flow script.

Frequency against code and VTUNE
--------------------------------

.. image:: tuning_steps.png

Codes 0 and 7 over VTUNE in 0.1 V steps, each point a free-running transistor run of the extracted core, at every corner (``make tuning-steps`` at commit caf463d, doc/tuning_steps.txt, plotted by ``benches/plot_tuning_steps.py``). That run predates the held bias and the new tail filters, which leave the tank alone. The varactor's channel cannot invert, so the frequency rises with VTUNE over the whole range at every code and corner. The model's surface in doc/model.rst holds the cards that the model bench extracted in the CI run at commit 9994b23.

The tuning_monotonic row reads the same steps from the model bench's driven runs, and one free-running step a corner, code 0 from 1.5 to 1.6 V, confirms them within 1 MHz/V:

.. begin table gains, written by benches/datasheet_tables.py from the run's bench logs

.. list-table:: Tuning gain of codes 0 and 7 over VTUNE 0.2 to 1.6 V in 0.1 V steps, the model bench's driven transistor runs of the extracted core in the CI run at commit 9994b23
   :header-rows: 1

   * - Corner
     - code 0, smallest and largest (MHz/V)
     - code 7, smallest and largest (MHz/V)
     - spread
     - code 0 from 1.5 to 1.6 V, free-running (MHz/V)
     - the same step, driven (MHz/V)
   * - tt
     - 45.1, 175.2
     - 84.0, 263.8
     - 3.88
     - 45.49
     - 45.12
   * - ss_hot
     - 31.6, 172.4
     - 61.6, 262.1
     - 5.45
     - 31.86
     - 31.62
   * - ss_cold
     - 36.9, 187.2
     - 73.0, 286.2
     - 5.07
     - 55.70
     - 54.76
   * - ff_hot
     - 42.2, 170.6
     - 72.8, 246.3
     - 4.04
     - 42.05
     - 42.24

.. end table gains

The gain is smallest at the bottom of code 0's range at ss_cold and at its top elsewhere, and largest in the middle of code 7's. Its spread within a code is over the stretch of 4 at ss_hot, ss_cold and ff_hot, because the varactor's gate reference is a pfet diode, whose level rises about 0.23 V from ss_hot to ss_cold while the varactor's step moves about 0.15 V the other way (doc/design_notes.rst, Varactor gate reference). The free-running runs of ``make tuning-steps`` gave a smallest gain of 46.0, 32.1, 36.8 and 42.1 MHz/V and a spread of 3.77, 5.33, 4.89 and 4.08 at tt, ss_hot, ss_cold and ff_hot. Their steps drift by up to 72 to 90 ppm between the halves of their window, from the gate kick at the carrier's start (doc/design_notes.rst, Gate kick at the carrier's start), against 0.1 V steps of 0.15 to 1.0% of the carrier.

The carrier moves with VDD through the varactor's gate reference. The pushing bench moves VDD 20 mV either side of its corner value with VDDD held, at code 4, and prints the drift between the halves of each run's window beside the shift:

.. begin table pushing, written by benches/datasheet_tables.py from the run's bench logs

.. list-table:: pushing bench in the CI run at commit 9994b23, extracted core, carrier shift per volt of VDD
   :header-rows: 1

   * - Corner
     - VTUNE 0.2 V (MHz/V)
     - VTUNE 0.9 V (MHz/V)
     - VTUNE 1.6 V (MHz/V)
     - carrier at 0.9 V (GHz)
     - residual drift (ppm)
   * - tt
     - -11.7
     - -44.1
     - -15.6
     - 2.4327
     - 33
   * - ss_hot
     - -13.1
     - -23.8
     - -7.8
     - 2.3698
     - 43
   * - ss_cold
     - 6.2
     - -30.0
     - -10.3
     - 2.2946
     - 58
   * - ff_hot
     - -24.9
     - -35.7
     - -12.9
     - 2.5560
     - 56

.. end table pushing

The stretch of 30 MHz/V is missed at tt (44.1 MHz/V) and ff_hot (35.7 MHz/V), at VTUNE 0.9 V in both, and ss_cold reads 30.0 MHz/V. The signed-off divider gave -177 MHz/V at tt. Ripple of 10 mV on VDD moves the carrier by 0.44 MHz (180 ppm) at tt.

Start-up margin and the cost of boost
-------------------------------------

With BOOST held low, the core's small-signal negative conductance is 2.90 times the tank's loss at its worst (code 0, VTUNE 0.2 V, ss_hot, at least 1.5). The startup bench, one run with BOOST held low and one with it held high:

.. begin table startup, written by benches/datasheet_tables.py from the run's bench logs

.. list-table:: startup bench in the CI run at commit 9994b23, extracted core, times from PWR
   :header-rows: 1

   * - Corner
     - within 10%, BOOST low (ns)
     - within 10%, BOOST high (ns)
     - bias within 2%, low and high (ns)
     - power, low (mW)
     - power, high (mW)
     - boosted amplitude
   * - tt
     - 18.30
     - 17.69
     - 20.60, 20.82
     - 11.98
     - 12.36
     - +5.7%
   * - ss_hot
     - 22.80
     - 22.37
     - 27.81, 28.04
     - 9.37
     - 9.71
     - +6.5%
   * - ss_cold
     - 24.45
     - 26.61
     - 25.68, 26.46
     - 8.28
     - 8.56
     - +6.8%
   * - ff_hot
     - 8.04
     - 7.86
     - 16.89, 17.16
     - 16.14
     - 16.56
     - +5.0%

.. end table startup

Boost buys 0.61 ns at tt, 0.43 ns at ss_hot and 0.18 ns at ff_hot, and costs 2.16 ns at ss_cold, where the bias also settles 0.8 ns later with BOOST high (the cause was not traced further). It costs 0.3 to 0.4 mW while it is on, until the release about 44 ns after EN (69 ns at ss_cold). The boost legs add about 7% to the pair's current, which raises the growth rate by about 10%, and growth takes 5 to 8 ns once the bias has arrived, so the boost can buy about half a nanosecond. The oscillator is current-limited, and a boost that bought a whole nanosecond would put the boosted amplitude outside the 10% band before TRIP releases it (doc/design_notes.rst, Boost with the fast bias). The carrier's start is set by the bias, which comes within 2% 17 to 28 ns after PWR, and the envelope is within 10% about when the bias is.

Wake-up and frequency settling
------------------------------

.. image:: wakeup_envelope.png

The second wake-up at tt, after a 69 ns sleep, made by ``benches/plot_wakeup.py`` from the wakeup bench of the CI run at commit 9994b23. BOOST falls at 43.96 ns, the bypass opens at 56.50 ns and READY rises at 81.33 ns after EN. The power-down takes VBC about 27% below its level at tt (34% at ss_cold), and in the bench's short sleep the hold ladder restores only part of it, so the second wake-up is the slower one.

.. image:: frequency_settling.png

The carrier in 10 ns windows over 200 ns from READY against the same circuit's settled carrier, made by ``benches/plot_settling.py`` from the settling bench of the CI run at commit 9994b23 at every corner. The settled run holds the tail filter's bypass closed, and its residual drift between the halves of its window and the filters' offset with the bypass open are printed beside the figure:

.. begin table settling, written by benches/datasheet_tables.py from the run's bench logs

.. list-table:: settling bench in the CI run at commit 9994b23, extracted core
   :header-rows: 1

   * - Corner
     - VTUNE 0.2 V (ppm)
     - mid range (ppm)
     - READY at 0.2 V (ns)
     - READY at mid range (ns)
     - settled run's drift (ppm)
     - filter offset (uV)
   * - tt
     - 6.4
     - 5.8
     - 100.08
     - 84.45
     - 2.6
     - 21.7
   * - ss_hot
     - 9.7
     - 7.6
     - 100.15
     - 84.52
     - 10.4
     - 138.6
   * - ss_cold
     - 8.8
     - 47.0
     - 100.17
     - 84.54
     - 6.6
     - 11.8
   * - ff_hot
     - 20.5
     - 14.4
     - 100.04
     - 84.41
     - 3.7
     - 93.8

.. end table settling

The worst is the mid-range run at ss_cold, +47.0 ppm in the first window after READY and -11.0 ppm 200 ns later. The step of the simulation alone moves the absolute frequency by about 0.06% (doc/design_notes.rst), so the figure compares runs at the same step.

At the top of VTUNE (code 7, 1.6 V) the first window after READY was seen beyond 100 ppm at ss_cold after a short sleep, because the legs' filtered gate is held off VBN when the bypass opens.

Phase noise
-----------

The estimate at tt is -116.62 dBc/Hz at 1 MHz, 1.62 dB inside the -115 dBc/Hz stretch, and at ss_hot -118.91 dBc/Hz, 4.91 dB inside the -114 dBc/Hz stretch, each at the code and VTUNE that put the carrier at 2.44 GHz:

.. begin table phase_noise, written by benches/datasheet_tables.py from the run's bench logs

.. list-table:: pnoise bench in the CI run at commit 9994b23, extracted core, estimate at 1 MHz offset
   :header-rows: 1

   * - Corner
     - code, VTUNE, carrier
     - dBc/Hz
     - tail flicker (%)
     - tail white (%)
     - tank network (%)
     - pair (%)
     - common mode at VTUNE 0.2, 0.9, 1.6 V (MHz/mA)
     - estimator against injection (dB)
   * - tt
     - 4, 0.94 V, 2.4401 GHz
     - -116.62
     - 63.5
     - 14.3
     - 11.2
     - 11.0
     - 9.4, 36.5, 17.8
     - 0.04
   * - ss_hot
     - 5, 0.96 V, 2.4404 GHz
     - -118.91
     - 43.1
     - 17.6
     - 23.0
     - 16.3
     - 8.5, 27.7, 17.8
     - 0.04

.. end table phase_noise

The shares are of the noise at 1 MHz, the tail's flicker and white noise, the tank network's loss noise and the pair's channel and flicker noise. The tail's flicker reaches the carrier through the common-mode sensitivity, the carrier's shift for equal currents injected into both sources, which is printed at VTUNE 0.2, 0.9 and 1.6 V. At the noise point the estimator's own sensitivity (+35.87 MHz/mA at tt, +26.22 MHz/mA at ss_hot) lies 0.04 dB from a direct injection. The tail's noise at 1 MHz was cut by the 6 Mohm leg gate filter and the 2 Mohm cascode gate filter (doc/design_notes.rst, Tail noise at 1 MHz). The estimate leaves out channel noise in triode beyond gm, noise folded from harmonics above the carrier with its own density, and the common-mode noise of the tank network.

Device voltages
---------------

.. begin table devices, written by benches/datasheet_tables.py from the run's bench logs

.. list-table:: Peak device voltages from the tuning and wakeup benches of the CI run at commit 9994b23, extracted core, read after the bias has settled
   :header-rows: 1

   * - Device
     - Voltage
     - Worst
     - Corner
     - Limit
   * - pair, Vgs or Vgd, steady
     - peak over codes and VTUNE ends
     - 1.720 V
     - ff_hot
     - 1.9 V
   * - pair during wake-up
     - peak differential tank voltage
     - 1.306 V
     - ff_hot
     - 1.9 V
   * - varactor, gate to well or to source and drain
     - steady, the worse of the two
     - 1.607 V
     - ff_hot
     - 1.9 V
   * - off bank switch, drain to gate
     - steady, off units only
     - 1.696 V
     - ff_hot
     - 1.9 V

.. end table devices

Power-down and mismatch
-----------------------

The power-down current at ff_hot is 2.97 uA from VDD, with the bias hold ladder, 0.45 uA from VDDD and 0.17 uA through IREF, with CLK_REF running and TRIP at 0 V. Ten mismatch samples of code 3 at VTUNE 0.9 V gave a frequency spread of 2.52 MHz (one sigma, the samples' standard deviation) and an amplitude imbalance of -0.325 to -0.080%.

Layout
------

.. image:: vco_core_layout.png

vco_core is 75460 um2 (135.0 by 559.0 um) with 453 extracted devices (166 with parallel fingers merged), drawn by ``layout/vco_core.py`` and checked by Magic DRC and netgen LVS in signoff/vco_core.toml (doc/layout.rst). Only vco_core is drawn in the macro. The sequencer's routed layout from the flow stays in build/flow.

Bench CPU time
--------------

``bash .ci/run`` on a clean clone at commit 9994b23 took 943 s (15.7 minutes) on 8 cores. Its spec check of signoff/amecolpitts.toml took 811 s and the three planted faults 85 s, with pytest on a copy of the sources (203 s), signoff/vco_core.toml and the newcomer's ``make wakeup`` beside them. signoff starts the runs of the spec check on one thread for each core, in the order of the rows that first need them, and counts a command bench as one core, although the model and settling benches run two simulations at once and pnoise several, so the load reached about 15. Each time below is a run's wall time under that load, one ngspice thread a simulation:

.. begin table times, written by benches/datasheet_tables.py from the run's bench logs

.. list-table:: Time of each run in the CI run at commit 9994b23, from the first to the last file of its run folder
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, longest run
     - Seconds, all runs
   * - wakeup
     - 10
     - 297
     - 2127
   * - model
     - 4
     - 297
     - 1173
   * - settling
     - 4
     - 350
     - 1086
   * - pnoise
     - 2
     - 446
     - 845
   * - tuning
     - 4
     - 152
     - 582
   * - pushing
     - 4
     - 79
     - 289
   * - startup
     - 4
     - 36
     - 132
   * - flow
     - 1
     - 123
     - 123
   * - powerdown
     - 1
     - 114
     - 114
   * - mismatch
     - 10
     - 12
     - 113
   * - band_edge
     - 4
     - 17
     - 56
   * - sequencer
     - 1
     - 47
     - 47
   * - negres
     - 1
     - 2
     - 2
   * - all
     - 50
     -
     - 6689

.. end table times

The CI runs at commit e887fa0 (38 minutes) and 27032ee (stopped after 70 minutes) simulated Magic's netlist of vco_core with one device a finger. With the held bias and the new varactor it had grown to 403 transistors and 2400 equations, and a tuning point took 36 s. The netlist with parallel fingers merged has 116 transistors and 965 equations, and the same point takes 11.4 s (doc/design_notes.rst, Parallel fingers in the extracted core). That cut pays for the gain row's 14 driven runs a corner in the model bench, the wake-up runs of 355 ns with two READYs and the longer phase-noise and settling runs. The wake-up runs cannot be shortened or split, because the second wake-up's state after an active period, a sleep and the co-simulated sequencer cannot be handed from one ngspice run to another.

Each bench has a budget, which a change must keep or pay for with a measured cut elsewhere. The budget is the wall time of the run above under CI's load, rounded up to 10 s:

.. list-table:: Budget of each bench in CI, seconds under CI's load
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, longest run
     - Seconds, all runs
   * - wakeup, 355 ns with two wake-ups, 4 corners and 6 mismatch samples
     - 10
     - 300
     - 2130
   * - model, 38 driven runs, 9 transistor runs and the model a corner
     - 4
     - 300
     - 1180
   * - settling, two wake-ups and two settled runs a corner
     - 4
     - 350
     - 1090
   * - pnoise, search, noise decks, impulse-sensitivity and cross-check runs
     - 2
     - 450
     - 850
   * - tuning, 16 points in one session
     - 4
     - 160
     - 590
   * - pushing, six points
     - 4
     - 80
     - 290
   * - startup, BOOST low and high
     - 4
     - 40
     - 140
   * - flow, OpenROAD on 2 cores
     - 1
     - 130
     - 130
   * - powerdown
     - 1
     - 120
     - 120
   * - mismatch
     - 10
     - 20
     - 120
   * - band_edge, one tuning point
     - 4
     - 20
     - 60
   * - sequencer, Icarus and the bench around the model
     - 1
     - 50
     - 50
   * - negres
     - 1
     - 10
     - 10

The newcomer's ``make wakeup`` failed in that run, although the bench printed every figure, because signoff sim exits with status 1 where a binding row is missed, and bias_start is missed while it is open. The target now fails only where the bench prints no figures, and says when signoff sim exited 1. ``make wakeup`` alone on a fresh clone then took 147 s with its build, and ``bash .ci/run`` on a clean clone passed at commit 4868dea in 897 s (spec check 760 s, faults 88 s) and at commit fd362da in 1018 s (spec check 879 s, faults 94 s), each with every figure as at 9994b23.
