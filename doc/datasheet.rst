amecolpitts datasheet
=====================

amecolpitts is a 2.4 GHz differential Colpitts VCO for SKY130 at 1.8 V. Each nfet of the core has its gate on the opposite drain, and the carrier is taken at the sources into an AC-coupled source-coupled buffer that drives a mixer switch pair. A 3-bit MIM bank sets the band and a pfet varactor tunes within it. At enable the tail runs about 7% above nominal until the envelope detector trips on a strobe, the tail filter's bypass opens on the next rising edge of the reference, and READY rises one edge after that.

Every figure in this datasheet comes from one run, `bash .ci/run` on a clean clone at commit ec07780, unless its table says otherwise. vco_core (pair, Colpitts capacitors, tail and bank) is simulated from its drawn layout, extracted with capacitance only; the inductor, detector, latch, buffer and kit cells from their schematics. The phase noise is an estimate from the impulse sensitivity function, since ngspice has no periodic noise analysis.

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
     - PWR, BOOST, STROBE_EN and READY low, BYPASS high, the latch cleared, DET and DREF held at VSS, CLK_REF stopped at the input gating cell
   * - EN rises
     - PWR and BOOST rise at once, BYPASS stays high, and the gated clock starts on the next rising edge of CLK_REF
   * - first 5 ns after PWR
     - the IREF pin settles into a dummy diode before it reaches the reference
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

.. list-table:: Figures from ``signoff run signoff/amecolpitts.toml`` at commit ec07780, extracted core
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Limit
   * - code 0, lowest frequency (GHz)
     - VTUNE 0.2 V
     - 2.1352
     - 2.0551
     - 2.0406
     - 2.2379
     - at most 2.33
   * - code 7, highest frequency (GHz)
     - VTUNE 1.6 V
     - 2.7656
     - 2.6566
     - 2.7043
     - 2.8329
     - at least 2.55
   * - least overlap of adjacent codes (MHz)
     - over VTUNE
     - 112.9
     - 67.9
     - 110.0
     - 121.6
     - at least 0
   * - steady differential amplitude (mV peak)
     - least over codes and VTUNE
     - 1116
     - 945
     - 894
     - 1300
     - at least 300
   * - wake-up, EN to within 10% (ns)
     - code 0, VTUNE 0.2 V, worse of two wake-ups
     - 34.05
     - 40.78
     - 45.25
     - 28.93
     - at most 150
   * - EN to READY (ns)
     - the same runs, EN 19.05 ns after a CLK_REF rising edge
     - 106.33
     - 106.40
     - 106.42
     - 81.30
     - at most 150 (project row)
   * - carrier within (ppm), 200 ns from READY
     - settling bench alone after ec07780, VTUNE 0.2 V and 0.9 V at the earliest READY
     - 63.9
     - 40.6
     - 36.8
     - 90.9
     - at most 100 (project row)
   * - LO at the mixer gates (mV peak, differential)
     - after READY
     - 678.2
     - 579.4
     - 584.4
     - 626.7
     - at least 300
   * - active power, boost off (mW)
     - VDD, VDDD and IREF
     - 12.91
     -
     -
     -
     - at most 21 at tt
   * - power-down current (uA)
     - EN low, CLK_REF running
     -
     -
     -
     - 2.73
     - at most 5
   * - phase noise at 1 MHz (dBc/Hz), estimate
     - 2.44 GHz
     - -111.76
     - -111.43
     -
     -
     - at most -108 at ss_hot

The power-down current at ff_hot is 1.99 uA from VDD, 0.45 uA from VDDD and 0.29 uA through IREF. The six mismatch samples of the wake-up at tt gave 30.59 to 36.77 ns. Ten mismatch samples of code 3 at VTUNE 0.9 V gave a frequency spread of 1.74 MHz (one sigma) and an amplitude imbalance of -0.098 to -0.062%. The EN phase sweep at tt (doc/wakeup_phase_sweep.txt) gave READY from 84.45 to 106.33 ns and the envelope within 10% from 34.00 to 34.73 ns over 8 phases. The crossings of the ranges (doc/crossings.txt) met every row.

