Oscillator model
================

The Verilog-A module ``amecolpitts_vco`` (``model/amecolpitts.va``) stands in for the analog blocks of the macro in logic benches, and the model bench compares it with the transistors. It carries two states, the carrier's phase and its envelope, and its frequency follows the tank's capacitance over code, VTUNE and amplitude. OpenVAF compiles it to ``build/model/amecolpitts.osdi`` (``make model``), and ngspice loads that with ``pre_osdi`` or an ``osdi`` line in ``.spiceinit``. An instance has an N prefix and names a ``.model`` card of type ``amecolpitts_vco``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - tank_p, tank_n
     - output
     - carrier, v_cm ± a/2·cos(2π·θ) against vss
   * - env
     - output
     - envelope a, the peak differential tank amplitude, against vss
   * - code0, code1, code2
     - input
     - band code, compared with v_logic, static
   * - vtune
     - input
     - fine tune, in volts against vss
   * - pwr, boost
     - input
     - tails on and boost on, through a smooth step 0.5·(1 + tanh((V − v_logic)/0.05))
   * - vss
     - inout
     - reference

No input draws current.

Equations
---------

Every capacitance is differential, between tank_p and tank_n, and the inductor l_tank has r_tank in series. A bank unit is on for a code bit of 0, so code 0 (code0 + 2·code1 + 4·code2) is the lowest band and dc_code0 is zero.

.. code-block:: text

   c_total = c_core + dc_code(code) + dc_var(code, vtune) + c_load + c_amp·(a − a_ss)
   dc_var  = dc_var_low(vtune) + (dc_var_high(vtune) − dc_var_low(vtune))·code/7
   ω0      = sqrt(1/(l_tank·c_total) − (r_tank/l_tank)²)
   δ       = −0.5·h_harm/(ω0·c_total)²
   dθ/dt   = f = ω0·(1 + δ)/(2π)

   σ(a)    = p·[(1 − b)·σ_on·(1 − (a/a_ss)²) + b·σ_boost·(1 − (a/a_boost)²)] + (1 − p)·σ_off
   a_noise = sqrt(2·k·T/c_total)
   da/dt   = σ(a)·a − (1 − p)·σ_off·a_noise

δ is Groszkowski's harmonic shift. dc_var_low and dc_var_high are the varactor's change from VTUNE 0.2 V at codes 0 and 7, each linear between the eight points VTUNE = 0.2, 0.4, … 1.6 V and flat beyond them. The varactor is taken at two codes because its capacitance is averaged over the swing, and the steady amplitude grows with the code. p and b are the smooth levels of pwr and boost, and T is the simulator's temperature.

An envelope of zero would never grow. The last term holds a at the tank's thermal amplitude a_noise in power-down, where a settles to it at σ_off, and vanishes with the tails on, so the growth from the floor runs at σ_on or σ_boost. At the operating point θ is 0 and a takes its steady value, a_noise, a_ss or a_boost by pwr and boost, so a deck may start with the tails on.

Parameters
----------

Every parameter of the table must be on the card, and a card that leaves one out stops the run, because the card is written by the model bench. The typical values are those of ``tests/cases/model_tt.inc``, the model bench's card at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Typical
     - Description
   * - l_tank, r_tank
     - H, ohm
     - 5e-9, 7.67
     - tank inductor and its series loss
   * - c_core
     - F
     - 1.093e-12
     - core with its bank, varactor and buffer at code 0, VTUNE 0.2 V and a_ss
   * - c_load
     - F
     - 2.5e-15
     - envelope detector on the tank
   * - c_amp
     - F/V
     - 28e-15
     - change of the core's capacitance with amplitude, mean over codes at VTUNE 0.2 V
   * - h_harm
     - S²
     - 9.6e-8
     - odd harmonic currents of the core for Groszkowski's shift, mean over codes
   * - dc_code1 … dc_code7
     - F
     - −37.5e-15 to −307.5e-15
     - change from code 0 at VTUNE 0.2 V
   * - dc_var_low1 … dc_var_low8, dc_var_high1 … dc_var_high8
     - F
     - 0 falling to −139.6e-15 and −132.6e-15
     - change from VTUNE 0.2 V at the VTUNE points, at code 0 and code 7
   * - a_ss, a_boost
     - V
     - 1.121, 1.179
     - steady amplitude at code 0 and VTUNE 0.2 V, without and with boost
   * - sigma_on, sigma_boost
     - 1/s
     - 2.67e9, 2.76e9
     - small-signal growth rate with the tails on and with boost, positive
   * - sigma_off
     - 1/s
     - −0.94e9
     - decay rate with the tails off, negative
   * - v_cm, v_logic
     - V
     - 1.8, 0.9
     - common mode of the carrier, threshold of the logic inputs

