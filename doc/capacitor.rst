Flying capacitor of MIM over MOS
================================

``bhips_cf`` holds C_F. From a sizes file without ``mos_um2`` it is the cap_cmim array alone, drawn as before. With ``mos_um2`` it is the same cap_cmim array over hv PMOS capacitors, with more of them in a band above the array, and this document describes that cell. The stage does not place it yet. ``make gds-cf`` draws it alone from ``tests/cases/cf_mos_point.toml``, the point of ``make stage-mos`` with the 12 columns and the 640 um band that the sizing is to write.

The cell
--------

The MOS capacitor is the one that ``bhips char`` measures, an sg13_hv_pmos of 10 fingers of 10 x 5 um. Its n-well, source and drain are on CFT and its gate is on CFB, so it is in inversion at V_GS = -V_CF and its well never sees CFB going below VSS at a hard edge.

Each capacitor sits in a unit cell of 55.34 x 15.48 um with its n-taps, its n-well and thick oxide over the whole cell, and its wiring from Metal1 to Metal4. The cell is drawn once and placed in arrays, so all the capacitors share one well, drawn tight around the arrays, and no deep n-well is drawn. The well's edge costs the junction as much as 10 um of its area (0.30 fF/um against 0.031 fF/um2 at tt), so one well holds less than half the junction of a well around each device, about 11.5 against 25 pF by hand at tt. The well encloses the Activ by 0.62 um, which sets the width. In the unit cell:

- Three n-taps lie under a Metal1 bar below the device that joins its source and drain strips.
- A poly bar joins the gates above the device, contacted to a Metal1 bar.
- Metal2 and Metal4 run across the cell, CFT on both and CFB on Metal2, with a CFB pad on Metal4.
- Two Metal3 lines 14 um wide run up the cell, one for each plate, with Via2 and Via3 where a line crosses its own plate's metal.

Activ covers 63.4 % of the unit cell and gate 58.4 %, against the 0.64 x 0.91 = 58.2 % that the specification's ``[mos_capacitor]`` assumes. Every metal covers less than 60 %.

From the bottom edge up:

- The MIM array, drawn as before (units at a 3 um gap, top plates joined on TopMetal1, bottom plates on Metal5) with its Metal5 on the cell's bottom edge. MOS capacitors fill the area under it.
- The band, from the cell's left edge, ``band_width_um`` wide and as many rows as the remaining capacitors need. It holds Metal1 to Metal4 only, so the stage can route over it on Metal5 and above.

The sizing's floorplan lays the band over the whole C_F row but for a notch at its top right, where the pre-charge and the divider stand, and writes that notch into ``build/stage_mos.json`` as ``notch_um``. The cell does not draw the notch yet, so the plan refuses that key, and ``tests/cases/cf_mos_point.toml`` takes a plain band 640 um wide.

CFB reaches the bottom plates through Via4 from every CFB pad that lies under a plate. CFT reaches the top plates through a strip at each side of the MIM array: Via4 from the Metal4 rails to a Metal5 strip, TopVia1 to a TopMetal1 strip, and a TopMetal1 strap from the strip into the top plate of each row. The right strip runs beside the full rows only. Each strip alone carries the whole current of C_F, 60 mA RMS at the drawn point unless the sizes name ``current_ma``, and the plan refuses a cell whose left strip, grid or pads cannot carry it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - CFT
     - TopMetal1, in the first gap between top plates
     - top plates, n-wells, sources and drains
   * - CFB
     - Metal5, on the strap between the first two rows of bottom plates
     - bottom plates and gates

Plan
----

The plan (``build/cf/build/layout/bhips_cf.json``) records under ``mos`` the device count, the unit cell and its figures, the drawn footprint against the specification's, the placement of the array under the MIM and of the band, the strips with their cuts, the grid's currents and the wiring estimate. The drawn array holds whole devices, at least ``mos_um2`` of gate, and it must fit the specification's footprint, ``mos_um2`` / (0.64 x 0.91). A multiple of 500 um2 always fits. One um2 of gate more than 200,000 um2 needs a 401st device and does not fit.

The schematic lists both parts, with the width of all ten fingers as the switch schematics write it:

.. code-block:: none

   XC1 CFT CFB cap_cmim w=75.0u l=75.0u m=31
   XM1 CFT CFB CFT CFT sg13_hv_pmos w=100.0u l=5.0u ng=10 m=400

