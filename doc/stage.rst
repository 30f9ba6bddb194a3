Stage top cell
==============

``bhips_stage`` is the power stage laid out whole: the four switches, the flying capacitor, the gate driver, the reference divider, the pre-charge and keeper, and the hv MOS decoupling, joined by the project's own router. Every size comes from ``build/stage.json``. ``bhips layout`` writes the plan ``build/layout/bhips_stage.json`` and the schematic ``build/spice/bhips_stage.spice``, and ``make gds`` draws the cell after every cell it places.

The schematic is hierarchical. It holds one line for each cell instance, and the cells' own subcircuits come from their schematics, so LVS compares every device of every cell with its size. The layout places the drawn cells and is flattened when it is written, with the cells' own labels removed, so only the stage's pins are labelled. The kit's deck counts the MIM of a placed cell twice against MIM.gR, which the flat layout avoids.

Floorplan
---------

From the bottom edge up:

- ``bhips_decap`` across the whole width, its VDD and VSS rails on TopMetal1.
- The switch row, P1 (``bhips_psw``), P2 (``bhips_psw_inner``), N2 (``bhips_nsw_iso``) and N1 (``bhips_nsw``). P2 and N2 are mirrored, so that every switch has its C_F-side bus on top (P1 drain and P2 source on CFT, N2 source and N1 drain on CFB) and its outer bus below (VDD, SW, SW, VSS). Each switch has its gate, body and isolation pads at its left end, with a lane for each in the gap before it.
- ``bhips_cf`` over the row, with ``bhips_precharge`` and ``bhips_divider`` to its right.
- Two rails, VDD above VSS, and ``bhips_driver`` above them.

A VDD spine runs up the left edge to the VDD rail and a VSS spine up the right edge to the VSS rail.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Where
     - Description
   * - VDD
     - supply
     - TopMetal2, bottom edge under P1
     - supply of P1, the drivers, the divider, the pre-charge and the decoupling
   * - VSS
     - supply
     - TopMetal2, bottom edge under N1
     - ground and substrate
   * - SW
     - inout
     - TopMetal2, bottom edge under P2 and N2
     - switching node, to the inductor
   * - PWM_A, PWM_B
     - in
     - TopMetal2, top edge
     - phase commands of the outer and inner pairs
   * - EN
     - in
     - TopMetal2, top edge
     - low: both NMOS switches on and C_F pre-charged
   * - KEEP
     - in
     - TopMetal2, top edge
     - high: the keeper holds V_CF at VREF
   * - VREF
     - out
     - TopMetal2, top edge
     - VDD/2 from the divider
   * - CFT
     - inout
     - TopMetal1, on C_F's bottom row between P1 and P2
     - top plate of C_F, for probes
   * - CFB
     - inout
     - Metal5, on C_F's bottom edge between N2 and N1
     - bottom plate of C_F, for probes

The schematic's subcircuit line lists the ports in this order.

Router
------

The router works on TopMetal2 and TopMetal1 over the placed cells, which use Metal4 at most (the device-list cells), TopMetal1 only for their pins (the switches) or TopMetal1 as a plate (C_F).

- **Straps.** Each switch's outer bus carries a strap of TopMetal2 stripes down to the bottom edge, with TopVia2 along the whole bus. Its C_F-side bus carries stripes of TopMetal1 (CFT) or of Metal5 and TopMetal1 (CFB) up into C_F's bottom row. No stripe is wider than 25 um, because metal wider than 30 um needs slits (Slt.c), and stripes keep 5 um apart.
- **Lanes.** Every other connection is a vertical TopMetal2 lane. Where a lane meets a rail of another net it drops to TopMetal1 under it and comes back up. Lanes join pads and landings through TopMetal1 jogs and TopVia2 junctions.
- **Landings.** A port of a device-list cell is a Metal3 track. The router places a via stack from the track up to TopMetal1 at the nearest spot where the cell has no Metal4 within spacing, each pad only as large as its cuts need. Port tracks reach 10 um past the cell's leftmost pin, where nothing lies above Metal3, so every port has such a spot.
- **Current.** Every wire and cut array is sized for the RMS current of its branch: the switch currents of ``build/stage.json`` for the straps, the driver's and the pre-charge's own net currents for their branches, and the gate currents of the driver plan for the gate lanes. Body and isolation pads are sized for 1 mA, and signal inputs for 0.5 mA. The router refuses a wire or an array that carries less than its branch, and a shape within the space of another net's shape or of a placed cell's metal.

