amecolpitts datasheet
=====================

amecolpitts is a 2.4 GHz differential Colpitts VCO for SKY130 at 1.8 V. Each nfet of the core has its gate on the opposite drain, and the carrier is taken at the sources into an AC-coupled source-coupled buffer that drives a mixer switch pair. A 3-bit MIM bank sets the band and a pfet varactor, its well at VTUNE and its source and drain at VSS, tunes within it, so the frequency rises with VTUNE at every code and corner. The tail's bias (VBN and VBC) is held through power-down by a 0.2 uA ladder. At enable the tail runs about 7% above nominal until the envelope detector trips on a strobe, the tail filter's bypass opens on the next rising edge of the reference, and READY rises one edge after that. A Verilog-A model of the oscillator (doc/model.rst) stands in for the analog blocks in logic benches and in records too long for CI.

The figures in this datasheet come from ``bash .ci/run`` on a clean clone at commit 27032ee unless a table says otherwise. That run was stopped after 70 minutes with the spec check of signoff/amecolpitts.toml unfinished, because each simulation took about four times as long as in the run at e887fa0 and the model bench passed its time-out, so the model, settling, phase-noise and band-edge figures come from single runs named beside them, and signoff/pending lists what no whole run has measured. signoff/vco_core.toml ended SIGNOFF PASS in that run. vco_core (pair, Colpitts capacitors, tail and bank) is simulated from its drawn layout, extracted with capacitance only, and the inductor, detector, latch, buffer and kit cells from their schematics. The Source column says which figures come from the model or from the sequencer's logic and flow. The phase noise is an estimate from the impulse sensitivity function, because ngspice has no periodic noise analysis.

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
     - digital supply of the sequencer and the clock gating cells
   * - VSS
     - ground
     -
   * - EN
     - input
     - enable, asynchronous, active high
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

.. list-table:: Figures from the CI run at commit 27032ee, stopped before its spec check ended, and from the single runs named in the Condition column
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
     - 2.1060
     - 2.0326
     - 1.9977
     - 2.2346
     - at most 2.33
     - extracted core
   * - code 7, highest frequency (GHz)
     - VTUNE 1.6 V
     - 2.7342
     - 2.6602
     - 2.6437
     - 2.8248
     - at least 2.55
     - extracted core
   * - least overlap of adjacent codes (MHz)
     - between the VTUNE ends
     - 119.73
     - 93.84
     - 113.26
     - 115.24
     - at least 0
     - extracted core
   * - steady differential amplitude (mV peak)
     - least over codes and VTUNE ends
     - 1049.4
     - 869.3
     - 776.4
     - 1268.7
     - at least 300
     - extracted core
   * - code 0 at VTUNE 0.2 V (GHz)
     - one tuning point, the bank fault's row, signoff sim at commit a9aa89f
     - 2.1062
     - 2.0330
     - 1.9981
     - 2.2346
     - at most 2.33 (project row)
     - extracted core
   * - model frequency error (%)
     - worst of the 8 codes at VTUNE 1.6 V, signoff sim at commit 072a540 (tt) and 143dac2
     - 0.148
     - 0.084
     - 0.108
     - not run
     - at most 1
     - model against extracted core
   * - smallest tuning gain (MHz/V)
     - codes 0 and 7, VTUNE 0.2 to 1.6 V in 0.1 V steps, driven runs, the same runs
     - 45.53
     - 31.85
     - 37.53
     - not run
     - at least 20 (project row)
     - extracted core
   * - tuning gain spread
     - largest over smallest within code 0 or 7, the same runs
     - 3.80
     - 5.33
     - 4.82
     - not run
     - at most 4 (stretch)
     - extracted core
   * - free-running gain step (MHz/V)
     - code 0, VTUNE 1.5 to 1.6 V, the same runs, against 45.53, 31.85 and 55.63 driven
     - 45.96
     - 32.09
     - 56.71
     - not run
     - 
     - extracted core
   * - supply pushing (MHz/V)
     - code 4, VTUNE 0.2, 0.9 and 1.6 V, VDD 20 mV either side
     - 43.7
     - 23.7
     - not finished
     - not finished
     - at most 30 (stretch)
     - extracted core
   * - wake-up, EN to within 10% (ns)
     - code 0, VTUNE 0.2 V, worse of two wake-ups
     - 17.44
     - 24.77
     - 45.04
     - 12.73
     - at most 150
     - extracted core
   * - bias within 2% (ns)
     - EN to VBN, VBC and the legs' filtered gate, the same runs
     - 22.86
     - 29.86
     - 37.57
     - 19.57
     - at most 10 (project row, open)
     - extracted core
   * - EN to READY (ns)
     - the same runs, EN 19.05 ns after a CLK_REF rising edge
     - 81.33
     - 81.41
     - 106.42
     - 81.29
     - at most 150 (project row)
     - extracted core
   * - carrier within (ppm), 200 ns from READY
     - VTUNE 0.2 V and 0.9 V at the earliest READY, signoff sim at commit 27032ee
     - 9.3
     - 
     - 
     - 21.1
     - at most 100 (project row)
     - extracted core
   * - LO at the mixer gates (mV peak, differential)
     - after READY
     - 637.79
     - 520.01
     - 495.35
     - 641.51
     - at least 300
     - extracted core
   * - active power, boost off (mW)
     - VDD, VDDD and IREF
     - 12.049
     - 9.382
     - 8.279
     - 16.029
     - at most 21 at tt
     - extracted core
   * - power-down current (uA)
     - EN low, CLK_REF running
     - 
     - 
     - 
     - 3.5914
     - at most 5
     - extracted core
   * - negative conductance over loss
     - worst of codes 0 and 7 at both VTUNE ends
     - 
     - 2.905
     - 
     - 
     - at least 1.5
     - extracted core
   * - phase noise at 1 MHz (dBc/Hz), estimate
     - 2.44 GHz, signoff sim at commit 27032ee (tt) and f407fdf (ss_hot, before the held bias)
     - -116.75
     - -118.88
     - 
     - 
     - at most -108 at ss_hot
     - extracted core

