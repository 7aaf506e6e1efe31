Layout of vco_core
==================

vco_core is drawn by ``layout/vco_core.py``, which writes ``build/gds/vco_core.gds`` with the top cell ``vco_core``. Every device cell comes from Magic's SKY130 device generators, run once in batch on a Tcl script that the layout script writes to ``build/layout/cells.tcl``. Devices with equal parameters share one generated cell. The script reads those cells with gdstk, places them and draws all wiring as explicit rectangles. A via array is placed wherever a drawn shape crosses a shape of the same net on the next metal, so the wiring is given by its straps, stubs and tracks alone.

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
     - the pair as two rows of four units of four fingers, in a checkerboard of M_P and M_N with one dummy finger at each end of each row, so both devices share one centroid. The guard rings of adjacent units coincide. C1 and the two C2 units of each half lie beside the pair with their bottom-plate strips on the outer side.
   * - tail
     - four rows of bias devices (the control logic and delays, the reference and pre-mirror, the buffer stage and the bypasses, then the pmos mirror with the hold ladder), then the boost mirror on the centre line between the two filter resistors and, at the top, the nominal mirror between the cascodes with the vbn diode and its cascode beside them. The two nominal mirror devices share one generated row of 20 fingers, and their drain columns alternate in the order ABBA. An empty width as wide as the diode and its cascode on the other end of the row keeps the legs on the centre line. The boost mirror devices share a device of two rows, and each row holds one finger of each.
   * - bank
     - the unit capacitors in three rows beside a centre corridor that holds the three switches, the trim capacitors over the outer slots, flush with the outer column, and the coupling capacitors above. The varactors and the switch bias resistors, the hold divider, the power control with the drive dividers and the n12 capacitor, and the code logic sit in rows above.

Wiring
------

Each device is strapped on m2, over its diffusion or, for a device under 0.9 um a finger, below its guard ring. Each net of a row rises on an m3 stub to its own m4 track in the channel above the row, and the stubs of a mirrored device are mirrored too. Nets that reach several channels, and the ports, run on m3 spines at the sides. The rows are 108 um wide (``WIDTH``), and VSS, VDD and PWR have fixed spines 1 um, 1.7 um and 2.4 um outside them, which join the tail and the bank past the Colpitts capacitors. The tank nodes use m4 over the pair and m5 in the bank, where each capacitor is reached through an m4 tab beside its plate, because a via4 may not sit over the plate's own via3 array. The tab of each C1 lies under the nearest m5 column of the bank, because a via4 on a column that only grazes a tab notches its m4. SRC_P and SRC_N reach the tail on 1 um m3 midway between the pair and the C2 stacks, and the script stops if a stub of the tail's top row lies in that lane.

Every port is labelled on its metal in the top cell. The substrate is tied to VSS through the guard rings, and every nwell is tied to its pfets' body net.

Resistors
---------

Every resistor drawn with more than one finger is a single bent cell of the generator (``snake 1``), so Magic extracts it as one device and LVS compares its extracted length with the schematic's. Lone generated cells of 3 to 48 fingers, extracted flat, show that Magic extracts a bent 0.35 um resistor 4.29 um shorter than the sum of its fingers and 0.13 um longer for each finger, so a resistor of length l with n fingers is drawn with fingers of (l + 4.29 - 0.13 n) / n, rounded to 0.01 um. A finger off that grid moves the bends and breaks the fit. The bent cell ends in li, so the script draws m1 over its two end contacts.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Schematic length
     - Fingers
     - Finger length
     - Extracted length
   * - r_h1, r_h2
     - 369.4 um
     - 16
     - 23.23 um
     - 369.47 um
   * - r_h3
     - 345.5 um
     - 16
     - 21.73 um
     - 345.47 um
   * - r_h4 to r_h6
     - 356.6 um
     - 16
     - 22.43 um
     - 356.67 um
   * - r_flt
     - 1077 um
     - 48
     - 22.40 um
     - 1077.15 um
   * - r_flc
     - 538 um
     - 24
     - 22.47 um
     - 538.11 um
   * - r_dly
     - 27 um
     - 6
     - 5.08 um
     - 26.97 um
   * - r_u0p to r_u2n
     - 54 um
     - 4
     - 14.44 um
     - 53.99 um

