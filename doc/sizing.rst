Stage sizing
============

``bhips size stage`` picks the switching frequency, the flying capacitor C_F, the external inductor L and the width of each of the four switches, and writes them to ``build/stage.json``, which the cell generators read. It simulates nothing. It works from two inputs: a specification file and the device data of the kit. ``make`` runs it before it draws the cells.

.. code-block:: sh

   bhips size stage --spec tests/cases/pa_driver.toml --devices data/sg13g2_devices.json --out build/stage.json
   bhips size stage --spec tests/cases/pa_driver_mos.toml --out build/stage_mos.json
   bhips size stage --spec tests/cases/pa_driver.toml --set 'inductor.edges="hard"' --out build/study.json
   bhips size stage --thesis-example

The flying capacitor is either cap_cmim alone (``technology = "mim"``) or cap_cmim units over hv PMOS capacitors (``"mim_mos"``). ``make stage`` sizes the first from ``tests/cases/pa_driver.toml``, and that is the stage drawn today. ``make stage-mos`` sizes the second from ``tests/cases/pa_driver_mos.toml`` into ``build/stage_mos.json``, which nothing draws yet. ``--set SECTION.KEY=VALUE`` changes one key of the specification for a study, with the value written as in TOML, and the record's command names every change.

Device data
-----------

``bhips char`` measures the kit's hv devices in ngspice at every corner of ``signoff/bhips.limits.toml``, each at its own supply and temperature, and writes ``data/sg13g2_devices.json``. The file is committed, and its header names the command that remakes it (``make devices``, about 8 s on three cores). The switches are drawn as the switch cells draw them, 100 fingers of 10 um (sg13_hv_nmos, L 0.45 um) and of 20 um (sg13_hv_pmos, L 0.40 um), because the kit's body resistance and fringe capacitance depend on the finger count. Their figures are per um of gate width.

.. list-table:: Device data, from ``bhips char --jobs 3``
   :header-rows: 1

   * - Figure
     - tt, 3.3 V, 27 C
     - ss, 3.135 V, 125 C
     - ff, 3.465 V, -40 C
   * - NMOS R_on W at V_GS VDD / VDD/2 (Ohm um)
     - 1405 / 2674
     - 2110 / 4540
     - 1022 / 1729
   * - PMOS R_on W at V_SG VDD / VDD/2 (Ohm um)
     - 4795 / 9095
     - 7629 / 12896
     - 3285 / 6509
   * - NMOS / PMOS current at 0.5 V, V_GS VDD (uA/um)
     - 299 / 93
     - 201 / 59
     - 406 / 135
   * - NMOS / PMOS gate charge at VDD (fC/um)
     - 6.63 / 5.78
     - 5.96 / 5.26
     - 7.40 / 6.39
   * - NMOS / PMOS drain charge over VDD/2 (fF/um)
     - 0.399 / 0.319
     - 0.410 / 0.333
     - 0.391 / 0.310
   * - NMOS / PMOS third-quadrant drop at 30 uA/um (V)
     - 0.87 / 0.97
     - 1.00 / 1.08
     - 0.76 / 0.88
   * - cap_cmim density (fF/um2)
     - 1.503
     - 1.654
     - 1.353
   * - NMOS / PMOS gate charge at VDD/2 (fC/um)
     - 2.80 / 2.51
     - 2.49 / 2.29
     - 3.19 / 2.81
   * - MOS capacitor at V_CF 1.2 / 1.6 / 2.0 V (fF/um2)
     - 4.32 / 4.43 / 4.47
     - 4.12 / 4.23 / 4.28
     - 4.55 / 4.64 / 4.67
   * - n-well to substrate (ddnwpsub), area (fF/um2) / edge (fF/um)
     - 0.0310 / 0.302
     - 0.0162 / 0.307
     - 0.0269 / 0.290

R_on is taken over a gate-drive grid from 1.0 V to VDD, with the body at the source and, for the NMOS, also with the body at V_SB = V_GS (N2 in the substrate, kept for comparison). N2 is drawn in its isolated p-well tied to its source, so the sizing uses the first. The data also hold the rppd sheet resistance (257 Ohm/sq at typ, per drawn square).

The gate charge at VDD/2 is the flying-domain drive of P2 and N2. It is measured as the grid's gate charge is, with drain, source and body tied, but with one 1 ns ramp to the corner's own VDD/2 held 1 ns, because VDD/2 is on the 0.05 V grid only at tt.