The six mismatch samples of the wake-up at tt gave 17.06 to 18.11 ns for the envelope and 21.88 to 23.38 ns for the bias. At ss_cold READY comes one reference edge later than at the other corners (106.42 against 81.3 to 81.4 ns), because the latch trips on the strobe after the one it trips on elsewhere, and the ready_fast stretch row (75 ns) is missed there by 31 ns and by 6 ns at the other corners, because READY waits one more edge for the tail filter's bypass to settle. The EN phase sweep (doc/wakeup_phase_sweep.txt) and the crossings of the ranges (doc/crossings.txt) are the runs at commit 01f7794, before the new varactor and the held bias, and were not re-run.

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

Codes 0 and 7 over VTUNE in 0.1 V steps, each point a free-running transistor run of the extracted core, at every corner (``make tuning-steps`` at commit caf463d, doc/tuning_steps.txt, plotted by ``benches/plot_tuning_steps.py``). That run predates the held bias and the new tail filters, which leave the tank alone. The varactor's channel cannot invert, so the frequency rises with VTUNE over the whole range at every code and corner. The model's surface in doc/model.rst still holds the cards of the run at e887fa0, with the signed-off varactor, because the model bench of the CI run at 27032ee passed its time-out.

.. list-table:: Tuning gain of codes 0 and 7 over VTUNE 0.2 to 1.6 V in 0.1 V steps, free-running transistor runs of the extracted core (``make tuning-steps`` at commit caf463d), and the model bench's driven runs (signoff sim at tt at commit 072a540, at ss_hot and ss_cold at commit 143dac2)
   :header-rows: 1

   * - Corner
     - code 0, smallest and largest (MHz/V)
     - code 7, smallest and largest (MHz/V)
     - spread, free-running
     - smallest, driven runs (MHz/V)
     - spread, driven runs
   * - tt
     - 46.0, 173.4
     - 86.1, 251.4
     - 3.77
     - 45.53
     - 3.80
   * - ss_hot
     - 32.1, 170.9
     - 62.5, 250.4
     - 5.33
     - 31.85
     - 5.33
   * - ss_cold
     - 36.8, 179.6
     - 76.1, 267.7
     - 4.89
     - 37.53
     - 4.82
   * - ff_hot
     - 42.1, 172.0
     - 74.8, 240.1
     - 4.08
     - not run
     - not run