Results at the drawn point
--------------------------

The figures below come from ``make gds-cf`` on ``tests/cases/cf_mos_point.toml``, ``signoff run signoff/bhips.toml --only drc`` and ``--only lvs`` and ``signoff extract signoff/bhips.toml bhips_cf`` in ``build/cf`` (``make extract-cf``), ``make density-cf`` and ``make measure-cf``, all on cores 2 and 3.

.. list-table:: The cell
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 940.78 x 448.92 um: the MIM array with 255 capacitors under it (17 columns, 15 rows, 940.78 x 232.2 um), and the band of 145 from the left edge (11 columns, 13 full rows and 2 capacitors in the last, 608.74 um wide)
   * - Capacitors
     - 400 of 10 fingers, 200,000 um2 of gate, in 342,665 um2 of unit cells against the specification's 343,407 um2
   * - Well
     - one, 342,665 um2 with 2,779.4 um of edge
   * - Activ
     - 51.41 % of the drawn extent, 54.69 % in the worst 800 um window, against AFil.g3's 65 %
   * - GatPoly
     - 54.73 % of the drawn extent, 58.22 % in the worst window
   * - Density deck
     - marks only M1.j and TM2.c, the minimum densities of Metal1 and TopMetal2, which the stage's filler is to meet
   * - signoff drc
     - PASS, 243 s, no rule waived
   * - signoff lvs
     - PASS, 246 s
   * - Extraction with resistance
     - 25 minutes of one core, 366,000 lines (4,000 fingers, 362,000 wire resistors); with capacitance only, 3.5 minutes on an earlier drawing of the same cell

``make density-cf`` runs the kit's density deck over the cell's drawn extent and measures the Activ and GatPoly windows itself, 800 um windows in steps of 400 um as the deck lays them and clipped to the extent. It fails when the deck marks AFil.g3 or when a window holds 65 % of Activ or more. The deck marks AFil.g1 (55 % of the extent) only in a cell that is all MOS capacitors, such as ``tests/cases/cf_mos_small.toml``.

C_F and the junction are measured by ``make measure-cf`` (run by ``make measure``, 18 minutes of one core) on the extracted cell at every corner, and written to ``data/sg13g2_cf.json`` for the sizing. C_F is the small-signal capacitance at 1 MHz with the top plate 1.65 V above the bottom plate. The junction is the top plate's charge into the substrate while both plates move by VDD/2 at that V_CF, over the move, as an outer switch moves them. Magic extracts no well junction, so the deck adds the kit's ddnwpsub at the drawn well's area and edge, read from the GDS. That run leaves out the capacitors, which carry no charge to the substrate at a held V_CF, and merges each net's pieces. The hand figures take the device data at V_CF 1.65 V, cap_cmim over the drawn MIM area and the MOS capacitance over the drawn gate, and the well data over the drawn well.

.. list-table:: C_F and its junction, extracted, from ``make measure-cf``
   :header-rows: 1

   * - Corner
     - C_F (pF)
     - By hand (pF)
     - CFT to substrate (pF)
     - By hand (pF)
     - Junction fraction
     - CFB to substrate (pF)
   * - tt
     - 1173.06
     - 1149.3
     - 11.475
     - 11.478
     - 0.978 %
     - 0.188
   * - ss
     - 1160.81
     - 1135.9
     - 6.329
     - 6.414
     - 0.545 %
     - 0.188
   * - ff
     - 1186.65
     - 1164.1
     - 10.127
     - 10.024
     - 0.853 %
     - 0.188

The schematic reads 1149.2 pF at tt, as the hand figure does. The extracted C_F is 2 % over it: the extraction adds 50.9 pF between the plates, mostly the Metal4 rails under the bottom plates, and its fingers give 27 pF less, since it writes them with pre_layout=0, with which the kit's model drops its allowance of overlap and fringe capacitance for unextracted wiring. The junction agrees within 1.3 %. At ss the hand figure's swing starts at VDD/2 of the corner, the run's at 1.65 V. The sizing's model holds 1149 pF and 11.50 pF (1.0 %) at tt.

Wiring resistance
-----------------