C_F is to become cap_cmim units over hv MOS capacitors. The MOS capacitor is an sg13_hv_pmos of 10 fingers of 10 x 5 um with its n-well, source and drain on the top plate CFT and its gate on the bottom plate CFB, so it is in inversion at V_GS = -V_CF. Its capacitance is the small-signal one at 1 MHz per um2 of drawn gate area, on a grid of V_CF from 1.2 to 2.0 V in 0.1 V steps (``mos_vcf_v``).

Its n-well sits on CFT and swings between VDD/2 and VDD above the substrate. The kit has no model of a plain n-well to substrate junction, so the well figures come from its deep n-well model, the isolbox's outer diode ddnwpsub in ``diodes.lib``, loaded through the dio_tt, dio_ss and dio_ff sections of ``cornerDIO.lib``. That model is the same in all three sections, so the corners differ by temperature alone. Each figure is the charge over the swing, (Q(VDD) - Q(VDD/2)) / (VDD/2) of reverse bias. Area and edge are split by three wells of 100 x 100, 100 x 400 and 400 x 400 um, which also cancels the model's fixed corner term. The area term at ss (125 C) is half of that at tt.

A run outside the project read Q/V at 1.65 V as 1.68 fF/um for the NMOS and 1.47 fF/um for the PMOS, where the data give 1.6975 and 1.5239 fF/um at tt. The data are right. ``test_gate_charge_at_1v65`` in ``tests/test_devices.py`` integrates the AC gate capacitance from 0 to 1.65 V and gets 1.6977 and 1.5241 fF/um. The outside figures are 1.0 % and 3.5 % lower, and their cause is not found. The same test shows that none of three likely causes gives both. A drain held 50 mV from the source lowers both figures by 1.5 %, and 10 fingers of the same width in place of 100 raise the NMOS figure by 1.3 % and leave the PMOS one. The capacitance read at 1.65 V alone is 2.28 and 1.96 fF/um.

Specification
-------------

The specification names the file of limits and the rows that bind the stage. It never copies a limit. It holds only the margin kept from each row, and the targets and parameters below. A missing file, bad TOML, an unknown or missing key, a zero or negative current or frequency, a negative margin, a supply or output voltage or load current that contradicts the limits file, a MIM budget over the kit's 174,800 um2, an Activ budget over the kit's 55 % (AFil.g1), an unknown technology or edge policy, a ``[mos_capacitor]`` table that the technology contradicts, and a ``--set`` of a key that does not exist each end the command with one line on stderr, exit status 2 and nothing written.

.. list-table::
   :header-rows: 1

   * - Section
     - Holds
   * - ``limits``
     - the limits file and the binding rows (efficiency, cf_ripple, vds_peak, stage_area)
   * - ``supply``, ``load``
     - VDD, the output voltages and the load current, each checked against the limits file
   * - ``margins``
     - the distance kept from each binding limit, in the row's unit
   * - ``flying_capacitor``
     - MIM budget, unit size and columns, bottom-plate fraction, the V_CF offset the balance loop may leave, and the technology (``mim`` or ``mim_mos``)
   * - ``mos_capacitor``
     - with ``mim_mos`` only: the step and the most of MOS gate area the optimiser tries, the Activ over the MOS array's drawn area, and the gate over Activ
   * - ``inductor``
     - the edge policy (``soft``, ``hard`` or ``choose``) and the peak-to-peak ripple of the hard end as a fraction of the load
   * - ``switches``
     - finger widths and the wiring budget as a fraction of channel resistance
   * - ``drive``
     - the rail and flying drivers' overhead as measured on the driver bench, fixed driver energy and bias, detector delay, longest dead time, least reversed current, node excursion and supply bounce allowed in the V_DS budget, whether the keeper or the inductor returns the flying-domain charge, the shoot-through charge that the driver bench allows at one edge, and the takeover time at a hard edge
   * - ``board``, ``parasitics``, ``area``
     - bond wires, the SW pad's capacitance until the pad is sized, divider current, the on-chip decoupling that the driver bench places, well capacitance, the drawn boxes of the driver, pre-charge and divider with their Activ, and the Activ budget
   * - ``keeper``, ``precharge``, ``decoupling``
     - the keeper's draw while it returns the charge and while armed, the largest trim before it takes over, the pre-charge's time constant on C_F, and the decoupling's device figures
   * - ``sweep``
     - the switching frequencies tried

