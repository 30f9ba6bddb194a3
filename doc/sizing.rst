Stage sizing
============

``bhips size stage`` picks the switching frequency, the flying capacitor C_F, the external inductor L and the width of each of the four switches, and writes them to ``build/stage.json``, which the cell generators read. It simulates nothing. It works from two inputs: a specification file and the device data of the kit. ``make`` runs it before it draws the cells.

.. code-block:: sh

   bhips size stage --spec tests/cases/pa_driver.toml --devices data/sg13g2_devices.json --out build/stage.json
   bhips size stage --thesis-example

Device data
-----------

``bhips char`` measures the kit's hv devices in ngspice at every corner of ``signoff/bhips.limits.toml``, each at its own supply and temperature, and writes ``data/sg13g2_devices.json``. The file is committed, and its header names the command that remakes it (``make devices``). The devices are drawn as the switch cells draw them, 100 fingers of 10 um (sg13_hv_nmos, L 0.45 um) and of 20 um (sg13_hv_pmos, L 0.40 um), because the kit's body resistance and fringe capacitance depend on the finger count. Every figure is per um of gate width.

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

R_on is taken over a gate-drive grid from 1.0 V to VDD, with the body at the source and, for the NMOS, also with the body at V_SB = V_GS (N2 in the substrate, kept for comparison). N2 is drawn in its isolated p-well tied to its source, so the sizing uses the first. The data also hold the rppd sheet resistance (257 Ohm/sq at typ, per drawn square).

Specification
-------------

The specification names the file of limits and the rows that bind the stage. It never copies a limit. It holds only the margin kept from each row, and the targets and parameters below. A missing file, bad TOML, an unknown or missing key, a zero or negative current or frequency, a negative margin, a supply or output voltage or load current that contradicts the limits file, and a MIM budget over the kit's 174,800 um2 each end the command with one line on stderr, exit status 2 and nothing written.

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
     - MIM budget, unit size and columns, bottom-plate fraction, the V_CF offset the balance loop may leave
   * - ``switches``
     - finger widths and the wiring budget as a fraction of channel resistance
   * - ``drive``
     - the rail and flying drivers' overhead as measured on the driver bench, fixed driver energy and bias, detector delay, longest dead time, least reversed current, node excursion and supply bounce allowed in the V_DS budget, whether the keeper or the inductor returns the flying-domain charge, and the shoot-through charge that the driver bench allows at one edge
   * - ``board``, ``parasitics``, ``area``
     - bond wires, the SW pad's capacitance until the pad is sized, divider current, the on-chip decoupling that the driver bench places, well capacitance, area of the driver as drawn and of the blocks not drawn yet
   * - ``sweep``
     - the switching frequencies tried

``tests/cases/pa_driver.toml`` is the specification of the stage. ``tests/cases/feasible.toml`` is a test case whose own limits file asks for an efficiency of 25 %, so that its sweep has points that meet every row.

Model
-----

For each corner and output voltage the model solves the inductor current over one period. In each of the states (PWM_A, PWM_B) the switch node sees an open-circuit voltage (0, V_CF, VDD - V_CF or VDD) through the channel and wiring resistance of the two switches that conduct, so the current in each state is an exponential towards its own final value. The periodic start current follows from the product of the states. The falling edges of PWM_A and PWM_B stay 180 degrees apart and the rising edges move. The two duties are solved so that the mean current is the load current and the inductor returns the charge that the flying domain needs. With ``flying_supply = "keeper"`` the keeper returns it instead and the inductor's net charge on C_F is zero.

From that current the model takes:

- the current at each edge. L is the largest value at which every rising edge sees the current reversed by at least ``reversal_ma`` at every corner and both outputs, so the inductor swings every node (zero-voltage switching). When no L does, a switch that saturates is widened by its overload, or else every switch by a step.
- the linear-region limit. No switch may carry more than its current at 0.5 V across it at its drive, or the point is refused.
- the V_CF swing, from the inductor's charge in the two C_F states, the step of each A edge (the far plate's capacitance to ground times the step over C_F) and the flying-domain drain at each B edge.
- the V_DS budget, the larger of the highest V_CF and VDD less the lowest, plus the supply bounce and the node excursion. An edge whose current is reversed by less than the margin adds the body-diode drop at its current instead of the excursion.
- the losses, term by term: conduction and wiring from the integral of i squared R, the outer gates at VDD, the inner gates at V_CF, the drivers' overhead with their fixed energy and bias, the diode drop for the detector delay at each fully swung edge, half C V squared of what the current leaves unswung on each edge (split into switch drains, the SW pad and the C_F bottom plate), bond wires on the mean supply and return currents, the divider and the keeper.

Each switch starts at its width optimum, W = I_rms sqrt(R_u / (f E_u)), which minimises conduction plus gate loss at its own drive and duty in the case of least efficiency (thesis Section 2.1.1). The widths then move halfway towards that optimum on each pass, and L follows them.

Optimiser
---------

For each frequency of the sweep the widths and L are sized at the largest C_F the MIM budget allows, and every C_F from one unit up is evaluated at them. The best frequency then has its widths refined by a coordinate search, and a bisection finds the lowest frequency whose refined widths meet every row but efficiency. The choice is the least-area point that meets every binding row with its margin at the worst corner. When no point does, it is the point with the best worst-corner efficiency among those that meet every row but efficiency. The missed rows and their predicted figures go into ``build/stage.json``, the miss is printed and the command exits 0. It exits 2 only for a bad specification, or when no point meets the rows other than efficiency.

Result
------

The figures below come from ``make stage`` on ``tests/cases/pa_driver.toml`` with the committed device data.

.. list-table:: Chosen point
   :header-rows: 1

   * - f_sw
     - C_F
     - L
     - Estimated stage area
   * - 450 MHz
     - 31 units of 75 x 75 um, 262 pF at tt
     - 2.12 nH
     - 439,141 um2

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
     - 439,141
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
     - ``tests/test_sizing.py``
     - a brute-force sweep of frequency (the chosen one and its neighbours), every C_F and the four widths at 0.8 and 1.25 times the chosen ones finds no better point, on the feasible case and on ``pa_driver.toml``; a case just past the ripple, V_DS, area and MIM budget each changes the choice
   * - Device data
     - ``tests/test_devices.py``
     - one point per corner re-simulated within 2 %, the ss point at V_GS 1.385 V with the body bias as drawn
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
     - the estimate of each cell within 1 % of its drawn bounding box

Listed misses
-------------

These tests fail and stay in as listed misses, which do not fail CI.

- Conduction at 300 MHz and 2.4 V reads 13.51 mW in the model and 13.97 mW in ngspice. P2 reaches 0.27 V across it at the peak current, where its resistance is above the 50 mV figure of the data.
- The diode term reads 12.15 mW against 14.90 mW. The transient drop of P2 at a low current density is above its static drop, and N1's drop overshoots at the start of each pulse.
- A hard edge at 12 nH costs 4.02 mW in ngspice against the model's 1.64 mW. A hard turn-on spends more in the channels than half C V squared of the node.
- The model takes every edge as instant. In the transient of the whole stage the kit's gate resistance delays each channel, and the B rising edge completes late. The reversed current at that edge is then 17 to 32 mA deeper than the model's (-72.3 against -39.9 mA at 1.2 V, -83.6 against -66.3 mA at 2.4 V), the peak at 1.2 V is 80.2 against 71.0 mA, the B falling edge at 1.2 V is 80.2 against 66.4 mA, the A rising edge at 1.2 V reverses only -32.8 against -43.8 mA, and the model's duties deliver 26.4 mA at 1.2 V and 18.8 mA at 2.4 V in place of 30 mA.
- Above D = 0.5 a wider PWM_A discharges C_F (tt, 2.4 V), because under zero-voltage switching the current in the discharging state is largely negative. The balance trim must change its sign with the duty region.

The third-quadrant drop of the PMOS depends on the total width, because the kit sets the body resistance per finger. The data at 100 fingers are within 5 % of 73 to 250 fingers.