The gain is smallest at the bottom of code 0's range and largest in the middle of code 7's. Its spread within a code is over the stretch of 4 at ss_hot and ss_cold, because the varactor's gate reference is a pfet diode, whose level rises about 0.23 V from ss_hot to ss_cold while the varactor's step moves about 0.15 V the other way (doc/design_notes.rst, Varactor gate reference). The free-running steps drift by up to 72 to 90 ppm between the halves of their window, from the gate kick at the carrier's start (doc/design_notes.rst, Gate kick at the carrier's start), against 0.1 V steps of 0.15 to 1.0% of the carrier.

The carrier moves with VDD through the varactor's gate reference. The pushing bench moves VDD 20 mV either side of its corner value with VDDD held, at code 4:

.. list-table:: pushing bench in the CI run at commit 27032ee, extracted core, carrier shift per volt of VDD
   :header-rows: 1

   * - Corner
     - VTUNE 0.2 V (MHz/V)
     - VTUNE 0.9 V (MHz/V)
     - VTUNE 1.6 V (MHz/V)
     - carrier at 0.9 V (GHz)
   * - tt
     - -11.5
     - -43.7
     - -15.6
     - 2.4327
   * - ss_hot
     - -13.0
     - -23.7
     - -7.8
     - 2.3698

The runs at ss_cold and ff_hot did not finish before the CI run was stopped. The stretch of 30 MHz/V is missed at tt, where the signed-off divider gave -177 MHz/V at VTUNE 0.9 V. Ripple of 10 mV on VDD moves the carrier by 0.44 MHz (180 ppm) at tt.

Start-up margin and the cost of boost
-------------------------------------

With BOOST held low, the core's small-signal negative conductance is 2.90 times the tank's loss at its worst (code 0, VTUNE 0.2 V, ss_hot, at least 1.5). The startup bench, one run with BOOST held low and one with it held high:

.. list-table:: startup bench in the CI run at commit 27032ee, extracted core, times from PWR
   :header-rows: 1

   * - Corner
     - within 10%, BOOST low (ns)
     - within 10%, BOOST high (ns)
     - bias within 2%, low and high (ns)
     - power, low (mW)
     - power, high (mW)
     - boosted amplitude
   * - tt
     - 18.39
     - 17.95
     - 20.62, 20.88
     - 12.00
     - 12.39
     - +5.7%
   * - ss_hot
     - 23.27
     - 22.81
     - 27.79, 28.03
     - 9.32
     - 9.68
     - +6.5%
   * - ss_cold
     - 25.01
     - 27.18
     - 25.70, 26.29
     - 8.28
     - 8.56
     - +6.8%
   * - ff_hot
     - 7.93
     - 7.86
     - 16.83, 17.11
     - 15.99
     - 16.65
     - +5.0%

Boost buys 0.44 ns at tt, 0.46 ns at ss_hot and 0.07 ns at ff_hot, and costs 2.2 ns at ss_cold, where the bias also settles 0.6 ns later with BOOST high (the cause was not traced further). It costs 0.3 to 0.7 mW while it is on, until the release about 44 ns after EN (69 ns at ss_cold). The boost legs add about 7% to the pair's current, which raises the growth rate by about 10%, and growth takes 5 to 8 ns once the bias has arrived, so the boost can buy about half a nanosecond. The oscillator is current-limited, and a boost that bought a whole nanosecond would put the boosted amplitude outside the 10% band before TRIP releases it (doc/design_notes.rst, Boost with the fast bias). The carrier's start is set by the bias, which comes within 2% 17 to 28 ns after PWR, and the envelope is within 10% about when the bias is.

Wake-up and frequency settling
------------------------------

.. image:: wakeup_envelope.png

The second wake-up at tt, after a 69 ns sleep, made by ``benches/plot_wakeup.py`` from the wakeup bench of the CI run at commit 27032ee. BOOST falls at 43.96 ns, the bypass opens at 56.50 ns and READY rises at 81.33 ns after EN. The power-down takes VBC about 27% below its level at tt (34% at ss_cold), and in the bench's short sleep the hold ladder restores only part of it, so the second wake-up is the slower one.

.. image:: frequency_settling.png

