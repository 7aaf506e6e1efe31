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

Every figure below comes from the schematic with the estimated wire loads that it had before vco_core was drawn, and has not been rerun since. The drawn vco_core and its checks are described in Layout of vco_core, in doc/. The run that made each figure is named in the last column. It is `signoff run signoff/amecolpitts.toml` at this commit, as `.ci/run` runs it on a clean clone. Rows that are not met yet, and parts that are not built, are listed in `signoff/pending`, which CI prints.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| band_low, code 0 lowest frequency | at most 2.33 GHz | 2.2795 GHz | ff_hot | schematic | `signoff run`, bench tuning |
| band_high, code 7 highest frequency | at least 2.55 GHz | 2.6184 GHz | ss_cold | schematic | `signoff run`, bench tuning |
| band_overlap, adjacent codes | at least 0 MHz | 68.91 MHz | ss_cold | schematic | `signoff run`, bench tuning |
| amplitude, steady differential peak | at least 300 mV | 466.4 mV | ss_cold | schematic | `signoff run`, bench tuning |
| wakeup, EN to within 10% | at most 150 ns | 79.05 ns | ss_hot | schematic | `signoff run`, bench wakeup |
| wakeup_mismatch, 6 samples | at most 150 ns | 78.80 ns | tt | schematic | `signoff run`, bench wakeup |
| wakeup_stretch | at most 80 ns, stretch | 78.77 ns | tt | schematic | `signoff run`, bench wakeup |
| function_typical, LO at the mixer gates | at least 300 mV | 529.6 mV | tt | schematic | `signoff run`, bench wakeup |
| function | at least 300 mV | 315.6 mV | ss_cold | schematic | `signoff run`, bench wakeup |
| active_power, boost off | at most 21 mW | 10.405 mW | tt | schematic | `signoff run`, bench wakeup |
| negative_conductance, boost off | at least 1.5 | 2.535 | ss_hot | schematic | `signoff run`, bench negres |
| startup, boost held off | at least 300 mV | 466.5 mV | ss_cold | schematic | `signoff run`, bench startup |
| powerdown_current | at most 5 uA | 3.070 uA | ff_hot | schematic | `signoff run`, bench powerdown |
| phase_noise at 1 MHz, estimate | at most -108 dBc/Hz | -108.57 dBc/Hz | ss_hot | schematic | `signoff run`, bench pnoise |
| phase_noise_stretch, estimate | at most -115 dBc/Hz, stretch | -103.08 dBc/Hz | tt | schematic | `signoff run`, bench pnoise |
| mismatch_frequency, one sigma of 10 samples | none, stretch | 0.63 MHz | tt | schematic | `signoff run`, bench mismatch |
| mismatch_imbalance, 10 samples | none, stretch | -0.70 to 0.62% | tt | schematic | `signoff run`, bench mismatch |
| model_agreement | at most 1% | not built | | | pending |
| sequencer_bench, failed checks | 0 | 0 | | Icarus | `signoff run`, bench sequencer |
| sequencer_reset, unknown outputs | 0 | 0 | | Icarus | `signoff run`, bench sequencer |
| flow rows | no violation, no negative slack | not built | | | pending |

The project's own rows hold the wake-up to what the radio needs. READY comes 115.17 ns after EN at worst (ss_cold, at most 150), BOOST is released by the detector at every corner, and TRIP comes when the envelope is at least 125.5% of its final value. The peak tank voltage during wake-up is 1.261 V (ff_hot, at most 1.9). The varactor and the off bank switches still see 2.04 V and 2.29 V at ff_hot, against 1.9 V, and stay pending.

## Commands

| Command | What it does |
|---|---|
| `make wakeup` | the whole macro's wake-up at typical with the sequencer in the loop, printing its figures and writing `build/wakeup_envelope.png` |
| `make layout` | vco_core's layout from Magic's device generators, in `build/gds/vco_core.gds` |
| `make layout-plot` | a picture of that layout in `doc/vco_core_layout.png` |
| `make test` | the tests and `signoff run` on every configuration in `signoff/`, as CI runs them |

`make phase-sweep` moves EN over 8 phases of CLK_REF at typical and writes `doc/wakeup_phase_sweep.txt`. Each phase also runs the six mismatch samples of the wakeup rows, so the sweep takes about 30 CPU-minutes, and its results are not recorded yet. `make wakeup` and `make test` run on a fresh machine with no other set-up step, and `.ci/run` calls `make test`.

## Tools

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, Netgen and KLayout, Python 3 with numpy, pytest, matplotlib and gdstk, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/ | the sequencer and its co-simulation wrapper for ngspice |
| benches/ | ngspice decks and the scripts that turn their waveforms into figures |
| design/ | the gm/ID table builder and the sizing script |
| analysis/ | waveform measurements and the phase-noise estimator |
| layout/ | the gdstk script of vco_core and its plot script |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
| tests/ | pytest and Icarus tests, with their own inputs in tests/cases/ |
