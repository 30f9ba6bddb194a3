Reference divider
=================

``bhips_divider`` divides VDD by two and gives the result as VREF. The keeper of the flying capacitor compares V(CFT) - V(CFB) with VREF through a buffer, and a later V_CF sensor will use it too, so VREF sees only gates. The cell is two legs of equal rppd units of the kit in series, VDD to VREF and VREF to VSS. The units stand upright in two rows in a common-centroid order, ABBA over BAAB repeated across the row, so each leg has one unit in every column and both legs share one centre. A full-length dummy unit stands at each end of both rows, and a dummy lies along the top and along the bottom of the array. Every dummy has both ends on VSS. A p+ substrate tap ring on VSS surrounds the array, because the cell sits in the substrate beside the switching nodes.

You get the plan and the schematic from ``bhips layout``, which reads the specification and the device data that ``build/stage.json`` names. It writes ``build/layout/bhips_divider.json`` and ``build/spice/bhips_divider.spice`` from the same plan. ``make gds`` draws the cell with ``bhips/layout/resistor.py`` from the kit's rppd PCell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - VDD
     - supply
     - Metal2, top edge
     - top of the upper leg
   * - VSS
     - supply
     - Metal1, tap ring
     - bottom of the lower leg, the dummies and the substrate ties
   * - VREF
     - out
     - Metal2, top edge
     - VDD/2, for gate loads only

The schematic's subcircuit line lists the ports in the order VDD, VSS, VREF.

Design targets
--------------

The ``[divider]`` table of the specification holds the choices that the plan works from. The plan refuses a divider that misses a limit, and it never falls back on a default when a table, key or limits row is missing.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - units
     - 24
     - rppd units in each leg, an even count for the two rows
   * - unit_w_um
     - 1.3
     - width of every unit
   * - idd_ua
     - 8.5
     - current aimed at in the worst corner, under the 10 uA of ``board.divider_ua``
   * - ratio_margin_pct
     - 0.1
     - distance kept from the ±0.2 % of the locked divider_ratio row
   * - load_pf
     - 1.0
     - the keeper buffer's and the later sensor's inputs on VREF, with their wiring

Sizing
------

The plan first finds the unit length. It takes the rppd sheet resistance of each corner from the device data, adds the kit's two heads of 35e-6/w Ohm m, and picks the shortest length on a 10 nm grid that keeps the current at or under ``idd_ua`` in every corner. The ff corner, at 3.465 V and -40 C with the best-case sheet, draws the most.

The plan then estimates the mismatch in closed form from the kit's rppd model. Each unit draws three independent deviations, in sheet resistance (1.5 % um), width (0.01 um^1.5) and length (0.01 um^1.5). For a unit of W x L in um the relative deviation of its resistance is

   sigma = sqrt((0.015 / sqrt(W L))^2 + (0.01 / (W sqrt(L)))^2 + (0.01 / (L sqrt(W)))^2)

The kit draws each deviation about a mean of one sigma. That shift is the same for every unit, so it cancels in the ratio. A leg of n units averages them, and VREF/VDD moves by half the difference between the legs, so the figure ratio_error_pct = 100 (V(VREF)/V(VDD) - 0.5) / 0.5 has a 3 sigma of 300 sigma / sqrt(2 n). The plan reads the ±0.2 % limit from the locked divider_ratio row. It refuses a divider whose prediction is past that limit, or past the limit less ``ratio_margin_pct``.

For settling, the plan gives R_thevenin C ln(100) at tt, with R_thevenin half a leg and C the ``load_pf``. That is the time to come within 1 % after a step. After the bench's 1 us ramp VREF lags by only tau times the slope, so it settles sooner, in tau ln(200 tau / T_ramp (1 - exp(-T_ramp / tau))).

The plan prints these estimates when you run ``bhips layout`` (``.venv/bin/python -m bhips.cli layout``). The settling test of ``tests/test_divider.py`` works the ramp's formula from them, 0.358 us at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand estimate
   * - unit
     - 1.3 x 47.91 um, 48 units
   * - sigma of one unit
     - 0.2209 %
   * - 3 sigma of ratio_error_pct
     - 0.0957 %
   * - current at tt, ss, ff
     - 7.220, 6.114, 8.499 uA
   * - settling, R_thevenin C ln(100) at tt
     - 0.526 us

Layout
------