``tests/cases/pa_driver.toml`` is the specification of the stage. ``tests/cases/pa_driver_mos.toml`` is the same stage with ``mim_mos``. It also changes what that point needs: the trim returns the flying-domain charge with the keeper armed, the drivers' overhead and the keeper's armed draw are the targets of the next driver and keeper (30 % and 50 uA), the decoupling may let VDD move by 150 mV, the pre-charge's time constant is 10 us, the MIM units run in 12 columns, the pre-charge's box is the one drawn at this point (224.6 x 154.2 um), and the sweep runs from 20 to 250 MHz. Its driver box is still the first point's, because today's driver, drawn at this point's widths, grows to 1624 um and the next driver is to be designed for this point. ``tests/cases/feasible.toml`` is a test case whose own limits file asks for an efficiency of 25 %, so that its sweep has points that meet every row.

Model
-----

For each corner and output voltage the model solves the inductor current over one period. In each of the states (PWM_A, PWM_B) the switch node sees an open-circuit voltage (0, V_CF, VDD - V_CF or VDD) through the channel and wiring resistance of the two switches that conduct, so the current in each state is an exponential towards its own final value. The periodic start current follows from the product of the states. The falling edges of PWM_A and PWM_B stay 180 degrees apart and the rising edges move. The two duties are solved so that the mean current is the load current and the inductor returns the charge that the flying domain needs. With ``flying_supply = "keeper"`` the keeper returns it instead and the inductor's net charge on C_F is zero. With ``"inductor"`` the trim of the duties returns it, and a ``[keeper]`` table keeps the keeper armed on ``armed_ua``, counted in the keeper term. Where the trim (half the difference of the duties) would pass ``trim_limit``, the keeper takes the flying domain over in that case, and the term is the charge it returns plus ``standing_ua``.

C_F is the MIM units at the corner's cap_cmim density, plus, with ``mim_mos``, the MOS gate area at the device data's MOS capacitance at V_CF = VDD/2. The MOS array's well is its drawn area, the gate area over ``activ_fraction`` times ``gate_per_activ``, laid under the MIM units and in a band above them across the C_F row, but for a notch at the band's top right where the pre-charge and the divider stand. The MIM units then run in 12 columns at the bottom of the row, so that every switch's strap lands on a unit. Its junction to the substrate, the well's area and edge at the data's well figures, is a capacitance of CFT to ground, so it moves with the top plate at every A edge. With ``--capacitor data/sg13g2_cf.json``, as ``make stage-mos`` runs it, the junction is instead the drawn C_F's own, measured by ``make measure`` on the extracted bhips_cf at every corner and taken per um2 of MOS gate (``doc/capacitor.rst``).

From that current the model takes:

- the current at each edge, and L by the edge policy. With ``soft``, L is the largest value at which every rising edge sees the current reversed by at least ``reversal_ma`` at every corner and both outputs, so the inductor swings every node (zero-voltage switching). When no L does, a switch that saturates is widened by its overload, or else every switch by a step. With ``hard``, L gives a worst peak-to-peak ripple of ``hard_ripple_fraction`` of the load by the letter's formula, so the current stays positive and every rising edge is hard. With ``choose`` both are evaluated and the better one is kept, by the same rule as the optimiser's choice (fewer missed rows, then the better worst-corner efficiency).
- the hard edges. At an edge whose current runs against the move, the node runs past the rail it leaves at I / C until the outgoing switch's reverse drop clamps it or the incoming switch takes over, ``takeover_ps`` after the outgoing gate lets go. That excursion goes into the V_DS budget, its energy into the diode term, and the incoming switch then pulls the node through its step and the excursion.
- the linear-region limit. No switch may carry more than its current at 0.5 V across it at its drive, or the point is refused.
- the V_CF swing, from the inductor's charge in the two C_F states, the step of each A edge (the far plate's capacitance to ground times the step over C_F, with the MOS junction on CFT) and the flying-domain drain at each B edge.
- the V_DS budget, the larger of the highest V_CF and VDD less the lowest, plus the supply bounce and the node excursion. An edge whose current is reversed by less than the margin adds the body-diode drop at its current instead of the excursion.
- the losses, term by term: conduction and wiring from the integral of i squared R, the outer gates at VDD, the inner gates at V_CF, the drivers' overhead with their fixed energy and bias, the diode drop for the detector delay at each fully swung edge, half C V squared of what the current leaves unswung on each edge (split into switch drains, the SW pad, the C_F bottom plate and the MOS junction), bond wires on the mean supply and return currents, the divider and the keeper.