The plan estimates the MOS part's wiring from the kit's sheet and cut resistances as Magic takes them. It solves each plate's grid of unit cells, joined sideways by the plate's Metal2 and Metal4 and up and down by its Metal3 line, with every capacitor drawing an equal share. CFT is fed at the strips' Via4 and TopVia1 and CFB at the pads' Via4, and each capacitor's own Via1 and Via2 are added. The figure is the grid's loss over the current squared.

``make measure-cf`` reads the real part of the impedance of the extracted cell without its MIM units at 60 MHz and tt, once as extracted and once with the pieces of each net merged, which leaves the devices' own part.

.. list-table:: Wiring of the MOS part at tt
   :header-rows: 1

   * - Figure
     - CFT (mOhm)
     - CFB (mOhm)
     - Both (mOhm)
   * - Plan's estimate
     - 49.1
     - 7.1
     - 56.2
   * - Extracted, 60 MHz (``make measure-cf``)
     -
     -
     - 131.6 (136.6 less 5.0)
   * - Extracted resistor network, an equal current into each finger, solved outside the project
     - 67.8
     - 67.8
     - 135.6

The extraction feeds each plate at its one port label. CFB's current then crosses the bottom plates' Metal5 from the label to the pads, and each finger brings its own Metal1 strips and contacts. The estimate holds neither, which accounts for most of the difference on CFB. In the stage the plates are fed where the stage joins them. At the MOS part's share of the 60 mA RMS on C_F (77 %), 131.6 mOhm costs about 0.28 mW.

The first drawing of the cell spaced the strips' TopVia1 0.42 um apart. Magic read each strip's cuts as one contact and tied it to the strip at one point, and the same run read 251.1 mOhm. The strips now space them 0.46 um apart, as the switch buses do.

Well check
----------

``make check-cf`` extracts the drawn cell with Magic and the kit's technology, connectivity only and flat, and fails unless every sg13_hv_pmos has its source, drain and body on CFT and its gate on CFB. It reads signoff's extraction too (``python -m bhips.checks.cf_wells build/cf/build/extracted/bhips_cf.spice``), whose pieces of a net it joins through their wire resistors. It uses Magic's own extraction because ``signoff extract`` writes nothing for a layout that fails LVS, and a well on CFB does. A missing file, a netlist with no MOS capacitor, ports joined by wiring and any line it cannot read all fail. On the drawn point it reads 4,000 fingers in about 20 s and passes.

The planted bug ``tests/faults/cf_well.patch`` (``cf_well`` in ``signoff/bhips.toml``) moves the unit cell's n-taps under the CFB rail, so every well is on CFB. ``make gds-cf`` then ``make check-cf`` on a patched copy failed with "X0 (line 3) has its body on CFB, not CFT" on all 4,000 fingers, and passes on a clean copy.

Checks
------

.. list-table::
   :header-rows: 1

   * - What
     - Test or run
     - Result
   * - The plan
     - ``tests/test_cf_plan.py``
     - the device count, the footprint within the sizing's ``mos_footprint_um2`` and one um2 of gate past it refused, the band above the MIM from the left edge with nothing above Metal4 in it, the MIM-only plan as before, a missing, negative, garbled or unknown key refused, the left strip and a grid line just past their current, and the wiring estimate of one and of two devices by hand
   * - The drawn cell
     - ``tests/test_cf_layout.py``
     - on ``tests/cases/cf_mos_small.toml``: the band holds Metal1 to Metal4 only, the capacitors are arrays of one unit cell, the gate area is the plan's, the well is one and holds all Activ, no deep n-well, the ports are labelled on their metal, and the MIM-only cell of ``tests/cases/first_cells.toml`` is shape for shape the cell drawn before this change
   * - The well check
     - ``tests/test_cf_wells.py``, ``make check-cf``
     - a body on CFB and a gate on CFT each named, ports joined by wiring, a missing file, garbled text and a netlist with no MOS capacitor refused, signoff's and Magic's netlist forms both read, and the planted bug applied to a copy of the generator, drawn and failed
   * - C_F and the junction
     - ``tests/test_measure_cf.py``
     - the small cell's schematic at tt against the hand figures (C_F within 2 %, junction within 3 %), each corner of ``data/sg13g2_cf.json`` against them (C_F up to 5 % over, junction within 5 %), the merged netlist by hand, and a missing netlist, layout or plan and a garbled layout refused