The carrier in 10 ns windows over 200 ns from READY against the same circuit's settled carrier, made by ``benches/plot_settling.py`` from the settling bench at tt and ff_hot (signoff sim at commit 27032ee, the CI run's settling runs having been stopped). The row reads 9.3 ppm at tt and 21.1 ppm at ff_hot, against 63.9 and 90.9 ppm with the 1 Mohm leg filter. The likely reason, not examined, is that the kick at the bypass's opening now returns six times more slowly. The settled run holds the tail filter's bypass closed, and its residual drift between the halves of its window and the filters' offset with the bypass open are printed beside the figure. The step of the simulation alone moves the absolute frequency by about 0.06% (doc/design_notes.rst), so the figure compares runs at the same step.

Phase noise
-----------

At tt (code 4, VTUNE 0.94 V, 2.4401 GHz) the estimate is -116.75 dBc/Hz at 1 MHz, 1.75 dB inside the -115 dBc/Hz stretch (signoff sim of the pnoise bench at commit 27032ee, 3515 CPU-seconds). The tail's flicker noise is 65.5% of it, the tail's white noise 14.9%, the tank network's loss noise 11.5% and the pair's channel and flicker noise 8.2%. The tail's flicker reaches the carrier through its common-mode sensitivity, +35.9 MHz/mA in the estimator against +34.8 MHz/mA from a direct injection of equal currents into both sources (0.29 dB apart), and the direct injection gives +9.0, +35.3 and +17.7 MHz/mA at VTUNE 0.2, 0.9 and 1.6 V. At ss_hot (code 5, VTUNE 0.98 V) the estimate was -118.88 dBc/Hz with the signed-off bias front end and the new filters (pnoise bench at commit f407fdf), with shares of 46.6% tail flicker, 21.2% tank network, 14.5% pair and 17.8% tail white, and +10.8, +29.3 and +18.6 MHz/mA at the three VTUNE. The ss_hot run on the held bias was stopped with the CI run. The tail's noise at 1 MHz was cut by the 6 Mohm leg gate filter and the 2 Mohm cascode gate filter (doc/design_notes.rst, Tail noise at 1 MHz). The estimate leaves out channel noise in triode beyond gm, noise folded from harmonics above the carrier with its own density, and the common-mode noise of the tank network.

Device voltages
---------------

.. list-table:: Peak device voltages from the tuning and wakeup benches of the CI run at commit 27032ee, extracted core, read after the bias has settled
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
     - 1.307 V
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

Power-down and mismatch
-----------------------