The area is the box of the stage's floorplan, as ``bhips/layout/stage.py`` places the cells: the decoupling along the bottom, the switch row with its pin lanes, the C_F row with the pre-charge and divider, the driver on top, and the gaps, rails and spines between them. The switch cells are sized for their RMS current, the driver, pre-charge and divider are the drawn boxes of ``[area]``, and the decoupling is sized at every point. It is the least number of 1000 um rows of hv NMOS fingers of 30 x 2.5 um (the drawn cell's geometry) that holds VDD within ``bounce_mv`` after each edge of P1 at every corner and output, by the same step response of the bond-wire loop that ``bhips/decoupling.py`` uses for the drawn cell. Each edge's charge is the rail drivers' share and, at a hard edge that turns P1 on, the charge of both plates' capacitance to ground over VDD/2. The Activ of the switches, the decoupling, the MOS array and the drawn blocks must stay within ``activ_budget`` of that box, or the point does not fit.

``build/stage.json`` also records, for the pre-charge, each resistor for ``time_constant_us`` on the largest C_F (R = 2 tau / C_F) and its draw while EN is low.

Each switch starts at its width optimum, W = I_rms sqrt(R_u / (f E_u)), which minimises conduction plus gate loss at its own drive and duty in the case of least efficiency (thesis Section 2.1.1). The widths then move halfway towards that optimum on each pass, and L follows them.

Optimiser
---------

For each frequency of the sweep the widths and L are sized at one C_F, the least step that meets the minimum-C_F relation (thesis Section 3.2.1) at the ripple row's target, or the largest step when none does. Every C_F of the sweep is then evaluated at those widths and at the four widths scaled together by 0.7 and 1.4, each with L by the edge policy. With ``mim`` the C_F steps are every unit count up to the MIM budget. With ``mim_mos`` the MIM part is the whole budget (31 units), because it lies over the MOS array and costs no area, and the MOS part takes every step of ``step_um2`` up to ``most_um2``. The three best frequencies then have their best point's widths refined by a coordinate search, and a bisection finds the lowest frequency whose refined widths meet every row but efficiency. Last, the chosen point's widths at 0.7, 1 and 1.4 times are tried at the two frequencies on either side of it, over every C_F step, until the choice holds. A point whose Activ is over its budget, or that does not run in every case, is not chosen. The choice is the least-area point that meets every binding row with its margin at the worst corner. When no point does, it is the point with the best worst-corner efficiency among those that meet every row but efficiency. The missed rows and their predicted figures go into ``build/stage.json``, the miss is printed and the command exits 0. It exits 2 only for a bad specification, or when no point meets the rows other than efficiency.

Result
------

The figures below come from ``make stage`` on ``tests/cases/pa_driver.toml`` with the committed device data, at the fixed point ``tests/cases/first_point.toml`` (``--point``), the optimiser's choice of the earlier sizing, at which the cells are drawn. The widths and C_F are fixed there, and L follows the edge policy. ``make stage-best`` runs the optimiser of this sizing on the same specification. Its best point is 400 MHz, 31 units, L 2.51 nH with soft edges, P1 1560, P2 4580, N1 470 and N2 1850 um, with a worst efficiency of 17.9 % (ff, 1.2 V), 272 mV of ripple, 2.119 V and 999,692 um2. That is a point better than the drawn one's 17.0 %, found by the sweep of width scales, and the stage moves to MIM over MOS before it would be drawn.

.. list-table:: Chosen point
   :header-rows: 1

   * - f_sw
     - C_F
     - L
     - Estimated stage area
   * - 450 MHz
     - 31 units of 75 x 75 um, 262 pF at tt
     - 2.12 nH, soft edges
     - 963,619 um2 (1024.8 x 940.3 um), Activ 30.7 %; the drawn stage is 955,338 um2