Magic writes the rpm layer of a bent resistor wrong when it writes the same generated cell a second time, with rpm over the last finger only, and the drawn bends then fail P+poly.1a and rpm.3. Equal cells are therefore generated once.

Sizes
-----

Every device is read from the schematics of the three blocks (``circuits/colpitts_core.spice``, ``circuits/tail_mirror.spice`` and ``circuits/cap_bank.spice``) by ``layout/schematic.py``, which parses the body of one subcircuit. Each instance of a kit transistor, of ``sky130_fd_pr__res_high_po``, ``sky130_fd_pr__res_xhigh_po`` or ``sky130_fd_pr__cap_mim_m3_1`` gives one device with its kind, width, length, fingers (``nf``) and nets. The kinds are ``nfet``, ``pfet``, ``nfet_lvt``, ``pfet_lvt``, ``res``, ``xres`` and ``mim``. Magic extracts a bent x-high resistor 3.15 um longer than its fingers, so its fingers are drawn that much shorter than the schematic's length. A device is named as its instance without the leading x, and a transistor without its m\_ as well (xm_pbn is pbn, xr_dly is r_dly). Instances whose names differ in their last letter alone and that have the same model, size and nets are one device of several units, so xc2_pa and xc2_pb are c2_p with two units. Lower-case nets are local to their block, and upper-case nets are ports of vco_core.

A size change is made in the schematic alone, and the rows, the pair pitch and the bank slots follow the generated cells. A bank switch s1 of 48 um instead of 44 um, changed in ``circuits/cap_bank.spice`` only, passed DRC and LVS. The script holds only the choices that a schematic does not make.

.. list-table::
   :header-rows: 1

   * - Name
     - Contents
   * - ``BENDS``
     - the fingers of each bent resistor, by block and device. A resistor that is not listed is drawn straight.
   * - ``PAIR_UNITS``, ``PAIR_FINGERS``
     - the pair's split into units and the fingers of each unit
   * - ``TAIL_ROWS``, ``BANK_ROWS``
     - the devices of each placement row, from the left

The script stops with a message, and writes no GDS, in each of these cases:

- a line of a subcircuit body that is not an instance of those models, has the wrong number of terminals, or has a missing, unknown or non-numeric parameter
- a device of a schematic that the layout places nowhere, or a device that the layout places and the schematic does not hold
- a resistor in ``BENDS`` that the schematic does not hold
- parallel units of a transistor or a resistor
- P and N halves of different sizes where both are drawn from one generated cell (the pair, C1, C2 and the two tail mirrors)
- a bank row with more unit capacitors than the row below it

A row that grows wider than the block stops the script with its width, and then a device is moved to another row in ``TAIL_ROWS`` or ``BANK_ROWS``. The n12 capacitor ``c12`` alone is 42 um wide, so the code logic has a bank row of its own.

Magic's extracted netlist holds one transistor for every finger, 403 in all, and signoff/vco_core.toml simulates it. ``make extracted`` also writes ``build/extracted/vco_core.merged.spice`` with ``layout/merge_fingers.py``, which writes each group of fingers that share model, gate, body, the same two source and drain nets, width and length as one transistor with m copies (116 in all), averages their junction areas and perimeters, and sets mult to m so that the kit's mismatch is drawn once for the whole area; the macro's benches in signoff/amecolpitts.toml simulate that netlist, about three times as fast (doc/design_notes.rst, Parallel fingers in the extracted core). The pair, the varactors and the bank switches carry the carrier and keep their fingers. Devices with a static or bias gate use few, wide fingers instead, and the devices of one mirror share a finger width (8 um from the reference diode to the pre-mirror, 10 um from pd to pn and pc, 30 um from the vbn diode to the nominal legs). The coupling capacitors are 31.5 um a side, above the generator's default limit of 30 um, so the script raises that limit, and both DRC decks accept the larger plate.