The units stand in columns 1.0 um apart. The gap between the two rows holds the crossings of the legs. Both legs cross between the same two columns, one on Metal1 and the other on Metal2, and they take turns on Metal2, so each leg has six crossings on each metal. A Metal2 crossing passes through two Via1 landings, and in the netlist of ``signoff extract signoff/bhips.toml bhips_divider`` it holds 17.1 Ohm against 11.2 Ohm for a Metal1 crossing, so one leg with all of them would pull VREF off one half. Joins between units of the same row lie along the outer ends on Metal1. VDD leaves the top of the first column on Metal2. Both legs end in the last column, one at the top and one at the bottom, and a Metal2 spine over the right dummy column joins them into VREF and carries it to the top edge. The drawn cell is 63.62 x 107.34 um.

If you draw another cell with straight rppd resistors, such as the pre-charge cell, call ``place_resistor`` of ``bhips/layout/resistor.py``. It places one unit of the kit's PCell upright or lying along x and returns its two Metal1 terminal boxes.

Bench
-----

``benches/divider.sp`` is the deck that signoff runs as bench ``divider``. It feeds the cell from {vdd} through a 1 us ramp and puts 1 pF from VREF to VSS. An operating point at the full supply gives ``ratio_error_pct`` and ``idd_ua``. A 10 us transient gives ``settle_us``, the last time that VREF is more than 1 % of VDD/2 away, counted from the end of the ramp. If VREF never comes within 1 %, the measure fails and no figure is printed, so the run fails.

The signoff configuration holds two rows of the project's own on this bench, divider_idd (at most 10 uA) and divider_settle (at most 10 us), both about ``bhips_divider``. The locked row divider_ratio names ``bhips_stage`` as its cell. Until that cell holds the divider, signoff prints it as "stretch row divider_ratio, not measured: the row is about bhips_stage, and bench divider holds only bhips_divider", though ``signoff sim`` still runs its 20 mismatch samples.

Results
-------

The sign-off figures come from ``signoff run signoff/bhips.toml --only drc,lvs,pex,spec`` and ``signoff sim signoff/bhips.toml divider`` in a copy of the project whose ``[library] cells`` held only ``bhips_divider``. The second simulations come from ``pytest -q tests/test_divider.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - DRC
     - no violation
     - signoff run --only drc,lvs,pex,spec
   * - LVS
     - 54 devices and 3 ports match
     - signoff run --only drc,lvs,pex,spec
   * - area
     - 6,829 um2
     - signoff run --only drc,lvs,pex,spec
   * - wiring capacitance
     - 533.6 fF
     - signoff run --only drc,lvs,pex,spec
   * - divider_idd, extracted, worst corner
     - 8.4668 uA at ff
     - signoff run --only drc,lvs,pex,spec
   * - divider_settle, extracted, worst corner
     - 0.4023 us at ss
     - signoff run --only drc,lvs,pex,spec
   * - ratio_error_pct, extracted, tt, no mismatch
     - 0.0027 %
     - signoff sim signoff/bhips.toml divider --corner tt
   * - 3 sigma of ratio_error_pct, extracted, 20 samples
     - 0.0786 % (sigma 0.0262 %)
     - signoff sim signoff/bhips.toml divider --corner tt
   * - 3 sigma of ratio_error_pct, schematic, 20 samples
     - 0.116 % (sigma 0.0387 %)
     - signoff sim signoff/bhips.toml divider --schematic --samples 20
   * - 3 sigma of ratio_error_pct, schematic, 20 instances at seed 11
     - 0.0907 %
     - tests/test_divider.py, test_mismatch_against_hand_estimate
   * - current at tt, ss, ff, schematic
     - 7.2003, 6.1001, 8.4725 uA
     - tests/test_divider.py, test_current_against_hand_estimate
   * - settle_us at tt, schematic
     - 0.3406 us
     - tests/test_divider.py, test_settling_against_hand_estimate

Every sampled 3 sigma lies within a factor of 1.5 of the hand estimate, and every current within 1 % of it. Without mismatch the extracted divider sits 0.0027 % above one half at tt. With the wiring resistors of that netlist set to 1 mOhm in a scratch run it sits at -0.0003 %, so the offset comes from the wiring that is left unequal between the legs. The divider_ratio row judges the 3 sigma about the mean, so such an offset does not count against it.