.. list-table:: Switches
   :header-rows: 1

   * - Switch
     - Cell
     - Width
     - Drive
     - RMS / peak current
     - Channel resistance, worst corner
   * - P1
     - bhips_psw
     - 1440 um, 72 fingers of 20 um
     - rail, 0 to VDD
     - 59.4 / 142 mA
     - 5.30 Ohm
   * - P2
     - bhips_psw_inner
     - 3920 um, 196 fingers of 20 um
     - flying, V_CF
     - 62.2 / 142 mA
     - 3.72 Ohm
   * - N1
     - bhips_nsw
     - 500 um, 50 fingers of 10 um
     - rail, 0 to VDD
     - 40.9 / 142 mA
     - 4.22 Ohm
   * - N2
     - bhips_nsw_iso
     - 1960 um, 196 fingers of 10 um
     - flying, V_CF
     - 42.3 / 142 mA
     - 2.73 Ohm

.. list-table:: Predicted rows
   :header-rows: 1

   * - Row
     - Target
     - tt 1.2 V
     - tt 2.4 V
     - ss 1.2 V
     - ss 2.4 V
     - ff 1.2 V
     - ff 2.4 V
     - Verdict
   * - efficiency (%)
     - 80
     - 19.5
     - 29.3
     - 22.3
     - 32.9
     - 17.0
     - 27.0
     - missed by 63 points
   * - cf_ripple (mV)
     - 280
     - 210
     - 112
     - 180
     - 110
     - 248
     - 135
     - met
   * - vds_peak (V)
     - 2.15
     - 2.005
     - 1.956
     - 1.908
     - 1.872
     - 2.106
     - 2.050
     - met
   * - stage_area (um2)
     - 1,100,000
     - 963,619
     -
     -
     -
     -
     -
     - met

.. list-table:: Losses at the worst case, ff 1.2 V (36 mW out)
   :header-rows: 1

   * - Term
     - mW
   * - drivers' overhead and bias
     - 74.1
   * - keeper, with its own 2.5 mW of bias
     - 37.8
   * - outer gates at VDD
     - 20.1
   * - diode for the detector delay
     - 19.2
   * - inner gates at V_CF
     - 13.5
   * - conduction and wiring
     - 11.4
   * - bond wires, divider
     - 0.1
   * - total
     - 176.1

The efficiency row is out of reach by far more than the architecture's estimate of 66 % at 1.2 V. The drivers set the point. Their energy, measured on ``bhips_driver`` by the driver bench at the first pass's 300 MHz point, is 2.60 (rail) and 1.62 (flying) times the switches' gate energy again, against the 0.56 that taper-4 chains alone spend. The flying drivers take their share out of C_F at every B edge, which steps V_CF by about 150 mV and holds the ripple row above its 280 mV target below about 400 MHz, so the choice moved from 300 to 450 MHz. Zero-voltage switching then needs a peak current of about 140 mA, and the keeper that returns the flying drivers' charge costs 28 to 38 mW with its own bias. The efficiency row stays on the list of open items with this prediction until the power bench measures it. ``doc/driver.rst`` gives the driver's own figures.

With hard edges no point of the sweep meets the V_DS row, so ``choose`` keeps the soft L wherever the other rows are met.

Attempts with cap_cmim alone
----------------------------

Each attempt is a real change to the design, sized with ``--set`` on ``tests/cases/pa_driver.toml`` (the figures are from those runs). None meets the efficiency row, and none meets the ripple and V_DS rows together at a better efficiency than the chosen point.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Outcome
   * - 1. Another inductor ripple
     - ``--set 'inductor.edges="hard"'``: a large L, the current near DC (20 % ripple), every rising edge hard
     - Exits 2: no point meets ripple, V_DS and area together. The best worst-corner efficiency of the sweep is 51.3 % at 100 MHz (L 344 nH), with 596 mV of ripple and 2.87 V of V_DS. At 450 MHz and above SW runs past its rail for the 100 ps takeover and V_DS stays over 2.4 V.
   * - 2. Another flying supply
     - ``--set 'drive.flying_supply="inductor"'``: the trim returns the inner drivers' charge, and the keeper stays armed at its measured 650 uA
     - Exits 2: no point meets ripple, V_DS and area together. The closest is 200 MHz with hard edges at 23.3 %, 303 mV and 2.80 V. The best efficiency of the sweep is 50.2 % at 100 MHz with hard edges, at 593 mV and 2.86 V.
   * - 3. Another gate drive
     - as 2, and ``--set drive.overhead_fraction=0.3 --set drive.flying_overhead_fraction=0.3``: drivers at the 30 % target of the next driver in place of the measured 2.60 and 1.62
     - Exits 2: no point meets ripple, V_DS and area together. The closest is 400 MHz with soft edges at 28.5 % (261 mV, 2.113 V), whose decoupling takes the stage to 1.18 mm2, over the area target of 1.1 mm2. The best efficiency of the sweep is 63.8 % at 100 MHz with hard edges, at 544 mV and 2.79 V.

