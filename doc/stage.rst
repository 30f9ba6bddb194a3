Stage top cell
==============

``bhips_stage`` is the power stage laid out whole: the four switches, the flying capacitor, the gate driver, the reference divider, the pre-charge and keeper, and the hv MOS decoupling, joined by the project's own router. Every size comes from ``build/stage.json``. ``bhips layout`` writes the plan ``build/layout/bhips_stage.json`` and the schematic ``build/spice/bhips_stage.spice``, and ``make gds`` draws the cell after every cell it places. ``make fill`` fills it with the kit's filler (see Fill and density).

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

Fill and density
----------------

The kit's density deck holds every layer of the stage to a least and a greatest density, over the whole drawn extent and in every 800 x 800 um window. As drawn, the stage meets every greatest density but misses 13 least densities. ``make fill`` runs the kit's own filler script (``filler.py`` among the kit's KLayout scripts, with its three fill macros) on ``build/gds/bhips_stage.gds`` in place. ``bhips/layout/fill.py`` calls the script where it lies under ``$PDK_ROOT``, in KLayout's batch mode.

The fill goes into the stage's top cell as the kit's fill cells, on the fill datatype (22) of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2. The placed cells are written flat into the stage, so the fill reaches no other cell, and the cells that signoff checks alone are not filled. The kit's script keeps its fill away from drawn shapes by the kit's fill spacings, and ``bhips/layout/fill.py`` checks afterwards that no drawn shape or label of the stage changed.

The kit's script fills only inside the holes of an EdgeSeal ring and does nothing without one. The fill step therefore draws a ring just outside the stage's extent, runs the script on that copy and takes the ring out again. The script also fills Activ into every free spot, which would take the stage to 57.6 %, over AFil.g1 (55 %). So the step first runs the script for Activ and GatPoly alone to find the room, then draws stripes of Activ:nofill (1/23) 50 um apart that leave open only the share of the extent needed for 45 % Activ, midway between AFil.g and AFil.g1. The stripes keep GatPoly fill out too. The step takes them out of the stage again after the run, because Magic reads Activ:nofill as an obstruction that it paints over GatPoly. With the stripes left in, signoff lvs found the stage's gates cut apart (1886 sg13_hv_nmos in the layout against 130 in the schematic). A stage whose drawn Activ is 35 % or more gets no Activ or GatPoly fill.

The table gives every density rule of the kit's deck on the stage, as drawn and with its fill, from ``make gds fill check-density``. ``make check-density`` (``bhips/checks/density.py``) sums the layers as the kit's deck does and places its windows as the deck does. ``signoff run`` drc with density = true failed the same 13 rules on the drawn stage and only M1.j on the filled one. The kit's density deck run by hand in KLayout's batch mode on both layouts printed the same global figures to 0.01 %, and ``tests/test_density.py`` holds a window figure to the deck's on a small layout.

.. list-table::
   :header-rows: 1

   * - Rule
     - Figure
     - Drawn
     - Filled
     - Limit
   * - AFil.g, AFil.g1
     - Activ, global
     - 31.72 %
     - 44.65 %
     - 35 to 55 %
   * - AFil.g2, AFil.g3
     - Activ, least and greatest window
     - 22.19 %, 36.67 %
     - 37.54 %, 49.03 %
     - at least 25 %, at most 65 %
   * - GFil.g
     - GatPoly, global
     - 28.31 %
     - 36.14 %
     - at least 15 %
   * - M1.j, M1.k
     - Metal1, global
     - 5.08 %
     - 33.65 %
     - 35 to 60 %
   * - M2.j, M2.k
     - Metal2, global
     - 10.72 %
     - 43.28 %
     - 35 to 60 %
   * - M3.j, M3.k
     - Metal3, global
     - 10.56 %
     - 40.50 %
     - 35 to 60 %
   * - M4.j, M4.k
     - Metal4, global
     - 5.80 %
     - 37.39 %
     - 35 to 60 %
   * - M5.j, M5.k
     - Metal5, global
     - 23.04 %
     - 48.24 %
     - 35 to 60 %
   * - M1Fil.h, M1Fil.k
     - Metal1, least and greatest window
     - 3.99 %, 5.49 %
     - 31.84 %, 37.42 %
     - at least 25 %, at most 75 %
   * - M2Fil.h, M2Fil.k
     - Metal2, least and greatest window
     - 7.08 %, 12.75 %
     - 41.37 %, 46.08 %
     - at least 25 %, at most 75 %
   * - M3Fil.h, M3Fil.k
     - Metal3, least and greatest window
     - 6.10 %, 12.16 %
     - 37.73 %, 43.91 %
     - at least 25 %, at most 75 %
   * - M4Fil.h, M4Fil.k
     - Metal4, least and greatest window
     - 4.23 %, 6.46 %
     - 36.56 %, 39.97 %
     - at least 25 %, at most 75 %
   * - M5Fil.h, M5Fil.k
     - Metal5, least and greatest window
     - 23.15 %, 33.69 %
     - 47.91 %, 56.02 %
     - at least 25 %, at most 75 %
   * - TM1.c, TM1.d
     - TopMetal1, global
     - 50.83 %
     - 68.47 %
     - 25 to 70 %
   * - TM2.c, TM2.d
     - TopMetal2, global
     - 20.30 %
     - 50.25 %
     - 25 to 70 %

The stage is 1014.8 x 941.4 um, so its windows are the four 800 um squares flush with its corners.

With its fill, the stage misses one rule, M1.j. Metal1 reaches 33.65 % against 35 %. The decoupling covers the bottom third of the stage, and its Metal1, source and drain strips 0.26 um wide at a 2.88 um pitch, leaves gaps that the kit's fill squares, on their fixed 2.5 um raster and 1.5 um apart, seldom fit. Metal1 there is 11.7 % with fill, against 44.9 % over the rest of the stage. In batch mode the kit's script takes no other Metal1 spacing, and a second run of it adds nothing. ``signoff run`` drc with density = true on the filled stage reported the miss as the one failed rule of ``bhips_stage/density``. The locked list of open items takes no new row for it, so ``make gds`` does not fill the stage yet and ``signoff/bhips.toml`` does not set density = true on bhips_stage until Metal1 meets M1.j. That is a listed miss.

TopMetal1 with its fill is 68.47 %, 1.5 points under TM1.d.

Extraction of the fill
~~~~~~~~~~~~~~~~~~~~~~

signoff's LVS of the filled stage matches, and Magic reads the fill. Each square of Metal1 to TopMetal2 and GatPoly fill becomes a net of its own, 155,083 in the stage, each with no capacitance and no coupling to any wire, and Activ fill is not electrical to Magic. The fill does shield the wires above it from the substrate, though, so the extracted capacitance falls where a real floating fill would raise it a little. The table compares ``signoff run --only pex`` on the stage as drawn and as filled.

.. list-table::
   :header-rows: 1

   * - Capacitance
     - Drawn
     - Filled
   * - bhips_stage.wiring_fF, all wiring
     - 68,464 fF
     - 63,702 fF
   * - CFB to VSS
     - 2,220 fF
     - none
   * - CFT to VSS
     - 263.8 fF
     - none
   * - SW to VSS
     - 1,204 fF
     - 967.1 fF
   * - VDD to VSS
     - 39,531 fF
     - 38,408 fF

The extracted stage therefore has 4,762 fF (7.0 %) less wiring capacitance with its fill than without, and benches of the extracted stage see the lower figures. The other cells are not filled and extract the same.

Run times
~~~~~~~~~

Each run below used one core, while other work ran on the machine's other cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Drawn
     - Filled
   * - the fill step on the stage (``make fill``)
     - none
     - about 2 min, of which the kit's script 90 to 93 s in two runs
   * - ``make gds``
     - 1 min 49 s
     - 3 min 59 s
   * - ``signoff run --only drc``, every cell
     - 957 s
     - 841 s and 918 s
   * - ``signoff run --only lvs``, every cell
     - 564 s
     - 625 s
   * - ``signoff run --only pex``, every cell
     - 751 s
     - 738 s

The drc run with the fill took less time than the one without, so the other work on the machine moved these figures by more than the fill did.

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
   * - Activ with fill, global and densest window
     - 44.65 %, 49.03 %
     - 35 to 55 %, at most 65 %
     - ``make gds fill check-density``
   * - Metal1 with fill
     - 33.65 %, missed
     - at least 35 %
     - ``make gds fill check-density``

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
   * - density
     - every global and 800 um window rule of the kit's density deck, on the stage as drawn and as filled
     - ``make check-density``, a report run by hand; a ``signoff run`` drc with density = true, run by hand on the filled stage, misses M1.j
   * - fill
     - the kit's filler stops the build when the kit's script or the stage's layout is missing, and fills every layer it should on a small cell
     - ``tests/test_fill.py``
   * - current
     - every routed wire and cut array against its branch current, and the switch cells' straps, buses and gate feed
     - ``make check-current``
   * - wiring resistance
     - every switch path under 10 % of its channel resistance
     - ``make wiring-stage``
   * - planted short
     - ``tests/faults/sw_short.patch`` shorts SW to CFT, and signoff lvs must fail
     - ``signoff run`` faults

``signoff run`` drc counts the MIM of every listed cell together, so bhips_cf and bhips_stage each read twice their MIM against MIM.gR. That item stands in ``signoff/pending`` as a 'tool:' row, and ``make check-mim`` holds the limit in its place. bhips_cf stays listed because the pre-charge and keeper benches hold it. bhips_decap stays listed too, because signoff's LVS of the stage takes each placed cell's subcircuit from the listed cells' schematics.

``make wiring`` judges each path against 10 % of its channel resistance at the sizing's worst corner, the highest one, where the budget of ``build/stage.json`` is set, and prints its share of the channel at tt beside it. At tt, N2 (10.18 %) and N1 (13.77 %) are over 10 % of their channel (``make wiring-stage`` on the stage as drawn). That is a listed miss, and it stands until the stage is redrawn at its next point.
