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
     - rows of bias devices, then the boost mirror on the centre line between the two filter resistors and, at the top, the nominal mirror between the cascodes. The two nominal mirror devices share one generated device of two rows, and their drain columns alternate in the order ABBA, swapped on the second row. The boost mirror devices share a device of two rows in the same way, so each row holds one finger of each.
   * - bank
     - the unit capacitors in three rows beside a centre corridor that holds the three switches, the trim capacitors over the outer slots, flush with the outer column, and the coupling capacitors above. The varactors, the switch bias resistors, the hold divider and the logic sit in rows above.

Wiring
------

Each device is strapped on m2, over its diffusion or, for a device under 0.9 um a finger, below its guard ring. Each net of a row rises on an m3 stub to its own m4 track in the channel above the row. Nets that reach several channels, and the ports, run on m3 spines at the sides. VSS, VDD and PWR have fixed spines at 59 um, 59.7 um and 60.4 um from the centre line, which join the tail and the bank past the Colpitts capacitors. The tank nodes use m4 over the pair and m5 in the bank, where each capacitor is reached through an m4 tab beside its plate, because a via4 may not sit over the plate's own via3 array. SRC_P and SRC_N reach the tail on 1 um m3 between the C2 stacks.

Every port is labelled on its metal in the top cell. The substrate is tied to VSS through the guard rings, and every nwell is tied to its pfets' body net.

Sizes
-----

The device sizes stand in the tables ``CORE``, ``TAIL`` and ``BANK`` at the top of the script, one line a device with its schematic name, kind, width, length, fingers (or series legs for a resistor, or parallel units for a capacitor) and nets. The kinds are ``nfet``, ``pfet``, ``nfet_lvt``, ``pfet_lvt``, ``mim`` and ``res``. The pair's split into units is set by ``PAIR_UNITS`` and ``PAIR_FINGERS``. A size change is an edit of these numbers, and the rows, the pair pitch and the bank slots follow the generated cells. A row that grows wider than the block stops the script with its width, and then a device is moved to another row in ``TAIL_ROWS`` or ``BANK_ROWS``.

The trim capacitors ``c_tp`` and ``c_tn`` are sized in ``BANK`` alone. Each is placed flush with the outer column of units, so its m4 jumper from that column holds at any size, and the coupling capacitors move up if a trim grows above the array. Square trims of 2, 4, 9, 11, 13.1, 16 and 16.7 um passed DRC and LVS against a schematic changed to match. A trim wider than 16.7 um stops the script with the room that is left.

Commands and checks
-------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
     - Time
   * - ``make layout``
     - ``build/gds/vco_core.gds``
     - 6 to 9 s, of which the generators take 5.5 to 6.5 s
   * - ``signoff run signoff/vco_core.toml``
     - Magic and KLayout DRC, netgen LVS, extraction and the planted fault
     - 21 s
   * - ``signoff extract signoff/vco_core.toml vco_core``
     - ``build/extracted/vco_core.spice``
     - 4 s
   * - ``make layout-plot``
     - ``doc/vco_core_layout.png``
     - 8 s

The schematic for LVS is ``circuits/vco_core.spice``, which includes its three children. The planted fault ``tests/faults/layout_missing_via.patch`` leaves one gate contact of the pair without its via, and LVS reports the floating gate.

Extracted figures
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 47317 um2 (133.2 um by 355.2 um)
   * - vco_core.wiring_fF
     - 2983 fF
   * - TANK_P, TANK_N to every other net
     - 197.2 fF, 197.6 fF
   * - SRC_P, SRC_N to every other net
     - 212.5 fF, 212.2 fF

Magic's SKY130 rules extract a capacitance between the two plates of every MIM, beside the MIM device and in parallel with it. On a lone generated cap_mim_m3_1 of 13.1 um, extracted flat with no wiring of ours, it is 15.9 fF from the top plate's net to the bottom plate's net, and each plate has only its own floating term to the substrate besides (1.3 fF and 5.4 fF). It comes from these lines of Magic's technology file for sky130A, in its contact and extract sections.

.. code-block:: text

   mimcc  mimcap metal4
   planeorder metal3    6
   planeorder metal4    7
   planeorder cap1      12
   defaultoverlap     allm4 metal4 allm3 metal3 84.03
   device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap  *m3 w=w l=l

The top plate (mimcap) joins m4 through its contact and is extracted as the MIM device against m3. It lies on the plane cap1, which the plane order puts outside metal3 and metal4, and the file's own note says the MIM layers were put out of order on purpose. The extractor therefore sees no plane between the top plate's m4 and the bottom plate's m3 and charges 84.03 aF/um2 of overlap (57.6 and 191.0 in the low and high capacitance variants). With that one rule set to zero in a private copy of the file, the same capacitor extracts 0.62 fF between its plates. In silicon the top plate lies between the two metals, so the term most likely counts part of each MIM a second time, about 4% against the model's 2.0 fF/um2 at typical.

The term is 73.9 fF on a 29 um unit, 54.5 fF on a C2 unit, 27.7 fF on C1, 15.9 fF on a trim capacitor, 4.9 fF on c_dly and 4.3 fF on a bank unit. It makes up 147 fF of each tank node's figure, 137 fF of each source node's and about 517 fF of vco_core.wiring_fF, so the drawn wiring adds about 50 fF to each tank node and about 76 fF to each source node. The rest of the tank figure is mostly the pair's buses and tracks and the m5 bus of the bank.
