Layout of vco_core
==================

vco_core is drawn by ``layout/vco_core.py``, which writes ``build/gds/vco_core.gds`` with the top cell ``vco_core``. Every device cell comes from Magic's SKY130 device generators, run once in batch on a Tcl script that the layout script writes to ``build/layout/cells.tcl``. The script reads those cells with gdstk, places them and draws all wiring as explicit rectangles. A via array is placed wherever a drawn shape crosses a shape of the same net on the next metal, so the wiring is given by its straps, stubs and tracks alone.

.. image:: vco_core_layout.png
   :width: 60%

Floorplan
---------

The block is mirrored about its vertical centre line, with the P half on the left and the N half on the right. From the bottom up it contains the tail, the core and the bank.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - core
     - the pair as two rows of six units of four fingers, in a checkerboard of M_P and M_N with a dummy unit at each end of each row, so both devices share one centroid. The guard rings of adjacent units coincide. C1 and the two C2 units of each half lie beside the pair with their bottom-plate strips on the outer side.
   * - tail
     - rows of bias devices, then the boost mirror and, at the top, the nominal mirror between the cascodes. The two nominal mirror devices share one generated device of two rows, and their drain columns alternate in the order ABBA, swapped on the second row. The boost mirror devices are interleaved the same way.
   * - bank
     - the unit capacitors in three rows beside a centre corridor that holds the three switches, the trim capacitors over the outer slots and the coupling capacitors above. The varactors, the switch bias resistors, the hold divider and the logic sit in rows above.

Wiring
------

Each device is strapped on m2, over its diffusion or, for a device under 0.9 um a finger, below its guard ring. Each net of a row rises on an m3 stub to its own m4 track in the channel above the row. Nets that reach several channels, and the ports, run on m3 spines at the sides. VSS, VDD and PWR have fixed spines at 59 um, 59.7 um and 60.4 um from the centre line, which join the tail and the bank past the Colpitts capacitors. The tank nodes use m4 over the pair and m5 in the bank, where each capacitor is reached through an m4 tab beside its plate, because a via4 may not sit over the plate's own via3 array. SRC_P and SRC_N reach the tail on 1 um m3 between the C2 stacks.

Every port is labelled on its metal in the top cell. The substrate is tied to VSS through the guard rings, and every nwell is tied to its pfets' body net.

Sizes
-----

The device sizes stand in the tables ``CORE``, ``TAIL`` and ``BANK`` at the top of the script, one line a device with its schematic name, width, length, fingers (or series legs for a resistor, or parallel units for a capacitor) and nets. The pair's split into units is set by ``PAIR_UNITS`` and ``PAIR_FINGERS``. A size change is an edit of these numbers, and the rows, the pair pitch and the bank slots follow the generated cells. A row that grows wider than the block stops the script with its width, and then a device is moved to another row in ``TAIL_ROWS`` or ``BANK_ROWS``.

Commands and checks
-------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
     - Time
   * - ``make layout``
     - ``build/gds/vco_core.gds``
     - 7 s, of which the generators take 4.5 s
   * - ``signoff run signoff/vco_core.toml``
     - Magic and KLayout DRC, netgen LVS, extraction and the planted fault
     - 30 s
   * - ``signoff extract signoff/vco_core.toml vco_core``
     - ``build/extracted/vco_core.spice``
     - 4 s
   * - ``make layout-plot``
     - ``doc/vco_core_layout.png``
     - 9 s

The schematic for LVS is ``circuits/vco_core.spice``, which includes its three children. The planted fault ``tests/faults/layout_missing_via.patch`` leaves one gate contact of the pair without its via, and LVS reports the floating gate.

Extracted figures
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 47245 um2 (133.2 um by 354.7 um)
   * - vco_core.wiring_fF
     - 2991 fF
   * - TANK_P, TANK_N to every other net
     - 197.1 fF, 197.5 fF
   * - SRC_P, SRC_N to every other net
     - 215.6 fF, 217.6 fF

Magic's SKY130 rules also extract m4 over the bottom plate of each MIM as a capacitance beside the MIM device, about 0.084 fF/um2 of top-plate m4, and it appears on a generated MIM with no wiring of ours (73.9 fF on a 29 um unit, 54.5 fF on a C2 unit, 27.7 fF on C1, 4.3 fF on a bank unit). It makes up 147 fF of each tank node's figure and 137 fF of each source node's, so the drawn wiring adds about 50 fF to each tank node and about 80 fF to each source node. The rest of the tank figure is mostly the pair's buses and tracks and the m5 bus of the bank.