The power-down current at ff_hot is 2.97 uA from VDD, with the bias hold ladder, 0.45 uA from VDDD and 0.17 uA through IREF, with CLK_REF running and TRIP at 0 V. Ten mismatch samples of code 3 at VTUNE 0.9 V gave a frequency spread of 2.06 MHz (one sigma, the samples' standard deviation) and an amplitude imbalance of -0.118 to 0.209%.

Layout
------

.. image:: vco_core_layout.png

vco_core is 75460 um2 (135.0 by 559.0 um) with 453 extracted devices, drawn by ``layout/vco_core.py`` and checked by Magic DRC and netgen LVS in signoff/vco_core.toml (doc/layout.rst). Only vco_core is drawn in the macro. The sequencer's routed layout from the flow stays in build/flow.

Bench CPU time
--------------

.. list-table:: Time of each run during ``bash .ci/run`` at commit e887fa0 on 8 cores, from the first to the last file of its run folder, one ngspice thread a simulation; settling and model run two simulations at once and pnoise several
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, longest run
     - Seconds, all runs
   * - wakeup, whole macro with d_cosim, 4 corners and 6 mismatch samples
     - 10
     - 540
     - 3955
   * - settling, two wake-ups and two settled runs a corner
     - 4
     - 723
     - 2443
   * - pnoise, search, noise decks, ISF and cross-check runs
     - 2
     - 960
     - 1899
   * - model, 24 driven runs, 8 transistor runs and the model a corner
     - 4
     - 478
     - 1841
   * - tuning, 16 points in one session
     - 4
     - 253
     - 973
   * - mismatch
     - 10
     - 28
     - 250
   * - startup, BOOST low and high
     - 4
     - 58
     - 216
   * - powerdown
     - 1
     - 176
     - 176
   * - flow, OpenROAD on 2 cores
     - 1
     - 115
     - 115
   * - sequencer, Icarus and the bench around the model
     - 1
     - 49
     - 49
   * - negres
     - 1
     - 3
     - 3

The spec check took 1498 s and the three planted faults of signoff/amecolpitts.toml 511 s of the 38 minutes of the whole CI run, which is over the 30 minutes that CI aims at. pytest took 205 s and signoff/vco_core.toml under a minute.

.. list-table:: Time of each run during ``bash .ci/run`` at commit 27032ee on 8 cores, measured as above, until the run was stopped after 70 minutes
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, longest run
     - Seconds, all runs
     - State
   * - wakeup
     - 10
     - 1993
     - 14179
     - finished
   * - tuning
     - 4
     - 1104
     - 4304
     - finished
   * - startup
     - 4
     - 235
     - 910
     - finished
   * - mismatch
     - 10
     - 138
     - 1104
     - finished
   * - powerdown
     - 1
     - 780
     - 780
     - finished
   * - flow
     - 1
     - 311
     - 311
     - finished
   * - sequencer
     - 1
     - 115
     - 115
     - finished
   * - negres
     - 1
     - 8
     - 8
     - finished
   * - pushing
     - 4
     - 744
     - 1895
     - tt and ss_hot finished
   * - model
     - 4
     - 1154
     - 4360
     - stopped by its 20-minute time-out
   * - pnoise
     - 2
     - 2570
     - 5063
     - stopped with the run
   * - settling
     - 4
     - 
     - 
     - stopped with the run
   * - band_edge
     - 1
     - 
     - 
     - started as the run was stopped

In the CI run at commit 27032ee every run took about four times as long as at e887fa0 (tuning 1104 against 253 s, wakeup 1993 against 540 s for the longest run), with 12 to 14 simulations on the 8 cores, since the model, settling and phase-noise benches each run two simulations at once on one thread of signoff. How much of the slowdown is this machine's own, and how much the load, was not measured. pytest took 486 s beside it and passed, and signoff/vco_core.toml ended SIGNOFF PASS. The whole run could not end within 30 minutes on this machine, and the sign-off's time-outs are now three times longer (patience = 3), which no whole run has tried yet.

signoff starts the runs of the spec check in the order of the rows that first need them, the locked rows ahead of the project's, on one thread for each core, and counts a command bench as one core whatever it starts itself. The settling bench, first needed by a project row, is therefore the last long bench to start. The planted faults run only after every other check, side by side with two of the eight cores each, and each reruns the row that it names at that row's corners, so the longest fault sets their time. The bank's fault used to rerun the tuning bench at four corners on two cores. It now aims at band_low_edge, whose bench is the tuning bench's first point alone (code 0 at VTUNE 0.2 V), and the power-down fault, one powerdown run at ff_hot, is the longest.

Each bench has a budget in the same seconds as the table above, which a change must keep or pay for with a measured cut elsewhere. Where the bench changed since commit e887fa0, the budget scales its time there by the ratio of CPU seconds measured at tt on the extracted core, on a shared machine, at commit 565dc5a (wakeup, 684 against 816 s for the longer run) and commit a9aa89f (band_edge 65 s and pushing 281 s against 913 s for the tuning bench). The settling bench's run took 1143 s at tt with its two wake-ups first (887 and 945 s, then settled runs of 200 and 186 s), against about 1339 s in the former order, whose second worker ran both settled runs before the second wake-up.

.. list-table:: CPU budget of each bench in CI
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, each run
     - Seconds, all runs
   * - wakeup, 355 ns with two wake-ups
     - 10
     - 460
     - 3320
   * - settling, wake-ups first
     - 4
     - 620
     - 2090
   * - model, with the gain row
     - 4
     - 540
     - 2100
   * - pnoise
     - 2
     - 960
     - 1900
   * - tuning
     - 4
     - 255
     - 975
   * - pushing, six points
     - 4
     - 80
     - 320
   * - mismatch
     - 10
     - 28
     - 250
   * - startup
     - 4
     - 58
     - 216
   * - powerdown
     - 1
     - 176
     - 176
   * - flow
     - 1
     - 115
     - 115
   * - band_edge, one tuning point
     - 4
     - 25
     - 100
   * - sequencer
     - 1
     - 49
     - 49
   * - negres
     - 1
     - 3
     - 3