The trim capacitors ``c_tp`` and ``c_tn`` are each placed flush with the outer column of units, so the m4 jumper from that column holds at any size, and the coupling capacitors move up if a trim grows above the array. Square trims of 2, 7 and 17.8 um passed DRC and LVS. A trim wider than 17.8 um stops the script with the room that is left.

Commands and checks
-------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
     - Time
   * - ``make layout``
     - ``build/gds/vco_core.gds``
     - 3 to 5 s, of which the generators take about 2 s
   * - ``signoff run signoff/vco_core.toml``
     - Magic and KLayout DRC, netgen LVS, extraction, the negres bench and the planted fault
     - 16 s
   * - ``signoff extract signoff/vco_core.toml vco_core``
     - ``build/extracted/vco_core.spice``
     - 6 s
   * - ``make extracted``
     - the above and ``build/extracted/vco_core.merged.spice``
     - about 10 s after the layout
   * - ``make layout-plot``
     - ``doc/vco_core_layout.png``
     - 6 s

The schematic for LVS is ``circuits/vco_core.spice``, which includes its three children. The planted fault ``tests/faults/layout_missing_via.patch`` leaves one gate contact of the pair without its via, and LVS reports the floating gate.

Extracted figures
-----------------

Area, wiring and device count come from ``signoff run signoff/vco_core.toml`` at commit ce4c532, with the held bias and the 6 Mohm and 2 Mohm tail filters. The four port capacitances were read from an earlier extraction, before the filter bypass was widened, and were not read again. Since then the bank's varactors and their gate reference were redrawn on the tank nets, and devices were added in the tail's bias rows, so the four figures below belong to the earlier core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 75460 um2 (135.0 um by 559.0 um)
   * - vco_core.wiring_fF
     - 4231 fF
   * - TANK_P, TANK_N to every other net
     - 203.1 fF, 203.5 fF
   * - SRC_P, SRC_N to every other net
     - 213.6 fF, 214.0 fF
   * - devices in the extracted netlist
     - 453 (403 transistor fingers, 27 MIMs, 23 resistors), against 165 in the schematics

Magic's SKY130 rules extract a capacitance between the two plates of every MIM, beside the MIM device and in parallel with it. On a lone generated cap_mim_m3_1 of 13.1 um, extracted flat with no wiring of ours, it is 15.9 fF from the top plate's net to the bottom plate's net, and each plate has only its own floating term to the substrate besides (1.3 fF and 5.4 fF). It comes from these lines of Magic's technology file for sky130A, in its contact and extract sections.

.. code-block:: text

   mimcc  mimcap metal4
   planeorder metal3    6
   planeorder metal4    7
   planeorder cap1      12
   defaultoverlap     allm4 metal4 allm3 metal3 84.03
   device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap  *m3 w=w l=l

The top plate (mimcap) joins m4 through its contact and is extracted as the MIM device against m3. It lies on the plane cap1, which the plane order puts outside metal3 and metal4, and the file's own note says the MIM layers were put out of order on purpose. The extractor therefore sees no plane between the top plate's m4 and the bottom plate's m3 and charges 84.03 aF/um2 of overlap (57.6 and 191.0 in the low and high capacitance variants). With that one rule set to zero in a private copy of the file, the same capacitor extracts 0.62 fF between its plates. In silicon the top plate lies between the two metals, so the term most likely counts part of each MIM a second time, about 4% against the model's 2.0 fF/um2 at typical.

Extracted alone in the same way, the term is 86.9 fF on a coupling capacitor of 31.5 um, 54.5 fF on a C2 unit, 27.7 fF on C1, 5.0 fF on a bank unit and 4.9 fF on a trim capacitor or c_dly. It makes up 154 fF of each tank node's figure, 137 fF of each source node's and about 531 fF of vco_core.wiring_fF, so the drawn wiring adds about 49 fF to each tank node and about 77 fF to each source node. The rest of the tank figure is mostly the pair's buses and tracks and the m5 bus of the bank.