The routes are written into the plan as ``routes``, each net with its wires (layer, box, direction and current) and its cut arrays (layer, box, count and current), for ``make check-current``.

Decoupling
----------

``bhips_decap`` is 1.08 nF of sg13_hv_nmos capacitors, gate on VDD and everything else on VSS, in nine rows of 345 fingers of 25 x 3.5 um, each row inside a p+ tap ring on VSS. ``bhips/decoupling.py`` sizes it from ``build/stage.json``. An edge that turns P1 off stops the edge's current in the 2 nH and 0.2 Ohm of the two bond wires, and the capacitor carries it, with the rail drivers' charge, until P1 turns on again. The plan solves the series RLC step response of that loop at every corner and output, for P1's turn-off and turn-on edges, and takes the least number of rows that keeps V(VDD) - V(VSS) within 100 mV. The worst case is ff at 1.2 V with 99.3 mV. ``benches/decoupling.sp`` measures the same figure on the extracted stage at tt, 1.2 V (the ``vdd_move`` row of ``signoff/decoupling.toml``, run with ``make decoupling-bench``): 62.76 mV against the hand figure of 63.15 mV.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - stage area
     - 955,340 um2 (1014.8 x 941.4 um)
     - at most 1.2 mm2
     - ``signoff run``, lvs figure
   * - MIM
     - 174,375 um2, 31 devices of 5,625 um2
     - 174,800 um2, 5,625 um2 a device
     - ``make check-mim``
   * - wiring of P1, P2, N2, N1
     - 4.86, 3.97, 5.94, 9.17 % of the channel at the sizing's worst corner, 7.73, 5.55, 10.18, 13.77 % of it at tt
     - under 10 %
     - ``make wiring-stage``
   * - supply move after P1's turn-off, tt, 1.2 V
     - 62.76 mV (hand figure 63.15 mV)
     - at most 100 mV
     - ``make decoupling-bench``
   * - worst routed wire and cut array
     - 41.25 mA in 45.0 mA, 21.9 mA in 22.4 mA
     - their capacity
     - ``make check-current``

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - What it holds
     - Command
   * - drc, lvs and extraction
     - the kit's rules, every device of every cell with its size, the pins
     - ``signoff run``
   * - MIM budget
     - at most 174,800 um2 of MIM in the stage, 5,625 um2 a device
     - ``make check-mim``
   * - current
     - every routed wire and cut array against its branch current, and the switch cells' straps, buses and gate feed
     - ``make check-current``
   * - wiring resistance
     - every switch path under 10 % of its channel resistance
     - ``make wiring-stage``
   * - planted short
     - ``tests/faults/sw_short.patch`` shorts SW to CFT, and signoff lvs must fail
     - ``signoff run`` faults

``signoff run`` drc counts the MIM of every listed cell together, so bhips_cf and bhips_stage each read twice their MIM against MIM.gR. That item stands in ``signoff/pending`` as a 'tool:' row, and ``make check-mim`` holds the limit in its place. bhips_cf stays listed because the pre-charge and keeper benches hold it. bhips_decap is not listed in ``signoff/bhips.toml``, because no fault or bench needs it on its own, and it is checked inside the stage alone. ``signoff/cells.toml`` lists it so that ``make extract`` writes its netlist for the cell tests.

``make wiring`` judges each path against 10 % of its channel resistance at the sizing's worst corner, the highest one, where the budget of ``build/stage.json`` is set, and prints its share of the channel at tt beside it. At tt, N2 (10.18 %) and N1 (13.77 %) are over 10 % of their channel (``make wiring-stage`` on the stage as drawn). That is a listed miss, and it stands until the stage is redrawn at its next point.
