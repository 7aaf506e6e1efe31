# amecolpitts

amecolpitts is a 2.4 GHz differential Colpitts VCO hard macro for SKY130 at 1.8 V. It is the local oscillator of a duty-cycled radio, so its main figure is the wake-up time from power-down to a steady carrier, 150 ns at every corner. Each core transistor has its gate on the opposite drain (Low Noise Design Techniques for Radio Frequency Integrated Circuits, section 4.4), and the carrier is taken at the sources so that the buffer only lightly loads the tank (ibid., section 5.2). The tail current is boosted from enable until an envelope detector reports the carrier, and then returns to nominal.

```
                         VDD (centre tap)
                              |
              TANK_P ---[ 5 nH differential, Q 10 ]--- TANK_N        tank_inductor
                |      [ 3-bit MIM bank + varactor ]     |           cap_bank  <- CODE[2:0], VTUNE
   gate TANK_N -+- M_P          colpitts_core        M_N -+- gate TANK_P
              SRC_P                                   SRC_N -----> lo_buffer ---> LO_P, LO_N
                +--------[ tail_mirror: nominal + boost legs ]-----+  <- IREF, PWR, BOOST
  TANK_P, TANK_N -> envelope_detector -> DET, DREF -> strongarm_latch (STROBE, STROBE_EN) -> TRIP
  CLK_REF -> clock gate -> sequencer (SystemVerilog): EN, TRIP -> PWR, BOOST, STROBE_EN, CLK_RUN, READY, BYPASS
```

## Results