The instance parameter ``steps_per_cycle`` (default 32) bounds the time step to that fraction of a carrier cycle, because the phase alone sets no step. A bench that never reads the carrier gives it 0 and runs about five times faster.

Extraction
----------

The model bench (``benches/model_agreement.py``) writes the card at each corner from block runs of the extracted core in the same signoff run, and never from the free-running frequencies that it compares the model with.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - l_tank, r_tank
     - the tank inductor alone, small-signal impedance at 2.44 GHz
   * - c_core, dc_code, c_amp, h_harm
     - the core driven by one floating source across its tank at a fixed frequency, in stages of 0.8, 1.2, 1.6 and 2 V, each code at VTUNE 0.2 V
   * - dc_var_low, dc_var_high
     - the same drive at codes 0 and 7, at each VTUNE point
   * - c_load
     - the envelope detector's current in the same runs
   * - a_ss, a_boost
     - the amplitude where the core's conductance meets the detector's and the inductor's loss, code 0 at VTUNE 0.2 V, with BOOST low and high
   * - sigma_on, sigma_boost, sigma_off
     - small-signal conductances by the negres bench's method at code 0 and VTUNE 0.2 V, with the tails on, with boost, and with IREF at zero and the bank biased, over twice the small-signal capacitance

The inductor stays in place during the drive, so the tank's common mode moves and carries its second harmonic as it does in oscillation. Each block is read through its own ammeters. A stage is read over its last four carrier periods. The steady amplitude comes from a quadratic through the three stages nearest the zero of the net conductance, and the capacitance and harmonic content are read there. The fundamental of the core's current gives its capacitance, and the third, fifth and seventh harmonics give h_harm = Σ n/(n²−1)·|I_n|²/|V_1|². The core's capacitance depends on the drive frequency, so a probe at code 0 driven at its small-signal resonance sets the ratio of the large-signal carrier to that resonance, and every run is driven at its own small-signal resonance times that ratio.

The model is then run at every code at VTUNE 1.6 V and compared with the transistors' free-running carrier, started from the active operating point and read from 22 to 32 ns. The worst error is the figure of the row model_agreement, and each run's drift between the halves of its window is printed beside it.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Run by
     - What it holds
   * - model tests
     - ``tests/test_model.py``
     - frequency within 50 ppm of the equations above at ten points of code, VTUNE and boost, the amplitude and harmonic terms included, growth at σ_on and σ_boost from ten times a_noise and decay at σ_off within 1%, a_noise in power-down, and a failed run for a card with a missing, misspelt, unreadable or out-of-range parameter
   * - sequencer around the model
     - ``tests/sequencer/run.sh``, ten wake-ups
     - every output of the sequencer and both clock gates against the sequence table, with the detector and latch in XSPICE
   * - long wake-up set
     - ``make model-wakeups``
     - 320 seeded wake-ups, recorded in ``doc/model_wakeups.txt``
   * - frequency surface
     - ``make model-surface``
     - the model at every code over VTUNE at each corner's card, recorded in ``doc/model_surface.txt`` and ``doc/model_surface.png``

With the cards that the model bench extracted in the CI run at commit 9994b23, the model lies between −0.08% and +0.11% of that bench's driven transistor runs of codes 0 and 7 over VTUNE in 0.1 V steps at every corner (``doc/model_surface.txt``). The card takes the varactor at 0.2 V steps, so the points between them test the model's interpolation.

The bench around the model places the sequencer (through d_cosim), the kit's two clock gates and the EN buffer as in the macro top, with CLK_REF through 50 ohm. The detector is a comparison of env with a trip level, and the latch a flip-flop clocked by STROBE and held cleared while STROBE_EN is low. A second flip-flop, set in power-down and overwritten by the first strobe, stands for a latch that kept its decision, so that TRIP is high when EN rises. A case whose level stays out of reach is a detector that never trips, and one whose level falls late trips on a later strobe. Each output is read through a probe that calls anything between 10% and 90% of VDD unknown. An output edge must start no earlier than 0.25 ns before its clock or EN edge and end within 1.5 ns of it, and each output is read four times a CLK_REF period away from its edges. An unknown reading fails. EN is never placed within 1 ns before a CLK_REF rising edge, where it races the input clock gate and the table gives no single answer.
