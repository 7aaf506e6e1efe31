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

Every figure below comes from `bash .ci/run` on a clean clone at commit e887fa0, which ended SIGNOFF PASS for signoff/amecolpitts.toml and signoff/vco_core.toml. vco_core (pair, Colpitts capacitors, tail and bank) is simulated from its drawn layout, extracted by signoff with capacitance only, and the tank inductor, envelope detector, latch, LO buffer and the sequencer's kit cells from their schematics. doc/datasheet.rst gives every corner, and signoff/pending, which CI prints, is empty.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| band_low, code 0 lowest frequency | at most 2.33 GHz | 2.2379 GHz | ff_hot | extracted core |
| band_high, code 7 highest frequency | at least 2.55 GHz | 2.6567 GHz | ss_hot | extracted core |
| band_overlap, adjacent codes | at least 0 MHz | 67.97 MHz | ss_hot | extracted core |
| amplitude, steady differential peak | at least 300 mV | 893.7 mV | ss_cold | extracted core |
| model_agreement, worst of 8 codes | at most 1% | 0.253% | ss_hot | model against extracted core |
| wakeup, EN to within 10% | at most 150 ns | 45.25 ns | ss_cold | extracted core |
| wakeup_mismatch, 6 samples | at most 150 ns | 36.77 ns | tt | extracted core |
| wakeup_stretch | at most 80 ns, stretch | 34.05 ns | tt | extracted core |
| function_typical, LO at the mixer gates | at least 300 mV | 678.18 mV | tt | extracted core |
| function | at least 300 mV | 579.37 mV | ss_hot | extracted core |
| active_power, boost off | at most 21 mW | 12.913 mW | tt | extracted core |
| negative_conductance, boost off | at least 1.5 | 3.037 | ss_hot | extracted core |
| startup, boost held off | at least 300 mV | 876.0 mV | ss_cold | extracted core |
| powerdown_current | at most 5 uA | 2.725 uA | ff_hot | extracted core |
| phase_noise at 1 MHz, estimate | at most -108 dBc/Hz | -111.43 dBc/Hz | ss_hot | extracted core |
| phase_noise_stretch, estimate | at most -115 dBc/Hz, stretch | -111.76 dBc/Hz, missed | tt | extracted core |
| mismatch_frequency, one sigma of 10 samples | none, stretch | 1.74 MHz | tt | extracted core |
| mismatch_imbalance, 10 samples | none, stretch | -0.098 to -0.062% | tt | extracted core |
| sequencer_bench, failed checks | 0 | 0 of 6691 | | Icarus and the model |
| sequencer_reset, unknown outputs | 0 | 0 | | Icarus |
| flow_violations, after detailed routing | 0 | 0 | | OpenROAD |
| setup_slow, hold_slow, 5% derate | at least 0 ns | 8.758 ns, 0.868 ns | ss_100C_1v60 | OpenROAD |
| setup_fast, hold_fast, 5% derate | at least 0 ns | 10.118 ns, 0.237 ns | ff_n40C_1v95 | OpenROAD |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Corner |
|---|---|---|---|
| wakeup_fast, stretch | at most 60 ns | 45.25 ns | ss_cold |
| ready_fast, stretch | at most 75 ns | 106.42 ns, missed | ss_cold |
| ready_time | at most 150 ns | 106.42 ns | ss_cold |
| release_by_detector | at least 1 | 1 | every corner |
| trip_on_carrier, envelope at TRIP | at least 25% | 101.24% | ff_hot |
| wakeup_device_voltage | at most 1.9 V | 1.334 V | ff_hot |
| pair_voltage | at most 1.9 V | 1.762 V | ff_hot |
| varactor_voltage | at most 1.9 V | 1.626 V | ff_hot |
| switch_voltage, off units | at most 1.9 V | 1.739 V | ff_hot |
| frequency_settling, 200 ns from READY | at most 100 ppm | 90.9 ppm | ff_hot |
| bias_release_settling | at most 5 ns | 0 ns | every corner |
| cm_sensitivity_check | at most 2 dB | 0.24 dB | tt |
| phase_noise_extracted, stretch | at most -111 dBc/Hz | -111.43 dBc/Hz | ss_hot |
| powerdown_trip | at most 0.2 V | 0 V | ff_hot |