`bash .ci/run` on a clean clone at commit 9994b23 took 15.7 minutes on 8 cores. pytest passed (246 tests), signoff/vco_core.toml ended SIGNOFF PASS, and the spec check and planted faults of signoff/amecolpitts.toml ended SIGNOFF OPEN, with bias_start and bias_start_mismatch as the only open rows. Its newcomer's `make wakeup` printed every figure but failed on the exit status that signoff sim gives a missed binding row, and the target now fails only where the bench prints no figures (doc/datasheet.rst, Bench CPU time). The whole run again at commit 4868dea passed in 15.0 minutes, and at commit fd362da, the last change to code, in 17.0 minutes, each with the same figures and verdicts. The figures below come from the run at 9994b23. vco_core (pair, Colpitts capacitors, tail and bank) is simulated from its drawn layout, extracted by Magic with capacitance only and with each device's parallel fingers as m copies (`make extracted`), and the tank inductor, envelope detector, latch, LO buffer and the sequencer's kit cells from their schematics. doc/datasheet.rst gives every corner, and signoff/pending, which CI prints, lists what is open.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| band_low, code 0 lowest frequency | at most 2.33 GHz | 2.2345 GHz | ff_hot | extracted core |
| band_high, code 7 highest frequency | at least 2.55 GHz | 2.6438 GHz | ss_cold | extracted core |
| band_overlap, adjacent codes | at least 0 MHz | 93.81 MHz | ss_hot | extracted core |
| amplitude, steady differential peak | at least 300 mV | 775.9 mV | ss_cold | extracted core |
| model_agreement, worst of 8 codes | at most 1% | 0.178% | tt | model against extracted core |
| wakeup, EN to within 10% | at most 150 ns | 44.99 ns | ss_cold | extracted core |
| wakeup_mismatch, 6 samples | at most 150 ns | 18.08 ns | tt | extracted core |
| wakeup_stretch | at most 80 ns, stretch | 17.51 ns | tt | extracted core |
| function_typical, LO at the mixer gates | at least 300 mV | 637.42 mV | tt | extracted core |
| function | at least 300 mV | 494.76 mV | ss_cold | extracted core |
| active_power, boost off | at most 21 mW | 12.047 mW | tt | extracted core |
| negative_conductance, boost off | at least 1.5 | 2.921 | ss_hot | extracted core |
| startup, boost held off | at least 300 mV | 759.8 mV | ss_cold | extracted core |
| powerdown_current | at most 5 uA | 3.592 uA | ff_hot | extracted core |
| phase_noise at 1 MHz, estimate | at most -108 dBc/Hz | -118.91 dBc/Hz | ss_hot | extracted core |
| phase_noise_stretch, estimate | at most -115 dBc/Hz, stretch | -116.62 dBc/Hz | tt | extracted core |
| mismatch_frequency, one sigma of 10 samples | none, stretch | 2.52 MHz | tt | extracted core |
| mismatch_imbalance, 10 samples | none, stretch | -0.325 to -0.080% | tt | extracted core |
| sequencer_bench, failed checks | 0 | 0 | | Icarus and the model |
| sequencer_reset, unknown outputs | 0 | 0 | | Icarus |
| flow_violations, after detailed routing | 0 | 0 | | OpenROAD |
| setup_slow, hold_slow, 5% derate | at least 0 ns | 8.758 ns, 0.868 ns | ss_100C_1v60 | OpenROAD |
| setup_fast, hold_fast, 5% derate | at least 0 ns | 10.118 ns, 0.237 ns | ff_n40C_1v95 | OpenROAD |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| wakeup_fast, stretch | at most 60 ns | 44.99 ns | ss_cold | extracted core |
| ready_fast, stretch | at most 75 ns | 106.42 ns, missed | ss_cold | extracted core |
| ready_time | at most 150 ns | 106.42 ns | ss_cold | extracted core |
| release_by_detector | at least 1 | 1 | every corner | extracted core |
| trip_on_carrier, envelope at TRIP | at least 25% | 102.22% | ss_hot | extracted core |
| wakeup_device_voltage | at most 1.9 V | 1.306 V | ff_hot | extracted core |
| pair_voltage | at most 1.9 V | 1.720 V | ff_hot | extracted core |
| varactor_voltage | at most 1.9 V | 1.607 V | ff_hot | extracted core |
| switch_voltage, off units | at most 1.9 V | 1.696 V | ff_hot | extracted core |
| frequency_settling, 200 ns from READY, VTUNE 0.2 and 0.9 V | at most 100 ppm | 47.0 ppm | ss_cold | extracted core |
| bias_release_settling | at most 5 ns | 0.95 ns | tt | extracted core |
| cm_sensitivity_check | at most 2 dB | 0.04 dB | tt and ss_hot | extracted core |
| phase_noise_extracted, stretch | at most -111 dBc/Hz | -118.91 dBc/Hz | ss_hot | extracted core |
| phase_noise_hot_stretch | at most -114 dBc/Hz | -118.91 dBc/Hz | ss_hot | extracted core |
| powerdown_trip | at most 0.2 V | 0 V | ff_hot | extracted core |
| band_low_edge, code 0 at VTUNE 0.2 V | at most 2.33 GHz | 2.2345 GHz | ff_hot | extracted core |
| tuning_monotonic, smallest gain of codes 0 and 7 | at least 20 MHz/V | 31.62 MHz/V | ss_hot | extracted core, driven runs |
| tuning_spread, stretch | at most 4 | 5.45, missed | ss_hot | extracted core, driven runs |
| supply_pushing, stretch | at most 30 MHz/V | 44.1 MHz/V, missed | tt | extracted core |
| bias_start | at most 10 ns | 37.55 ns, open | ss_cold | extracted core |
| bias_start_mismatch, 6 samples | at most 10 ns | 22.91 ns, open | tt | extracted core |
| wakeup_quick, stretch | at most 20 ns | 44.99 ns, missed | ss_cold | extracted core |

