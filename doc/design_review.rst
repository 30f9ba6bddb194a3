Design review
=============

This table answers the findings of the design review of the architecture and the cases of the second review of the plan. Each row gives the failing case, how serious it is, what the design does about it, and the test or run that covers it. Where that test is not built yet, the row names the row of ``signoff/pending`` that stands until it is. Nothing in the second review was simulated here. Its cases are recorded as read, and each waits on the part it concerns.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - A C_F of about 1.4 nF needs about 950,000 um2 of MIM, and the kit's DRC deck flags more than 174,800 um2 in one layout (MIM.gR).
     - All MIM goes to C_F and stays within 174,800 um2. bhips_cf holds 31 units of 75 x 75 um, which is 174,375 um2. Decoupling and the clamp's RC use hv MOS capacitors. The efficiency row is expected out of reach and its attempts are to be recorded.
     - ``signoff run`` drc on bhips_cf and on the whole stage, bhips_stage, which holds the same 31 units and no other MIM. ``signoff run`` drc counts the MIM of every cell in its library together, so with both cells listed it reads 348,750 um2 on each and fails MIM.gR, which stands in ``signoff/pending`` as a 'tool:' row. In its place ``make check-mim`` holds the drawn stage to 174,800 um2 in all and 5,625 um2 a device (``tests/test_mim.py`` holds the check to cases just past both limits), and a ``signoff run --only drc`` with bhips_stage alone in the library passed MIM.gR. ``tests/test_cells.py`` refuses a unit of 75.005 um and a 32nd unit. ``tests/test_spec.py`` refuses a MIM budget over 174,800 um2, and ``tests/test_sizing.py`` shows that a budget one um2 under the chosen C_F changes the optimiser's choice. The efficiency attempts wait on ``bhips:spec:efficiency``.
   * - 2
     - serious
     - During a dead time the inductor drives SW or CFB a body-diode drop past its rail, which takes a switch over 2.2 V at ff.
     - Zero-voltage switching, turn-on from each switch's own V_DS, a V_DS budget per edge in the sizing, and N2 in an isolated p-well tied to CFB.
     - bhips_nsw_iso is drawn in the kit's isolbox and passes ``signoff run`` lvs with its body B as a net of its own. The sizing holds the V_DS budget per edge at every corner and records each edge's current and node swing time in ``build/stage.json``. bhips_driver turns each switch on through a V_DS sense device stacked with its turn-on device and passes ``signoff run`` drc, lvs and pex. The driver bench (``make driver-runs``, ``doc/driver.rst``) measures the peak V_DS of each switch at every corner with a step of at most 5 ps. It misses 2.2 V or a turn-on at every corner: at tt P2 is not turned on at 1.2 V and P1 reaches 3.659 V at 2.4 V, and the flying logic at V_CF is too slow for the B edges at 450 MHz. Those runs are listed misses, and the power bench waits on ``bhips:spec:vds_peak``.
   * - 3
     - serious
     - The inner drivers take about 20 pC a period from C_F, and open loop V_CF drifts away from VDD/2.
     - The benches' stand-in controller trims PWM_B against PWM_A from V(CFT) - V(CFB) against VREF. The sizing counts the flying-domain drain.
     - The sizing counts the inner gates' charge (with their drivers' overhead) as a drain on C_F, solves both duties so that the inductor returns it each period, and carries it into the ripple and the V_DS budget (``bhips/stage_model.py``). The driver bench measured the flying drivers at 1.62 times their switches' gate energy again, about 40 pC a period, which steps V_CF by about 150 mV at each B edge and moved the chosen point to 450 MHz. The benches wait on ``bhips:spec:cf_ripple``.
   * - 4
     - serious
     - A power bench started from ``.ic`` with ``uic`` starts C_F empty, and without ``uic`` puts 0.5 A through the inductor. A window inside the LC transient reads 76 % against 93 % settled.
     - The bench starts as the chip does, settles, checks V_OUT and V_CF before it measures, and takes output power at SW.
     - Waits on ``bhips:spec:efficiency``.
   * - 5
     - serious
     - CI had no time budget and came to about 58 minutes on two cores.
     - Each bench lands with its timed run, within the budget of the architecture.
     - Each issue's timed ``.ci/run``. The benches wait on the ``bhips:spec`` rows. The keeper bench runs the extracted stage with KLU, which took a 22 ns run with the extracted switch cells from 164 s to 77 s in a probe, and the spec group of ``signoff run`` took 743 s on two cores with the divider, pre-charge and keeper benches. The whole stage adds its own DRC, LVS and extraction and those of its decoupling: ``signoff run --only drc,lvs,pex`` of all ten cells took 552 s and 29 CPU-minutes on eight cores. Magic's resistance extraction of the decoupling's fingers did not end in 44 CPU-minutes, so bhips_decap and bhips_stage are extracted with capacitance only, and the wiring of the switch paths comes from ``make wiring-stage`` outside CI (about 5 minutes). The decoupling bench runs the extracted stage for 70 ns, which took 13 minutes of one core with its extraction, so it runs by hand (``make decoupling-bench``) and stays out of ``signoff run``.
   * - 6
     - serious
     - With no feasible point the optimiser wrote nothing, so every later step failed unmeasured.
     - The optimiser writes the best point that meets every other row, names the missed rows and exits 0.
     - ``tests/test_sizing.py``: on ``pa_driver.toml`` the optimiser writes ``build/stage.json`` with the efficiency row named as missed and exits 0, and it fails when no point meets the other rows. Its choice is held against a brute-force sweep of every frequency on a feasible case and on ``pa_driver.toml`` by ``make sizing-check``, and at one frequency of each by ``make test``. ``tests/test_spec.py`` makes every bad specification fail with one line and write nothing.
   * - 7
     - major
     - The loss model left out dead-time conduction, N2's body effect, the pad's capacitance on SW and wire resistance.
     - The loss model counts every term, each compared with a schematic-level ngspice run.
     - ``tests/test_losses.py`` compares each term at tt with a schematic-level ngspice run, within 0.3 mW. The terms that miss are listed there with both figures.
   * - 8
     - major
     - Device data taken at 3.3 V drive and no body bias understate N2's resistance at ss by a factor of two or more.
     - Device data are taken at each corner's own supply, at the drive and body bias that each switch sees.
     - ``bhips char`` writes ``data/sg13g2_devices.json`` at each corner's supply and temperature, over the gate drive, with the body at the source (N2 in its isolated p-well) and in the substrate for comparison. ``tests/test_devices.py`` re-simulates one point per corner within 2 %, the ss point at V_GS 1.385 V with the body bias as drawn.
   * - 9
     - major
     - A pad sized for least area at tt fails at ss and puts 4.4 pF on SW.
     - The pad is sized at its worst corner, least capacitance on SW first and least area second, and the stage is sized again with the pad's capacitance.
     - The sizing takes the pad's capacitance on SW as a parameter of the specification until the pad is sized, and ``tests/test_sizing.py`` shows that a larger pad raises the pad term and lowers the predicted efficiency. The pad itself waits on ``bhips:spec:pad_voltage``, ``release1:cell:bhips_pad`` and ``release1:stretch:pad_cap``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - No.
     - Case
     - Rule for the part
     - State
   * - 1
     - Switch resistance limits the inductor current in the charging state, so at 1.2 V and ss the current may never reverse and zero-voltage switching fails although a lossless ripple formula says it holds.
     - The sizing computes the current ramps with switch resistance at every corner, and holds current reversal as a joint constraint on the widths, L and f_sw before it budgets the losses.
     - The sizing solves the inductor current with the switch resistance of every state at every corner, and L is the largest that reverses it before every rising edge by ``reversal_ma`` at both outputs. When no L does, the widths grow together. A reversal inside the margin is budgeted as a body-diode drop in the V_DS row. The power bench still waits on ``bhips:spec:vds_peak``.
   * - 2
     - When EN rises the pre-charge stops, and the inner drivers empty C_F during soft start faster than the small load current refills it, so P1 then blocks more than 2.2 V.
     - The flying domain is fed from VDD during soft start, with enough current for the inner drivers, until the load current holds V_CF.
     - bhips_precharge holds V_CF at VDD/2 with EN low (within 0.48 % at the end of a 100 us ramp at every corner, P1 at most 1.735 V, extracted) and feeds the flying domain after EN rises through a keeper that is closed loop on V(CFT) - V(CFB) against VREF and clamped at the tail of its transconductor (23.67 mA at ss against the worst draw of 20.34 mA, extracted). With D at 0 no switch passes 1.832 V. While the drivers switch with no load current the keeper holds V_CF 51 mV under VREF at tt and 25 mV under at ff on the schematic cells (``signoff sim signoff/keeper_hold.toml keeper_hold --schematic``). On the extracted cells the hold is void, because the extracted bhips_driver passes no 450 MHz PWM pulse, and the keeper_hold row is a stretch row. From a cold start V_CF sags to 1.31 V at ff and P1 reaches 2.174 V, so the start-up row still waits on ``bhips:spec:vds_startup``. ``doc/precharge.rst`` gives the figures.
   * - 3
     - An edge that the inductor does not drive (start-up with no current, or V_OUT near VDD/2 with positive current) never trips the V_DS detector, or lets a body diode conduct through a dead time that no V_DS row covers.
     - The driver has a maximum dead time that forces turn-on, the V_DS budget includes edges with positive current, and power.vds_peak_v is measured from EN rising to the end of the run.
     - bhips_driver has a bypass beside each V_DS sense device, which turns the switch on once its command has reached the last stage and its partner's gate has been seen off, after two inverters in the rail domain. On the driver bench at ss and 1.2 V, where the rising edges reverse only 5 to 6 mA, the bypass comes too late and P1 and P2 are not turned on in their windows (a listed miss in ``tests/test_driver_runs.py``, run by ``make driver-runs``). power.vds_peak_v waits on ``bhips:spec:vds_peak``.
   * - 4
     - A balance trim that moves the falling edges can drive V_CF the wrong way, because the longer PWM_A pulse raises the current in the following PWM_B pulse.
     - The falling edges stay 180 degrees apart and the rising edges move, so a wider PWM_A charges C_F. The sign is checked at both outputs and every corner, and the datasheet states it.
     - The sizing's model holds the falling edges 180 degrees apart and moves the rising edges. ``tests/test_sizing.py`` finds that a wider PWM_A charges C_F at 1.2 V but discharges it at 2.4 V (tt), because with zero-voltage switching the current in the discharging state is largely negative above D = 0.5. That test is a listed miss. The trim's sign must therefore follow the duty region, and the bench waits on ``bhips:spec:cf_ripple``.

