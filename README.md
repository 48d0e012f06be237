# Yancap

Yancap builds digitally tuned capacitor (DTC) banks for the balance network of an electrical-balance duplexer near 2 GHz, on IHP SG13G2. One design description in TOML (`designs/dtc8.toml`) is read by the `yancap` Python package, which writes the SPICE netlist and the GDS of every cell from the same primitive objects. The netlister and the layout writer never read each other's output, so LVS compares two independent renderings of one design.

The switch column `dtc_switch` holds four sg13_hv_nmos in series between T and B, each in its own isolated p-well (the kit's isolbox), with its source and drain strips under Metal2 straps over the half of each finger next to their bar, a cap_cmim coupling capacitor drawn over each device, and rhigh bias resistors from the gates to G, the bodies to VSS, the five stack nodes to SD and the well rings to VDDH. A guard ring of substrate contacts encloses it. The unit cell `dtc_cell_32` puts a matched pair of unit capacitors around the same column, from A to n0 and from n4 to B.

| port | function |
|---|---|
| A | RF terminal that takes the tone, T in `dtc_switch` |
| B | RF terminal to ground, B in `dtc_switch`. With the tone on B and A grounded, the OFF cell fails the specification's stress limits. |
| G | gate bias line |
| SD | source-drain bias line |
| VSS | ground, substrate and bodies |
| VDDH | 3.3 V, feeds the isolation rings |

Every inner net that a bench probes carries a label in the top cell (`n0` to `n4`, `g1` to `g4`, `body1` to `body4`, `ring1` to `ring4`).

| note | subject |
|---|---|
| doc/switch.md | the switch column and its first figures |
| doc/bias.md | the bias and well study, the levers of the bank's margin, the Q-ratio frontier and the chosen point of the unit cell |
| doc/losses.md | the losses of the extracted unit cell, and its comb and body paths against hand figures |
| doc/budgets.md | the Q and settling budgets of the unit cell |
| doc/im3.md | two-tone IM3 and its quasi-static cross-check |
| doc/sizing.md | the width sweep |
| doc/benches.md | the benches' cost: operating points, the stress and two-tone starts, the cost model of the bank and the plan of its benches |
| doc/design_review.rst | the review findings and what covers each |

## Commands

| command | what it does | time on two cores |
|---|---|---|
| `make` | sets up a Python virtual environment in `.venv` (klayout, numpy, psutil, pytest from PyPI) and builds `build/netlist/*.spice`, `build/gds/*.gds`, the bias levels `build/netlist/bias.spice`, Magic's rc extraction `build/pex/magic/*.spice`, its copy with the resistor bodies `build/pex/extracted/*.spice`, and the wells includes `build/pex/*.wells.spice` and `build/pex/*.rc_wells.spice` | 36 s, set-up included |
| `make test` | the pytest suite alone, on a build of its own | 6 min |
| `make check` | builds, runs pytest, runs the kit's KLayout LVS deck on `dtc_well`, prints `signoff/pending` and runs `signoff run signoff/dtc8.toml`, whose verdict is the last line | 14 min |
| `make sim` | the schematic benches at tt: the switch column, the unit cell's cv and settle runs with both budgets, and the two-tone IM3 with its quasi-static cross-check, and the cv, two-tone and settle runs of the saved rc extraction with its budget | 6 min |
| `make sizing` | the width sweep, every width built into `build/sizing` | not timed on two cores, 110 s on eight |
| `make study` | every description of `designs/study` through the stress, cv and settle benches of the sign-off configuration | not timed in full |

The times come from clean clones held to two cores of this machine by `taskset`. `.ci/run` took 851 s at commit 2f52946, by stage:

| stage of `.ci/run` | time on two cores |
|---|---|
| set-up of `.venv` (pip) | 24 s |
| build, Magic's extraction, the copy with the resistor bodies and the wells includes | 12 s |
| pytest | 375 s |
| the kit's LVS deck on `dtc_well` | 8 s |
| `signoff run`: lock, extraction and LVS, DRC (85 s) and the benches (423 s), side by side | 424 s |

At commit c87a9cd, before the benches were written for their cost, `.ci/run` took 1770 s (pytest 354 s, DRC 376 s, benches 1361 s). The DRC time depends on how long its third deck waits for a core behind a bench, so it ranged from 21 s to 590 s in earlier runs (doc/benches.md, DRC time in CI). `make sim` took 373 s in a clean clone at commit 2af5ac2, build included. `bash benches/study.sh designs/study/d2_cu262.toml 4` took 11.8 minutes on four cores while other studies shared the machine, before the benches were written for their cost, and `make sizing` took 88 s on eight cores.

Another description is built with `make DESIGN=path/to/name.toml`, which writes into `build/design/name` and leaves the default build alone (`OUT=folder` chooses another folder). `make sim`, `make check-well-lvs` and `make signoff` take the same variables. The benches of `make sim` hold the OFF levels of the default description in their own parameters, so the `make sim` figures of another description are at those levels.

The machine needs `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, and ngspice, Magic, KLayout and `signoff` on the path. CI runs `.ci/run`, which calls `make check`.

## Sign-off

Sign-off is the command `signoff`, a tool that this project needs and does not contain. Its configuration is `signoff/dtc8.toml`, which includes the locked specification table `signoff/dtc8.limits.toml` (copied unchanged from the lock). Only a run whose last line is `SIGNOFF PASS` is signed off. Every item that is not met yet stands in `signoff/pending` with its reason, and CI prints that list.

`signoff run` ends on one of three verdicts that matter here. `SIGNOFF PASS` exits 0 and is signed off. `SIGNOFF OPEN` also exits 0, because every failing item is on the pending list, and it is not signed off. `SIGNOFF FAIL` exits 1, for a failing item that is not on the list or a listed row under which nothing fails any more. CI passes when `make check` exits 0, which means pytest passed, the kit's LVS deck matched `dtc_well` and sign-off ended PASS or OPEN. No release is cut while the list holds a row.

## Wells and extraction

The sign-off tool extracts the layout with Magic, which gives each device in an isolated p-well its own body net but holds none of the well junctions. The build therefore writes the junctions of every drawn well as kit isolbox devices, connected to the nets of the bench instance `xdut` by hierarchical names.

- `build/pex/CELL.wells.spice` holds one isolbox per well, with its drawn size, on the labelled body and ring nets. The schematic benches (`make sim`, pytest and the schematic widths of the sizing bench) load it.
- `build/pex/CELL.rc_wells.spice` is for the extracted cell. `dtc_switch` and `dtc_cell_32` are extracted with wire resistance (`parasitics = "rc"`), which splits every net into pieces, and each finger of a switch device gets a body piece of its own. This include spreads each p-well-to-NBL junction over those pieces, each finger taking an equal strip of its device's diffusion and the tap node the rest of the well, and keeps the NBL-to-substrate junction whole on the ring.

Magic names the pieces of an rc net afresh on every run, so an include written from one extraction cannot name the pieces of another. `make` therefore saves one extraction of each cell with `signoff extract` into `build/pex/magic/` and writes the spread include from it, and `signoff/dtc8.toml` signs both cells off on a copy of those saved netlists (`extracted`).

The sign-off tool writes every extracted rhigh with `postsim=1`, which takes the body capacitance out of the kit's model, while Magic keeps that capacitance on a node of the body that touches no device. The copy in `build/pex/extracted/` (`python -m yancap bodies`, `yancap/bodies.py`) sets `postsim=0` on every kit resistor and changes nothing else, so the body of each segment loads its heads as the kit's model has it. The defect stands as `tool:resistor_bodies` in `signoff/pending`, and doc/losses.md (Resistor bodies) gives the figures. The stress bench's post script fails when any kit resistor of the netlist that the run simulated still has `postsim=1`, or when it holds none, because signoff would otherwise sign off on Magic's netlist without a word if it could not use the copy. The stress bench's post script fails when a name of the wells include is not a net of the cell that the run simulated, because ngspice would make a new floating node of a misspelt name without a warning.

The small cell `dtc_well` has a schematic that names the isolbox. The sign-off tool cannot check it (its two rows in `signoff/pending` start with `tool:`), so `make check` runs the kit's own KLayout LVS deck on it instead.

## The compiler

The package `yancap` reads the description and draws every cell from primitive objects, from which the netlister and the layout writer work apart.

| module | contents |
|---|---|
| `yancap/description.py` | reads and checks the description, asking each primitive for its legal range |
| `yancap/pdk.py` | layers, the kit's numbers read from its technology file, PCell parameters |
| `yancap/tiler.py` | route styles (metal, width, via cut) and cut arrays, via stacks and channels |
| `yancap/primitives/` | `Device`, `Shape`, `Label`, `Instance` and `Circuit`, and the switch column, resistor strip, capacitor and guard ring |
| `yancap/cells/` | the cells: `column_cell`, `dtc_switch`, `dtc_cell` (the unit cell of a weight) and `dtc_well` |
| `yancap/registry.py` | the cells that a description yields (name, ports, kind, weight) and the files that name them |
| `yancap/drawn.py` | the drawn values of a built cell |
| `yancap/netlist.py`, `yancap/layout.py` | the SPICE and GDS writers |
| `yancap/wells.py` | the wells includes, from the GDS and the extraction |
| `yancap/bodies.py` | the copy of a saved extraction with the resistor bodies |
| `yancap/analysis/` | the benches' runners and the budgets, checks and studies |

A cell can be placed by reference (`Circuit.place`, an `Instance`, or an array of one). The netlister writes each placed cell once, as a subcircuit ahead of its first user, and the layout writer draws it once and places it with a cell instance. The labels of a placed cell are lifted into the top cell under the top's net names, because only top-cell labels name nets in an extraction. The unit cell `dtc_cell_32` places its switch column (`dtc_cell_32_column`) and one capacitor cell (`dtc_cell_32_cu`) twice, and draws the plate tabs, feeds, resistor rows, lines and guard ring itself. `dtc_switch` places its own copy of the column.

`make` writes the cell registry into the build folder beside the netlists and layouts:

| file | read by |
|---|---|
| `build/cells.toml` | the analysis |
| `build/cells.mk` | the Makefile (`EXTRACTED_CELLS`, `SWITCH_CELL`, `UNIT_CELL`, `WELL_CELL`) |
| `build/signoff/cells.toml` | `signoff/dtc8.toml`, which includes it for `$unit_cell` and the `[[cell]]` entries |
| `build/benches/*.sp` | signoff, as the decks of `benches/` with `{cell}` named |
| `build/netlist/CELL.drawn.json` | the analysis and the budgets: device sizes, C_U, C_C, resistor chains and well sizes of the cell |

Each of these files says at its top that yancap wrote it. In most of them that is the first line. A deck must begin with its title, so in `build/benches` the line follows the title and names the deck of `benches/` that it was written from, and in the drawn values it is the first field (`generated`). `python -m yancap cells DESIGN --out FOLDER` writes the registry files alone.

## Packages

Every package named in the specification that the project uses so far is served: klayout (with the kit's SG13_dev PCells), numpy and pytest. scipy and scikit-rf are not used yet. The kit's PCell library needs psutil, which the set-up installs too.