The stage with MIM over MOS
---------------------------

The figures below come from ``make stage-mos`` on ``tests/cases/pa_driver_mos.toml`` (about 4 minutes of one core). Nothing draws this point yet.

.. list-table:: Chosen point
   :header-rows: 1

   * - f_sw
     - C_F at tt
     - L
     - Widths
     - Estimated stage area
   * - 60 MHz
     - 1149 pF: 31 units of 75 x 75 um (262 pF) over 200,000 um2 of MOS gate (887 pF); 11.50 pF of junction on CFT (1.0 %)
     - 22.70 nH, soft edges
     - P1 2760, P2 5940, N1 890, N2 4830 um
     - 1,092,311 um2 (1046.7 x 1043.6 um), Activ 47.7 % (decoupling 268,353, MOS 219,780, switches 11,534 and blocks 21,200 um2)

.. list-table:: Predicted rows
   :header-rows: 1

   * - Row
     - Target
     - tt 1.2 V
     - tt 2.4 V
     - ss 1.2 V
     - ss 2.4 V
     - ff 1.2 V
     - ff 2.4 V
   * - efficiency (%)
     - 80
     - 68.9
     - 77.8
     - 69.8
     - 69.5
     - 68.2
     - 78.8
   * - cf_ripple (mV)
     - 280
     - 229
     - 138
     - 227
     - 107
     - 228
     - 172
   * - vds_peak (V)
     - 2.15
     - 2.065
     - 2.019
     - 1.981
     - 1.921
     - 2.147
     - 2.119

The point lies on three limits at once: the area target (1.1 mm2), V_DS at ff and 1.2 V (2.147 V against 2.15 V) and the decoupling. Soft edges step the current in P1 by up to 112 mA, and the bond-wire loop rings VDD for the whole window until the next edge of P1, so the decoupling is 9 rows (1.08 nF) even at the 150 mV this specification allows. With it the area row leaves room for 200,000 um2 of MOS gate, and the ripple and V_DS rows then set 60 MHz, not the 25 to 35 MHz of the plan. At the specification's 100 mV no point of the sweep meets the ripple, V_DS and area rows together (``--set drive.bounce_mv=100.0`` exits 2). Hard edges need a tenth of the decoupling, but SW runs 0.4 V or more past its rail in the 100 ps takeover, so no hard point meets the V_DS row. The trim stays within its limit except at ss and 2.4 V, where the keeper returns the charge. The largest losses at ff and 1.2 V are the gates (5.0 mW at VDD, 3.3 mW at V_CF), conduction (4.1 mW) and the drivers' 30 % (2.5 mW). The junction costs 0.46 mW there and 0.69 mW at tt. The pre-charge resistors are 17.2 kOhm each for 10 us on 1166 pF, and draw 96 uA while EN is low.

Second simulation at the MIM over MOS point
-------------------------------------------

``make stage-mos-check`` runs the point of ``build/stage_mos.json`` in ngspice at tt and 1.2 V with ``tests/test_stage_model_mos.py`` (deck ``tests/cases/stage_mos.sp``, two runs of about 20 s each on one core, 41 s for the file). The four switches are the kit's devices at the chosen widths with their wiring budget in series, C_F is an ideal capacitor of the record's 1149 pF with its 11.50 pF junction from CFT to ground, the MIM bottom plate and the P2 and N2 wells on their plates, and the SW pad on SW. The gates are ideal sources at the record's duties with 250 ps of dead time, moved earlier by each switch's gate delay, and a current source takes the flying drivers' charge out of C_F at each B edge. The inductor of 22.70 nH feeds a 20 nF output capacitor with a 30 mA load. The run settles for 640 ns and is measured over two periods, and it is run once with the junction and once without. The run's efficiency takes the ideal gate sources' energy times 1.3, and the model's bond-wire, divider and keeper terms, which the run does not simulate.

