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

Drain and source are combed out on Metal2 to a bus each, the gate is joined by a poly bar under the fingers with a Metal1 strap, and the ring is labelled with its net on Metal1.

## Use

You need the tools of the `chip` machine on PATH (klayout, magic, netgen, ngspice and `signoff`), Python 3.11 and `PDK_ROOT` set to the folder that holds ihp-sg13g2.

| Command | What it does |
|---|---|
| `make` | Installs what is missing into `.venv`, writes the cell plans and schematics, and draws every cell into `build/gds` |
| `make test` | Runs the unit tests, `make check-layout` and the whole sign-off, and prints the open items of `signoff/pending` |

The other targets are `make views` (plans in `build/layout`, schematics in `build/spice`), `make gds` and `make check-layout`, the project's own check that every switch channel lies inside a closed tap ring tied to its body net.

## Sign-off

The project needs the `signoff` command, which runs the kit's DRC, LVS with device sizes, extraction with wire resistance and capacitance, the benches and the planted faults. Its configuration is `signoff/bhips.toml`, which includes the locked specification `signoff/bhips.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which names every row, cell and fault of the specification that is not built yet.

The planted faults are patches in `tests/faults`, each applied by `signoff` to a copy of the project.

| Fault | Must fail |
|---|---|
| guard_ring: the p+ ring around the NMOS switches is not drawn | `make check-layout`, naming the guard ring |
| spacing_cut: the contact space of the switch cells is cut below the kit's rule | drc |

The answers to the design review are in `doc/design_review.rst`.