Four planted faults are caught: the buffer's power-down switch tied on (powerdown_current), the bank's largest unit drawn with quarter-area MIMs (band_low_edge, 2.4090 GHz at ff_hot against 2.2346 GHz without the fault at commit a9aa89f; band_low read 2.4143 GHz in a separate tuning run, and the model's band moves with it because its card is extracted from the same netlist), the sequencer's timeout one edge late (sequencer_bench), and a missing via on the pair (LVS of signoff/vco_core.toml).

READY comes on the second rising edge of the reference after the release, because the tail filter's bypass opens on the first one and its kick must settle before READY (doc/design_notes.rst, Frequency offset after READY on the extracted core). That costs the ready_fast stretch row, 75 ns, by 31 ns. The phase noise is 86 to 88% tail flicker, converted through the carrier's common-mode sensitivity of 32 to 39 MHz/mA, and the -115 dBc/Hz stretch at typical is missed by 3.2 dB. At ss_hot the tuning gain changes sign above VTUNE 1.2 to 1.4 V (doc/datasheet.rst, Frequency against code and VTUNE).

The whole CI run took 38 minutes on 8 cores, over the 30 that CI aims at: 25 minutes of spec check, 8.5 minutes of planted faults and 3.4 minutes of pytest. signoff plants the faults side by side once every other check has ended, so the longest one sets their time, which was the bank's fault rerunning the tuning bench at every corner. That fault now aims at band_low_edge, and doc/datasheet.rst (Bench CPU time) gives each bench its budget.

Outside CI, `make phase-sweep` (doc/wakeup_phase_sweep.txt, commit 01f7794) found the latest READY at EN 19.05 ns after a rising edge of CLK_REF, where the wakeup bench now places EN, and `make crossings` (doc/crossings.txt, commit 01f7794) met every row at the four crossings of the ranges except the ready_fast stretch, with EN still 0.3 ns after a rising edge in its wakeup runs. `make model-wakeups` (doc/model_wakeups.txt) ran 320 seeded wake-ups of the sequencer around the model with every check met, and `make model-surface` (doc/model_surface.txt) recorded the model's frequency at every code over VTUNE at each corner.

## Commands

| Command | What it does |
|---|---|
| `make wakeup` | the whole macro's wake-up at typical with the sequencer in the loop, printing its figures and writing `build/wakeup_envelope.png` |
| `make flow` | the sequencer through OpenROAD on sky130hd, with its outputs in `build/flow`, printing the DRC count and the slack at the slow and fast corners |
| `make layout` | vco_core's layout from Magic's device generators, in `build/gds/vco_core.gds` |
| `make layout-plot` | a picture of that layout in `doc/vco_core_layout.png` |
| `make test` | the tests and `signoff run` on every configuration in `signoff/`, as CI runs them |

`make phase-sweep` moves EN over 8 phases of CLK_REF at typical and writes `doc/wakeup_phase_sweep.txt`, and `make crossings` runs the startup, negres, tuning, wakeup and powerdown benches at the four crossings of the ranges into `doc/crossings.txt`; both are recorded, and each took about 25 minutes while sharing the 8 cores with other runs. `make model-wakeups` runs the sequencer around the Verilog-A model through 320 seeded wake-ups into `doc/model_wakeups.txt`, and `make model-surface` writes the model's frequency over codes and VTUNE at each corner's card into `doc/model_surface.txt` and `doc/model_surface.png` (doc/model.rst). `make wakeup` and `make test` run on a fresh machine with no other set-up step, and `.ci/run` calls `make test`.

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
| layout/ | the gdstk script of vco_core and its plot script |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
| tests/ | pytest and Icarus tests, with their own inputs in tests/cases/ |