``make test`` runs the same test on ``tests/cases/stage_mos.json``, a committed copy of ``build/stage_mos.json`` that ``make stage-mos-case`` writes, and with the junction only. It compares the efficiency and the ripple, and it fails if the model no longer gives the copy's duties, so a change to the sizing needs a new copy. The junction term needs the run without the junction and is compared by ``make stage-mos-check`` alone.

The figures below come from ``make stage-mos-check``.

.. list-table:: Model against the run, tt 1.2 V
   :header-rows: 1

   * - Figure
     - Model
     - Run
     - Tolerance
   * - conduction (mW)
     - 4.760
     - 4.571
     -
   * - wiring at the tt path (mW)
     - 0.476
     - 0.530
     -
   * - gates at VDD and V_CF (mW)
     - 7.145
     - 7.097
     -
   * - drivers' 30 % (mW)
     - 2.166
     - 2.152
     -
   * - edges: diode, hard, pad, bottom plate, junction (mW)
     - 1.495
     - 1.545
     -
   * - efficiency
     - 68.85 %
     - 69.33 %
     - 1.5 points, met
   * - C_F ripple
     - 229.5 mV
     - 228.9 mV
     - 10 %, met
   * - junction term, the run's loss with less without it
     - 0.685 mW
     - 0.611 mW
     - 20 %, met

The edges agree in sum but not one by one. The inductor current keeps pushing a node while the incoming switch takes over, which the model leaves out, and the model counts the detector delay's diode only at a fully swung edge. At an 80 MHz point of an earlier sizing (16.49 nH, 160,000 um2 of MOS) the same test read the junction term at 0.633 mW in the model against 0.299 mW in the run, because there the A falling edge swung fully without the junction and partly with it. The term is therefore pessimistic by up to half where the junction decides whether an edge swings fully.

Node swings
-----------

The model takes every edge as instant. ``build/stage.json`` therefore records, for every edge of every case, the current at the edge, the capacitance of the nodes that move and the time that current takes to swing them (C dV / I, with the current held), and ``bhips size stage`` prints the slowest. At the chosen point most swings take 56 to 204 ps, against a dead time of 250 ps. At ss and 1.2 V the two rising edges see only the reversal margin (-5.9 and -5.1 mA) against 4.1 and 5.3 pF, so their swings would take 1.1 and 1.6 ns. Those nodes are not swung by the inductor in any dead time, and the model counts them as partly hard edges (about 3.5 mW at that case). The margin of 5 mA keeps the current's sign, not the swing, and the driver must be designed for these edges.

Checks
------

