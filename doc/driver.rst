Gate driver
===========

``bhips_driver`` drives the four switches of the stage from PWM_A, PWM_B and EN. P1 and N1 are driven rail to rail between VSS and VDD. P2 and N2 are driven inside the flying domain, between CFB and CFT, from C_F. Every device is an hv MOS device of the kit: the rail domain's NMOS sit in the substrate and its PMOS in an n-well on VDD, the flying domain's NMOS sit in an isolated p-well on CFB inside an isolbox whose ring is tied to CFT, and its PMOS sit in an n-well on CFT.

The driver is written from ``build/stage.json`` by ``bhips layout`` (``bhips/driver.py``), which puts the plan in ``build/layout/bhips_driver.json`` and the schematic in ``build/spice/bhips_driver.spice``. ``make gds`` draws it with the device-list generator ``bhips/layout/devices.py``: PMOS above NMOS, the rail domain on the left and the flying domain on the right, one Metal3 track per net in the channel between the rows, and the wires of the gate and supply nets sized for their RMS current.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - PWM_A, PWM_B
     - in
     - 3.3 V CMOS; high turns P1 (P2) on and N1 (N2) off
   * - EN
     - in
     - 3.3 V CMOS; low holds N1 and N2 on and P1 and P2 off
   * - GP1, GN1
     - out
     - gates of P1 and N1, VSS to VDD
   * - GP2, GN2
     - out
     - gates of P2 and N2, CFB to CFT
   * - SW, CFT, CFB
     - in
     - switch nodes that the V_DS sense devices watch; CFT and CFB also supply the flying domain
   * - VDD, VSS
     - supply
     - 3.3 V rail domain

Operation
---------

Each PWM input is gated with EN into a request. A switch's command is its request, and the PMOS switches' commands wait a fixed minimum dead time of two inverters, because a PMOS turns on at a rising edge, where the node starts to move while the outgoing NMOS is still turning off. The commands of P2 and N2 cross into the flying domain through one latch each: two rail NMOS pull a cross-coupled pair of flying PMOS. In the flying domain the command is held low until C_F is charged far enough to drive (a diode-connected PMOS against a long NMOS), so P2 and N2 stay off while V_CF is too low. With EN low at tt, N2 stays off at a V_CF of 0.9 V and is held on at 1.3 V (operating points of ``tests/test_driver.py``).

A tapered chain carries each command to the last stage. The last stage has separate gates for its turn-on and turn-off devices, and the stage before them is strong in the direction that lets go and weak in the direction that takes hold, so the two never conduct together.

The turn-on device is stacked with a V_DS sense device whose gate is the switch node, so a switch can only turn on once its own V_DS has fallen by about a threshold voltage:

.. list-table::
   :header-rows: 1

   * - Switch
     - Turn-on stack
     - Sense gate
     - Conducts when
   * - P1
     - NMOS to VSS
     - CFB
     - CFB has risen above a threshold, so CFT is near VDD
   * - N1
     - PMOS to VDD
     - CFT
     - CFT has fallen a threshold below VDD, so CFB is near VSS
   * - P2
     - NMOS to CFB
     - SW
     - SW has risen a threshold above CFB, towards CFT
   * - N2
     - PMOS to CFT
     - SW
     - SW has fallen a threshold below CFT, towards CFB

The sense device stops a switch from turning on against its partner, and turns it on while the node is still a threshold from its rail, which is the anticipation that the stage's delay needs. A bypass device in parallel with the sense device turns the switch on when its node is not swung (an edge that the inductor does not drive, or EN low): it closes once the command has reached the last stage and the partner's gate has been seen off, after a further two inverters in the rail domain. It opens at once when the command goes. The detector scale of ``bhips.driver.write_schematic`` scales the four sense devices, which moves the V_DS at which each switch turns on.

