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
  CLK_REF -> clock gate -> sequencer (SystemVerilog): EN, TRIP -> PWR, BOOST, STROBE_EN, CLK_RUN, READY
```

## Results

Every figure below comes from the schematic with estimated wire loads, since vco_core is not drawn yet. The run that made each figure is named in the last column. Rows that are not met yet, and parts that are not built, are listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make wakeup` | the whole macro's wake-up at typical with the sequencer in the loop, printing its figures and writing `build/wakeup_envelope.png` |
| `make test` | the tests and `signoff run` on every configuration in `signoff/`, as CI runs them |

`make phase-sweep` moves EN over 8 phases of CLK_REF at typical and writes `doc/wakeup_phase_sweep.txt`. Both commands run on a fresh machine with no other set-up step, and `.ci/run` calls `make test`.

## Tools

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Python 3 with numpy, pytest and matplotlib, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/ | the sequencer and its co-simulation wrapper for ngspice |
| benches/ | ngspice decks and the scripts that turn their waveforms into figures |
| design/ | the gm/ID table builder and the sizing script |
| analysis/ | waveform measurements and the phase-noise estimator |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
| tests/ | pytest and Icarus tests, with their own inputs in tests/cases/ |