.. list-table::
   :header-rows: 1

   * - What
     - Test
     - Result
   * - Thesis example, 2.4 V over 4.7 Ohm at 100 MHz and 250 mV
     - ``tests/test_sizing.py``
     - 10.2 nF against 10.2 nF within 0.5 %, printed beside the thesis's 10.6 (printed there in nH)
   * - Ripple ratios of the letter's formula (Section II-A, equation 1)
     - ``tests/test_sizing.py``
     - two-level over three-level is 4, over two-phase three-level 8, and the formula agrees with a step-by-step integration of ideal switch nodes within 0.2 % at six duties
   * - Width optimum
     - ``tests/test_sizing.py``
     - within 0.1 % of scipy's numeric minimum
   * - Optimiser
     - ``make sizing-check``, ``tests/test_sizing.py``
     - a brute-force sweep of every frequency and every C_F step of the sweep, with the four widths together at 0.7, 1 and 1.4 times the chosen ones and L by the edge policy, finds no better point, on the feasible case, on ``pa_driver.toml`` and on the point of ``pa_driver_mos.toml`` (``make sizing-check``, which runs ``tests/test_sizing.py`` and ``tests/test_sizing_mos.py`` over every frequency). A case just past the ripple, V_DS, area, MIM budget and Activ budget each changes the choice. ``make test`` runs the optimiser and the brute-force sweep at one frequency of each case (350 MHz for the feasible case, 400 MHz for ``pa_driver.toml``, the record's 60 MHz for ``pa_driver_mos.toml``)
   * - MIM over MOS
     - ``tests/test_sizing_mos.py``
     - the junction capacitance, its loss at a hard edge and its V_CF step by hand, the junction on CFT only, the hard edge's excursion on both sides of the clamp, the hard L by the letter's formula, the choice of edges in both orders, the keeper taking over just past the trim's limit and staying armed just inside it, the pre-charge resistor, the hard plate edge's charge in the decoupling, the floorplan's box, and a fixed ``--point`` file against the optimiser's own evaluation, with garbled point files refused
   * - Second simulation at the MIM over MOS point
     - ``make stage-mos-check``, ``tests/test_stage_model_mos.py``
     - above; efficiency within 1.5 points, ripple within 10 % and the junction term within 20 % at the 60 MHz point
   * - Keeper armed
     - ``tests/test_precharge.py``
     - an operating point of bhips_precharge's schematic at ff with C_F alone on CFT gives 649.5 uA against ``armed_ua`` 650 uA
   * - Device data
     - ``tests/test_devices.py``
     - one point per corner re-simulated within 2 %, the ss point at V_GS 1.385 V with the body bias as drawn. The MOS capacitor at 1.6 V against a charge ramp from 1.55 to 1.65 V within 0.01 %, the well terms at tt against a hand calculation from ddnwpsub's parameters within 0.05 %, and the gate charge at VDD/2 at ss against the AC gate capacitance integrated from 0 within 0.02 %
   * - Loss terms
     - ``tests/test_losses.py``, ``tests/test_driver_runs.py``
     - each term at tt against a schematic-level ngspice run within 0.3 mW, with three listed misses (below); the drivers' energy against the driver bench at tt within 10 % (rail 138.3 against 138.2 pJ a period; flying 66.3 against 56.8 pJ, a listed miss)
   * - Inductor current and V_CF swing
     - ``tests/test_stage_waveform.py``
     - a schematic-level transient of the four switches at the chosen widths, ideal gate sources with the model's duties and 100 ps dead time, at tt and both outputs; 10 of 19 figures agree within their tolerances (10 % on currents, 15 % on the swing), nine are listed misses (below)
   * - Swing time
     - ``tests/test_sizing.py``
     - by hand at one edge, and the slowest of unequal swings picked in both orders
   * - Keeper term
     - ``tests/test_sizing.py``
     - by hand from the inner gates' charge, f_sw, VDD - V_CF and the keeper's own draw; ``tests/test_precharge.py`` holds that draw (727 uA at tt while it returns 18 mA) to an operating point of bhips_precharge's schematic within 5 %
   * - Pad capacitance
     - ``tests/test_sizing.py``
     - a 6 pF pad in place of 2 pF raises the pad term at a hard edge more than threefold and lowers the efficiency
   * - Area
     - ``tests/test_sizing.py``
     - the estimate of each switch cell and of C_F within 1 % of its drawn bounding box, and of the decoupling and the whole stage within 10 % (963,619 against 955,338 um2, +0.9 %)

Listed misses
-------------

These tests fail and stay in as listed misses, which do not fail CI.


- Conduction at 300 MHz and 2.4 V reads 13.51 mW in the model and 13.97 mW in ngspice. P2 reaches 0.27 V across it at the peak current, where its resistance is above the 50 mV figure of the data.
- The diode term reads 12.15 mW against 14.90 mW. The transient drop of P2 at a low current density is above its static drop, and N1's drop overshoots at the start of each pulse.
- A hard edge at 12 nH costs 4.02 mW in ngspice against the model's 1.64 mW. A hard turn-on spends more in the channels than half C V squared of the node.
- The model takes every edge as instant. In the transient of the whole stage the kit's gate resistance delays each channel, and the B rising edge completes late. The reversed current at that edge is then 17 to 32 mA deeper than the model's (-72.3 against -39.9 mA at 1.2 V, -83.6 against -66.3 mA at 2.4 V), the peak at 1.2 V is 80.2 against 71.0 mA, the B falling edge at 1.2 V is 80.2 against 66.4 mA, the A rising edge at 1.2 V reverses only -32.8 against -43.8 mA, and the model's duties deliver 26.4 mA at 1.2 V and 18.8 mA at 2.4 V in place of 30 mA.
- Above D = 0.5 a wider PWM_A discharges C_F (tt, 2.4 V), because under zero-voltage switching the current in the discharging state is largely negative. The balance trim must change its sign with the duty region.

The third-quadrant drop of the PMOS depends on the total width, because the kit sets the body resistance per finger. The data at 100 fingers are within 5 % of 73 to 250 fingers.
