# bhips

bhips sizes, draws and proves the output stage of a hybrid envelope-tracking supply modulator on IHP SG13G2. The stage is a single-phase three-level buck with four hv switches and a flying capacitor C_F, after the design in the thesis "Hybrid Envelope Tracking Supply Modulator Analysis and Design for Wideband Applications". Its pad protection is sized and drawn with it. Every cell is drawn from code with klayout.db and the kit's PCells, and its schematic is written from the same sizes, never from the layout.

## Cells

The cells drawn so far are the central devices of the stage. Their sizes come from `tests/cases/first_cells.toml` until the stage sizing replaces them.

| Cell | Contents | Ports |
|---|---|---|
| bhips_nsw | sg13_hv_nmos switch, 50 fingers of 10 um, L 0.45 um, in a closed p+ tap ring | D, G, S, VSS (ring and substrate) |
| bhips_psw | sg13_hv_pmos switch, 60 fingers of 20 um, L 0.40 um, in its n-well inside a closed n+ tap ring | D, G, S, B (well) |
| bhips_nsw_iso | the NMOS switch in an isolated p-well (the kit's isolbox), for N2 | D, G, S, B (p-well), ISO (isolation well) |
| bhips_cf | C_F, 31 cap_cmim units of 75 x 75 um (174,375 um2 of MIM) | CFT (top plates), CFB (bottom plates) |

Drain and source are combed out to a bus each, and the gate is joined by a poly bar under the fingers with a Metal1 strap. The ring is labelled with its net on Metal1, and the drain and source buses are labelled on TopMetal1.

The metal is sized for each switch's design current (`current_ma`, 40 mA for the first cells, the inductor RMS current of the architecture's budget rounded up) against the limits of the SG13G2 Process Specification (section 2.15), which `data/sg13g2_current_limits.toml` holds. An inner strip collects two fingers, so it carries 2 I / n for n fingers. Straps are stacked from Metal2 up until they carry that, with a via column along each finger, and each bus is drawn on every metal from Metal2 to TopMetal1 with via arrays between them. The plan in `build/layout` records the current each strap, bus and bus via array may carry. A finger must be at least 0.39 um wide to hold a via along it.

| Cell | Strip current | Strap metals | Strap limit | Bus height | Bus limit | Bus via limit |
|---|---|---|---|---|---|---|
| bhips_nsw, bhips_nsw_iso | 1.60 mA | Metal2, Metal3 | 2.32 mA | 2.0 um | 46.0 mA | 68.6 mA |
| bhips_psw | 1.33 mA | Metal2, Metal3 | 2.12 mA | 2.0 um | 46.0 mA | 77.0 mA |

These figures come from `bhips layout` on `tests/cases/first_cells.toml`. The bus figures assume that the whole current leaves at one end of the bus.

## Measured

`make measure` simulates each cell in ngspice at every corner of the specification, once from its schematic and once from the netlist that `signoff extract` writes (Magic's extraction with wire resistance and capacitance). A switch is driven at the corner's supply with 50 mV across it, and C_F is measured at 1 MHz with its top plate at half the supply. The figures below come from `make extract` and `make measure` on the cells of `tests/cases/first_cells.toml`.

| Cell | Figure | tt schematic | tt extracted | ss extracted | ff extracted |
|---|---|---|---|---|---|
| bhips_nsw | R_on | 2.81 Ohm | 3.34 Ohm | 4.74 Ohm | 2.57 Ohm |
| bhips_nsw_iso | R_on | 2.81 Ohm | 3.34 Ohm | 4.74 Ohm | 2.57 Ohm |
| bhips_psw | R_on | 4.00 Ohm | 4.47 Ohm | 6.84 Ohm | 3.22 Ohm |
| bhips_cf | C | 261.9 pF | 262.4 pF | 288.6 pF | 236.2 pF |

The schematic figures at tt agree with the device data of the architecture (1.41 and 4.75 kOhm um) within 1 %, and C_F with 31 x 75 x 75 um2 at 1.5 fF/um2 (261.6 pF). The extraction adds about 0.5 Ohm to each switch, which the stage sizing must count as wire resistance. C_F is smallest at ff, whose capacitor corner (bcs) is the low one.

## Use

You need the tools of the `chip` machine on PATH (klayout, magic, netgen, ngspice and `signoff`), Python 3.11 and `PDK_ROOT` set to the folder that holds ihp-sg13g2.

| Command | What it does |
|---|---|
| `make` | Installs what is missing into `.venv`, writes the cell plans and schematics, and draws every cell into `build/gds` |
| `make test` | Runs the unit tests, `make check-layout` and the whole sign-off, and prints the open items of `signoff/pending` |

The other targets are `make views` (plans in `build/layout`, schematics in `build/spice`), `make gds`, `make extract`, `make measure` and `make check-layout`, the project's own check that every switch channel lies inside a closed tap ring tied to its body net. The check's limits are in `python -m bhips.checks.guard_ring --help`.

## Known gaps

- The junctions of bhips_nsw_iso, between its p-well (B) and the isolation well (ISO) and between ISO and the substrate, are in neither its schematic nor its extracted netlist, because Magic's extraction of the kit has no device for them. A simulation of N2 leaves out their capacitance and any forward conduction.
- The guard-ring check reads a ring's net only from a label on the ring's own Metal1.
- No check yet holds the drawn straps and via arrays to their current. The plan's figures are computed from the same rules that the generator draws with.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS with device sizes, extraction with wire resistance and capacitance, the benches and the planted faults. Its configuration is `signoff/bhips.toml`, which includes the locked specification `signoff/bhips.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which names every row, cell and fault of the specification that is not built yet.

The planted faults are patches in `tests/faults`, each applied by `signoff` to a copy of the project.

| Fault | Must fail |
|---|---|
| guard_ring: the p+ ring around the NMOS switches is not drawn | `make check-layout`, naming the guard ring |
| spacing_cut: the contact space of the switch cells is cut below the kit's rule | drc |

The answers to the design review are in `doc/design_review.rst`.