Findings of the review of the third turn
----------------------------------------

These findings concern the C_F of MIM over MOS at a low switching frequency. The sizing answers them today, and the drawn cell, the power bench and the driver of the next issues answer the rest. Where a part is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - serious
     - The MOS capacitor's well junction moves by VDD/2 at each outer edge. With hard rising plate edges it costs half C V squared every period, and no f_sw lowers it.
     - The loss model counts the junction on every hard or partly swung edge, and the ripple model its step on CFT. The sizing chooses L between all-soft and hard rising edges by the loss model.
     - ``bhips char`` measures the well's junction per um2 and per um of edge at every corner (the kit's deep n-well model, the only well junction it has). ``tests/test_sizing_mos.py`` holds the junction capacitance, its loss at a hard edge and its V_CF step to hand calculations, and the choice of edges in both orders. The sized point of ``tests/cases/pa_driver_mos.toml`` has 11.50 pF of junction on 1149 pF at tt (1.0 %), and every edge soft. ``make stage-mos-check`` runs that point in ngspice with and without the junction (``tests/test_stage_model_mos.py``). The model's junction term is 0.685 mW against the run's 0.611 mW, within its 20 %, and at an 80 MHz point of an earlier sizing it read 0.633 against 0.299 mW (``doc/sizing.rst``). The junction fraction of the drawn C_F of MIM over MOS, drawn alone, comes from ``make measure`` into ``data/sg13g2_cf.json`` (0.978 % at tt, 11.475 pF against 11.478 pF by hand, ``doc/capacitor.rst``), and ``tests/test_measure_cf.py`` holds it to a hand calculation from the well data. ``make stage-mos`` sizes with that measured junction (``--capacitor``). The power bench at both ends of L is not built yet.
   * - 15
     - serious
     - SW holds a hard edge for only about 70 ps, the plates for about 0.7 ns. Past it the off switch conducts in reverse and P2 or N2 blocks up to 3.5 V.
     - The hold window is stated per node, and at a hard edge the incoming switch turns on from the outgoing gate's threshold crossing.
     - The sizing runs every hard edge's node off at I / C for ``takeover_ps`` after the outgoing gate lets go, clamped at the reverse drop, and adds that to the V_DS budget (``tests/test_sizing_mos.py`` holds both branches by hand). At a takeover of 100 ps SW runs 0.4 V or more past its rail, so no hard-edge point of either sweep meets the V_DS row (the attempts in ``doc/sizing.rst`` read 2.79 to 2.87 V), and both chosen points are soft. The driver's takeover and the power bench are not built yet (``bhips:spec:vds_peak``).
   * - 16
     - major
     - The density deck caps Activ at 55 % of the drawn extent (AFil.g1). The MOS of C_F, the decoupling, the switches and the drivers share it.
     - One Activ budget in the sizing, the decoupling sized from the charge at each edge with the hard plate edge, and the stage checked with the density deck.
     - The sizing holds Activ of the MOS array, the decoupling, the switches and the drawn blocks within ``activ_budget`` of the floorplan's box. ``tests/test_sizing.py`` shows that a budget just under the chosen point's Activ changes the choice, and ``tests/test_spec.py`` refuses a budget over 55 %. The area estimate holds the decoupling and the routing and is within 1 % of the drawn stage (963,619 against 955,338 um2, ``tests/test_sizing.py``). At the MIM over MOS point the decoupling and the area row, not the Activ budget, limit the MOS to 200,000 um2 of gate, and Activ is 47.7 %. ``tests/test_sizing_mos.py`` holds the hard plate edge's charge in the decoupling's edge cases. The drawn C_F of MIM over MOS, alone, meets AFil.g3 in the kit's density deck (``make density-cf``, ``doc/capacitor.rst``). The kit's filler fills the stage (``make fill``), and the filled stage meets every density rule but M1.j (33.65 % of Metal1 against 35 %), so signoff's density check is not set on the stage yet (``doc/stage.rst``).
   * - 17
     - major
     - At light load the trim runs out, and with the keeper released V_CF falls to 1.2 V within about 1 us.
     - The keeper stays armed in closed loop on a small bias, counted in the loss, and takes over when the trim is at its limit.
     - The model counts the armed keeper's draw in every case and hands the flying domain to the keeper where the trim would pass ``trim_limit`` (``tests/test_sizing_mos.py``, a limit just under and just over a case's trim). The drawn keeper draws 542 to 650 uA armed, an operating point of its schematic (``tests/test_precharge.py`` holds the ff figure), and the low-frequency point takes 50 uA as the target of its redesign. At that point the trim stays within its limit in every case but ss and 2.4 V, where the keeper returns the charge. The light-load run at 3 mA is not built yet.
   * - 18
     - major
     - A MOS capacitor well on CFB forward-biases at every hard rising edge of the outer pair.
     - The MOS capacitor is an sg13_hv_pmos with n-well, source and drain on CFT and gate on CFB.
     - ``bhips char`` characterises exactly that device, and the sizing puts its junction on CFT only (``tests/test_sizing_mos.py``). bhips_cf of MIM over MOS draws it so, and ``make check-cf`` fails unless every sg13_hv_pmos of its extraction has its source, drain and body on CFT and its gate on CFB (``tests/test_cf_wells.py``, and the planted bug ``cf_well`` in ``signoff/bhips.toml``, which moves the n-taps under the CFB rail). The power bench's lowest well voltage is not built yet.