The tail's bias is held through power-down by a 0.2 uA ladder, so the envelope is within 10% 17.5 ns after EN at tt, 24.6 ns at ss_hot, 45.0 ns at ss_cold and 13.5 ns at ff_hot, against 34.1 to 45.3 ns for the signed-off tail. The bias itself comes within 2% only 19.5 to 37.6 ns after EN, so bias_start stays open after the three attempts recorded in doc/design_notes.rst (Bias start-up). Its worst case is the second wake-up at ss_cold, where the 69 ns sleep of the bench is too short for the ladder to restore VBC, which the power-down takes down by 27% at tt and 34% at ss_cold. The varactor's well is at VTUNE with its source and drain at VSS, so the frequency rises with VTUNE at every code and corner, with a smallest gain of 31.6 MHz/V (ss_hot), and the 6 Mohm and 2 Mohm tail filters bring the phase-noise estimate to -116.62 dBc/Hz at tt and -118.91 dBc/Hz at ss_hot, inside both stretches.

Three planted faults of signoff/amecolpitts.toml and one of signoff/vco_core.toml are caught in that run: the buffer's power-down switch tied on (powerdown_current), the bank's largest unit drawn with quarter-area MIMs (band_low_edge), the sequencer's timeout one edge late (sequencer_bench), and a missing via on the pair (LVS of signoff/vco_core.toml).

`make phase-sweep` (doc/wakeup_phase_sweep.txt, commit f80cc6b) and `make crossings` (doc/crossings.txt, commit ea9bd55) were re-run on this design, `make tuning-steps` (doc/tuning_steps.txt, commit caf463d) recorded the free-running gain steps of codes 0 and 7 at every corner, `make model-wakeups` (doc/model_wakeups.txt) ran 320 seeded wake-ups of the sequencer around the model with every check met, and `make model-surface` (doc/model_surface.txt) recorded the model's frequency at every code over VTUNE at each corner's card.

## Commands

| Command | What it does |
|---|---|
| `make wakeup` | the whole macro's wake-up at typical with the sequencer in the loop, printing its figures and writing `build/wakeup_envelope.png` |
| `make flow` | the sequencer through OpenROAD on sky130hd, with its outputs in `build/flow`, printing the DRC count and the slack at the slow and fast corners |
| `make layout` | vco_core's layout from Magic's device generators, in `build/gds/vco_core.gds` |
| `make extracted` | Magic's extraction of that layout through signoff, and the same netlist with each device's parallel fingers as m copies (`layout/merge_fingers.py`), which the macro's benches simulate |
| `make layout-plot` | a picture of that layout in `doc/vco_core_layout.png` |
| `make test` | the tests and `signoff run` on every configuration in `signoff/`, as CI runs them |

`make phase-sweep` moves EN over 8 phases of CLK_REF at typical and writes `doc/wakeup_phase_sweep.txt`, and `make crossings` runs the startup, negres, tuning, wakeup and powerdown benches at the four crossings of the ranges into `doc/crossings.txt`; both are recorded, and took 4.7 and 6.3 minutes of wall time, four simulations at once on the otherwise idle machine. `make model-wakeups` runs the sequencer around the Verilog-A model through 320 seeded wake-ups into `doc/model_wakeups.txt`, and `make model-surface` writes the model's frequency over codes and VTUNE at each corner's card into `doc/model_surface.txt` and `doc/model_surface.png` (doc/model.rst). `make wakeup` and `make test` run on a fresh machine with no other set-up step, and `.ci/run` calls `make test`.

## Tools

The project needs ngspice with XSPICE, d_cosim and OSDI, OpenVAF, Icarus Verilog, Magic, Netgen and KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, bc and GNU time for the flow script, Python 3 with numpy, pytest, matplotlib and gdstk, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/ | the sequencer and its co-simulation wrapper for ngspice |
| model/ | the Verilog-A model of the oscillator, its parameter extraction, its card reader and its frequency surface script |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| benches/ | ngspice decks and the scripts that turn their waveforms into figures |
| design/ | the gm/ID table builder and the sizing script |
| analysis/ | waveform measurements and the phase-noise estimator |
| layout/ | the gdstk script of vco_core, its plot script and the script that merges the extraction's parallel fingers |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
| tests/ | pytest and Icarus tests, with their own inputs in tests/cases/ |
