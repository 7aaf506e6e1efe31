Design review
=============

The plan was reviewed before design work by reading and hand calculation. A second set of cases was found later by reading the plan and the specification. Each finding below has its failing case, its severity, the fix and the run or test that covers it. A finding whose covering part is not built yet says which part will cover it.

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
     - Pending, the model and its extraction test are not built.
   * - R3
     - A synchroniser and gating latency push the first strobe to 50 to 75 ns and the wake-up past its budget.
     - medium
     - STROBE_EN comes from one flop, the timeout is the 5th rising edge, and the bench places EN at its worst phase.
     - Row wakeup. The phase sweep (make phase-sweep) is written but its results are not recorded yet.
   * - R4
     - Switching a leg at the cascode gate kicks VBN, and the 10 uA diode restores it in about 60 ns.
     - medium
     - VBN and VBC are driven from a 300 uA branch fed by the pre-mirror, and READY waits two rising edges after release.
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
     - The boost legs carry a third of the nominal current, off switches sit at 0.9 V and the varactor gate at 2/3 of VDD.
     - Rows wakeup_device_voltage, pair_voltage, varactor_voltage and switch_voltage. The varactor and the off switches still exceed 1.9 V at ff_hot and stay pending.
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
     - The tuning, wakeup, startup and pnoise benches will include the vco_core netlist extracted in the same run, and fail without it. Until then the undrawn blocks carry estimated wire loads.
     - Pending, the layout of vco_core is not built.
   * - 2
     - Bias noise of IREF and the mirrors enters both sources together and acts through frequency pushing, which a differential injection does not see.
     - high
     - The estimator also injects at SRC_P and SRC_N together and weights that by the tail current noise from .noise.
     - Row phase_noise at ss_hot.
   * - 3
     - From the second packet on, DET still holds the last envelope and the first strobe trips on it.
     - high
     - DET and DREF are held at VSS while PWR is low, and STROBE_EN rises on the second falling edge of the gated clock.
     - The wakeup bench measures a wake-up that follows an active period and a power-down. Rows release_by_detector and trip_on_carrier.
   * - 4
     - A detector that never trips passes every row, but READY comes at 175 ns.
     - medium
     - The bench fails where BOOST ends by timeout or where TRIP comes before the carrier, and READY has a row of its own.
     - Rows release_by_detector, trip_on_carrier and ready_time. The timeout itself is covered by the sequencer bench.