The last stage of each switch is sized from the switch's gate charge for a turn-off of 150 ps and a turn-on of 100 ps (P1, N1), 250 ps (P2) or 150 ps (N2), from the current the kit's device passes at 0.5 V. At the chosen point of ``build/stage.json`` (450 MHz, P1 1440, P2 3920, N1 500 and N2 1960 um) the driver has 196 devices with 19,655 um of gate, and its drawn cell is 945 x 157 um (148,430 um2 in signoff's figures).

Driver bench
------------

``bhips bench driver`` runs the plain ngspice deck ``benches/driver.sp`` with the driver, the four switch cells and C_F, at the corner's supply and temperature. The deck's run folder is ``build/bench/driver/<corner>_<output>``. The bench holds:

- VDD and VSS through bond wires of 1 nH and 0.1 Ohm each, with on-chip decoupling of 2 nF in series with 0.5 Ohm from VDD to VSS (the specification's ``decoupling_nf``, a bench element until ``bhips_stage`` draws it);
- the SW pad as 2 pF;
- the inductor current as a current source out of SW, held at each edge's current from ``build/stage.json`` for 60 % of the time to the next edge, at most 1 ns, and linear between;
- a keeper stand-in that returns the driver's CFT current, averaged over 3 ns, and pulls the mean V_CF towards the model's with 0.05 A/V, clamped at 0.1 A;
- PWM_A and PWM_B from the duties of ``build/stage.json``, each edge sent early by the driver's latency, so that the outgoing switch lets go at the record's time.

The latency of each edge, PWM edge to the outgoing gate a quarter of its swing from off, comes from a first run of the same deck with no inductor current and 12 ns pulses. The supply ramps up with EN low, EN rises, and six periods settle before two are measured with a time step of at most 5 ps.

For every edge the bench prints the turn-on delay from the PWM edge, the dead time from the record's edge, the node's excursion past the rail it arrives at, the time it spends more than 0.3 V past that rail, the shoot-through charge (the current common to both switches of the pair) and the V_DS of the incoming switch when its gate crosses the middle of its swing. For every switch it prints the peak |V_DS|. A run fails when a peak |V_DS| exceeds the specification's 2.2 V, when an edge passes more than 1 pC of shoot-through (the specification's ``shoot_through_pc``), or when a switch is not turned on before the next edge of its PWM.

.. list-table:: Commands
   :header-rows: 1

   * - Command
     - What it does
   * - ``make driver-bench``
     - every corner and output on the schematic cells (``bhips bench driver --corner all --view schematic``), about 25 s a run
   * - ``bhips bench driver --corner tt --vout 1.2``
     - one run on the netlists that ``make extract`` wrote, the driver's included, which takes over ten minutes
   * - ``bhips bench driver --sweep``
     - the detector scale at every corner at 1.2 V

``make driver-runs`` runs ``tests/test_driver_runs.py`` in full: every corner and output on the schematic cells, a sweep of the detector scale over 0.5, 1 and 2 at 1.2 V, and tt at 1.2 V on the switch cells and C_F as signoff extracted them. It writes ``build/bench/driver_schematic.json``, ``driver_sweep.json`` and ``driver_extracted_cells.json``, and it needs ``make gds extract`` first. It took 21 minutes on two cores, 9 of them for the extracted-cells run. ``make test`` runs the same file with tt at 1.2 V on the schematic cells alone, one latency run and one bench run (107 s for the file), and leaves the other corners, the sweep and the extracted cells to ``make driver-runs``. The extracted-cells run keeps the driver's schematic and the schematic run's latency, because the driver's own extraction holds about 14,000 parasitic elements and one run of it takes over ten minutes.

Results
-------

The figures below come from ``make driver-runs`` at the chosen point of ``build/stage.json`` on the schematic cells. Excursion is the largest over the edges at which the node reached its rail.

.. list-table:: Worst figures per run
   :header-rows: 1

   * - Corner, output
     - Peak abs(V_DS)
     - Largest excursion
     - Largest shoot-through
     - Misses
   * - tt 1.2 V
     - 2.043 V (P2)
     - 457 mV (SW past CFB, B falling)
     - 0.17 pC
     - P2 not turned on at B rising
   * - tt 2.4 V
     - 3.659 V (P1)
     - 1843 mV (CFB past VSS, A falling)
     - 0.18 pC
     - over 2.2 V; N1, N2 and P2 not turned on
   * - ss 1.2 V
     - 2.010 V (P1)
     - 425 mV (CFB past VSS, A falling)
     - 0.12 pC
     - P1, N2 and P2 not turned on
   * - ss 2.4 V
     - 1.812 V (N1)
     - 251 mV (CFT past VDD, A rising)
     - 0.16 pC
     - no switch turned on in its window
   * - ff 1.2 V
     - 2.334 V (P2)
     - 696 mV (SW past CFB, B falling)
     - 0.24 pC
     - over 2.2 V; P2 not turned on at B rising
   * - ff 2.4 V
     - 3.188 V (P2)
     - 1122 mV (CFB past VSS, A falling)
     - 0.09 pC
     - over 2.2 V

Every corner misses the 2.2 V V_DS limit or a turn-on. The A pair works at tt and ff at 1.2 V (P1 turns on 127 mV and N1 252 mV past their rails at tt), and the misses come from the flying domain and from the short pulses. The flying logic runs at V_CF, where an hv inverter takes about 250 ps against about 100 ps at 3.3 V, so a PWM_B edge takes 1.9 to 4.0 ns to reach the flying gates, more than the 2.22 ns period. P2's turn-on through its stack is slower than the B rising window, and at D near 0.8 the short pulses (312 to 470 ps) do not get through. At ss and 1.2 V the rising edges reverse only 5 to 6 mA, which swings no node, and the bypass comes too late.

On the switch cells and C_F as signoff extracted them, at tt and 1.2 V, the peak is 1.987 V on P1, the largest excursion 236 mV (CFB past VSS at A falling) and the largest shoot-through 0.21 pC (B falling), and P2 is not turned on at the B rising edge, so that run misses too.

The detector sweep at tt shows the window on the A pair: at scale 0.5 N1 turns on 141 mV and P1 228 mV past their rails, at scale 2 they turn on 119 and 88 mV before them and the A pair passes 1.37 pC of shoot-through at A falling. No scale passes at any corner, because P2 is not turned on at the B rising edge at any scale.

A run with the driver's own extraction as well (``bhips bench driver --corner tt --vout 1.2``) is not part of the tests; its latency run alone takes about 20 minutes. That run ends in an error at tt and 1.2 V: with no inductor current the nodes do not move, and the extracted driver never turns P2 on while PWM_B is high, where the schematic turns it on through its bypass within the 6 ns half period. The latency of P2's turn-off cannot then be taken. The cause is not found yet. The driver's extraction holds the five static states of ``tests/test_driver.py`` with the same gate levels and no standing current.

Loss model
----------

The driver's energy per period at tt and 1.2 V replaced the estimates of the sizing's loss model (``[drive]`` of ``tests/cases/pa_driver.toml``): the rail drivers spend 2.60 and the flying drivers 1.62 times their switches' gate energy again, and the detector delay is 124 ps. These were measured at the 300 MHz point of the first pass. With them the sizing moves to 450 MHz, because the flying drivers' charge steps V_CF at every B edge and the ripple row needs the higher frequency. At 450 MHz the model predicts 138.3 pJ from VDD and 66.3 pJ from CFT per period, and the bench measures 138.2 and 56.8 pJ (``test_loss_model_driver_energy``, the flying figure a listed miss at 14 % under the model, with V_CF held 70 mV low). A second pass would move the point again, to 400 MHz.

Checks
------

.. list-table::
   :header-rows: 1

   * - What
     - Test
   * - Static gate levels in the four PWM states and with EN low, no standing current; N2 held off below the supply-good level
     - ``tests/test_driver.py``
   * - Last stage follows the switch width; the detector scale moves only the sense devices
     - ``tests/test_driver.py``
   * - Missing, garbled or incomplete ``build/stage.json``
     - ``tests/test_driver.py``, ``tests/test_driver_bench.py``
   * - Peak V_DS at one edge against V_block + I t / C by hand (1.842 V against 1.848 V)
     - ``tests/test_driver_bench.py``
   * - Cases just past the shoot-through and V_DS limits, a switch that never turns on, unequal peaks in both orders
     - ``tests/test_driver_bench.py``
   * - Latency of synthetic gates, PWM edges sent early, the held inductor current
     - ``tests/test_driver_bench.py``
   * - Every corner and output, the detector sweep, tt on the extracted netlists
     - ``make driver-runs`` (``tests/test_driver_runs.py``), listed misses where the run fails; ``make test`` runs tt at 1.2 V
   * - drc, lvs and pex
     - ``signoff run signoff/bhips.toml``