The phase-noise estimate is 88% (tt, code 4, VTUNE 0.87 V) and 86% (ss_hot, code 5, VTUNE 0.78 V) flicker noise of the tail current, which reaches the carrier through its common-mode sensitivity, +32.2 and +38.3 MHz/mA in the estimator against +33.1 and +39.0 MHz/mA from a direct injection of equal currents into both sources. The tank network's loss noise is 3.5 and 4.6%, the pair's channel and flicker noise 4.4 and 4.0%, and the tail's white noise 3.8 and 5.0%. The legs' filter cut the tail's current noise at 1 MHz from 5.9e-19 to 8.8e-21 A^2/Hz on the schematic tail (design notes, Tail flicker).

Start-up margin and the cost of boost
-------------------------------------

With BOOST held low, the core's small-signal negative conductance is 3.04 times the tank's loss at its worst (code 0, VTUNE 0.2 V, ss_hot, at least 1.5). The startup bench, one run with BOOST held low and one with it held high:

.. list-table:: startup bench at commit ec07780, extracted core, 10% settling from PWR
   :header-rows: 1

   * - Corner
     - BOOST low (ns)
     - BOOST high (ns)
     - power, low (mW)
     - power, high (mW)
     - boosted amplitude
   * - tt
     - 33.66
     - 33.27
     - 12.96
     - 13.29
     - +5.4%
   * - ss_hot
     - 37.61
     - 37.27
     - 10.17
     - 10.50
     - +6.3%
   * - ss_cold
     - 39.78
     - 39.37
     - 9.51
     - 9.72
     - +6.6%
   * - ff_hot
     - 28.75
     - 29.03
     - 16.75
     - 17.25
     - +4.9%

Boost buys 0.3 to 0.4 ns at tt, ss_hot and ss_cold, costs 0.3 ns at ff_hot, and costs 0.2 to 0.5 mW while it is on, until the release about 63 ns after EN. Its legs are kept small so that the boosted amplitude stays inside the 10% band, and the wake-up is set by the carrier's growth.

Device voltages
---------------

.. list-table:: Peak device voltages from the tuning and wakeup benches at commit ec07780, extracted core, read after the bias has settled
   :header-rows: 1

   * - Device
     - Voltage
     - Worst
     - Corner
     - Limit
   * - pair, Vgs or Vgd, steady
     - peak over codes and VTUNE
     - 1.762 V
     - ff_hot
     - 1.9 V
   * - pair during wake-up
     - peak differential tank voltage
     - 1.334 V
     - ff_hot
     - 1.9 V
   * - varactor, gate to well
     - steady
     - 1.626 V
     - ff_hot
     - 1.9 V
   * - off bank switch, drain to gate
     - steady, off units only
     - 1.739 V
     - ff_hot
     - 1.9 V

Bench CPU time
--------------

.. list-table:: Time of each run during ``bash .ci/run`` at commit ec07780 on 8 cores, from the first to the last file of its run folder, one ngspice thread a simulation; settling runs two simulations at once and pnoise several
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, longest run
     - Seconds, all runs
   * - wakeup, whole macro with d_cosim, 4 corners and 6 mismatch samples
     - 10
     - 560
     - 3797
   * - settling, two wake-ups and two settled runs a corner
     - 4
     - 747
     - 2891
   * - pnoise, search, noise decks, ISF and cross-check runs
     - 2
     - 903
     - 1794
   * - tuning, 16 points in one session
     - 4
     - 353
     - 1393
   * - mismatch
     - 10
     - 29
     - 233
   * - startup, BOOST low and high
     - 4
     - 50
     - 199
   * - powerdown
     - 1
     - 155
     - 155
   * - sequencer, Icarus
     - 1
     - 15
     - 15
   * - negres
     - 1
     - 3
     - 3

The spec check took 1384 s and the planted fault 240 s of the 29 minutes of the whole CI run, about 180 CPU-minutes in all.

Plots
-----

.. image:: wakeup_envelope.png

The wake-up envelope at typical, made by ``benches/plot_wakeup.py`` from the wakeup bench of the run at commit ec07780.

.. image:: tuning.png

Frequency against VTUNE for the eight codes at each corner, made by ``benches/plot_tuning.py`` from the tuning bench of the run at commit ec07780, extracted core.
