amecolpitts datasheet
=====================

amecolpitts is a 2.4 GHz differential Colpitts VCO for SKY130 at 1.8 V. Each nfet of the core has its gate on the opposite drain, and the carrier is taken at the sources into an AC-coupled source-coupled buffer that drives a mixer switch pair. A 3-bit MIM bank sets the band and a pfet varactor tunes within it. At enable the tail runs about 7% above nominal until the envelope detector trips on a strobe, the tail filter's bypass opens on the next rising edge of the reference, and READY rises one edge after that.

Every figure in this datasheet comes from the schematic with estimated wire loads, because vco_core is not drawn yet. Each table names the run that made it. The phase noise is an estimate from the impulse sensitivity function, since ngspice has no periodic noise analysis.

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

.. list-table:: Figures from ``signoff run signoff/amecolpitts.toml``, schematic, worst over the corners that each row names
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
     - 2.163
     - 2.062
     - 2.056
     - 2.280
     - at most 2.33
   * - code 7, highest frequency (GHz)
     - VTUNE 1.6 V
     - 2.708
     - 2.620
     - 2.618
     - 2.802
     - at least 2.55
   * - least overlap of adjacent codes (MHz)
     - over VTUNE
     - 69.8
     - 75.5
     - 68.9
     - 71.8
     - at least 0
   * - steady differential amplitude (mV peak)
     - least over codes and VTUNE
     - 815
     - 744
     - 466
     - 987
     - at least 300
   * - wake-up, EN to within 10% (ns)
     - code 0, VTUNE 0.2 V, second wake-up
     - 78.8
     - 79.1
     - 79.0
     - 78.6
     - at most 150
   * - EN to READY (ns)
     - the same run
     - 115.1
     - 115.2
     - 115.2
     - 115.1
     - at most 150
   * - LO at the mixer gates (mV peak, differential)
     - after READY
     - 529.6
     - 443.5
     - 315.6
     - 514.5
     - at least 300
   * - active power, boost off (mW)
     - VDD, VDDD and IREF
     - 10.41
     - 8.15
     - 6.01
     - 13.40
     - at most 21 at tt
   * - power-down current (uA)
     - EN low, CLK_REF running
     -
     -
     -
     - 3.07
     - at most 5
   * - phase noise at 1 MHz (dBc/Hz), estimate
     - 2.44 GHz, code 6
     - -103.1
     - -108.6
     -
     -
     - at most -108 at ss_hot

The wake-up rows come from one run at each corner. The power-down current is 2.60 uA from VDD, 0.45 uA from VDDD and 0.01 uA through IREF. The six mismatch samples of the wake-up at tt gave 78.77 to 78.80 ns. Ten mismatch samples of code 3 at VTUNE 0.9 V gave a frequency spread of 0.63 MHz (one sigma) at 2.323 GHz and an amplitude imbalance of -0.70 to 0.62%.

The phase noise estimate at ss_hot is 94% flicker noise of the tail current, which the mirrors carry from the IREF diode and the pre-mirror to both sources together. It acts through frequency pushing, which a differential injection does not see. The estimate leaves out the noise of the varactor, the bank switches and the bias resistors.

Start-up margin and its cost
----------------------------

With BOOST held low, the core's small-signal negative conductance is 12.1 to 12.5 mS a half against a tank loss of 2.3 to 4.7 mS a half, a ratio of 2.535 at its worst (code 0, VTUNE 0.2 V, ss_hot, at least 1.5). The nominal tails cost 3.0 mA, 5.4 mW of the 10.4 mW at typical. Boost adds 1.0 mA, 1.8 mW, for the 78 ns until release. Without boost the tank still reaches 466 mV at ss_cold (row startup), so boost only shortens the wake-up.

Device voltages
---------------

.. list-table:: Peak device voltages from the tuning and wakeup benches, schematic
   :header-rows: 1

   * - Device
     - Voltage
     - Worst
     - Corner
     - Limit
   * - pair, Vgs or Vgd, steady
     - peak over codes and VTUNE
     - 1.457 V
     - ss_hot
     - 1.9 V
   * - pair, Vgd during wake-up
     - peak differential tank voltage
     - 1.261 V
     - ff_hot
     - 1.9 V
   * - varactor, gate to well
     - steady
     - 2.042 V
     - ff_hot
     - 1.9 V, not met
   * - off bank switch, drain to gate
     - steady
     - 2.287 V
     - ff_hot
     - 1.9 V, not met

All of these stay below the 1.98 V of the highest supply except the varactor and the off bank switches, which exceed it at ff_hot by 0.06 V and 0.31 V.

Bench CPU time
--------------

.. list-table:: Wall time of each run during a whole ``signoff run`` on 8 cores, one ngspice thread a run
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds, longest run
     - Seconds, all runs
   * - tuning, 16 codes and ends in one session
     - 4
     - 231
     - 880
   * - wakeup, whole macro with d_cosim
     - 10
     - 257
     - 2409
   * - pnoise, search, noise and 2 ISF runs
     - 2
     - 269
     - 531
   * - powerdown
     - 1
     - 171
     - 171
   * - startup
     - 4
     - 17
     - 61
   * - mismatch
     - 10
     - 14
     - 134
   * - negres
     - 1
     - 1
     - 1
   * - sequencer, Icarus
     - 1
     - 3
     - 3

The whole run took 11 min 51 s of wall time on 8 cores, about 70 CPU-minutes.

Plots
-----

.. image:: wakeup_envelope.png

The wake-up envelope at typical, made by ``benches/plot_wakeup.py`` from the wakeup bench.

.. image:: tuning.png

Frequency against VTUNE for the eight codes at each corner, made by ``benches/plot_tuning.py`` from the tuning bench.
