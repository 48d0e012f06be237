# Compiler

The compiler reads one description and draws every cell from primitive objects (`Device`, `Shape`, `Label`, `Instance` and `Circuit` in `yancap/primitives`). The netlister and the layout writer each render the same objects, so LVS compares two renderings of one design. The README gives the module of each part.

## Cells and placed cells

A cell can be placed in another by reference, alone or as an array of one reference (`Circuit.place`). The netlister writes each placed cell once, as a subcircuit ahead of its first user, and an X line for each copy. The layout writer draws each placed cell once as a GDS cell of its own and places it with a cell instance (an array instance for an array). The kit's PCells are still flattened into the cell that holds them.

| cell | placed cells | drawn in the cell itself |
|---|---|---|
| `dtc_cell_32` | `dtc_cell_32_column` (COL), `dtc_cell_32_cu` twice (CU1, CU2) | plate tabs, via stacks and TopMetal1 feeds of both C_U, resistor rows, channels, bias lines, SD strap and guard ring |
| `dtc_switch` | `dtc_switch_column` (COL) | resistor rows, channels, bias lines, SD strap and guard ring |
| `dtc_well` | none | its one device, well and ring |

Both C_U are one capacitor cell, because the cell holds only the cap_cmim. Their tabs reach bars at different heights, so the tabs and feeds are the unit cell's own wiring. Every net of the column is a port of the column cell, the rings too, although only the isolbox (left out of the netlist) and the unit cell's resistors join them. `dtc_well` stays flat, because the kit's KLayout LVS deck that checks its isolbox reads kit devices by element letter only.

Labels belong to the top cell. The labels that a placed cell draws are lifted into the top cell under the top's net names (T of the column becomes n0 in `dtc_cell_32`), and a lifted label is a pin where its net is a port of the top cell. Only top-cell labels name nets in an extraction, so this keeps the probed nets (`n0` to `n4`, `g1` to `g4`, `body1` to `body4`, `ring1` to `ring4`) as they were.

signoff's LVS matches the hierarchical schematic against the flattened layout. The placed cells are defined in the cell's own netlist, so none of them is a black box. In CI's sign-off run `dtc_switch` and `dtc_cell_32` matched with their ports and device sizes, and DRC found no violation in either.

## Cell registry and drawn values

`yancap/registry.py` lists the cells that a description yields, with name, ports, kind (switch, unit or well), weight and whether the cell is signed off on its rc extraction. The unit cell is named by its weight (`dtc_cell_32` for `weight = 32`). The build writes the registry for make, signoff and the analysis (README, section The compiler). The decks of `benches/` name their cell `{cell}`, and the build writes a copy of each under `build/benches/` with the cell put in. The runners of `yancap/analysis` put in the name of the last subcircuit of the netlist that a run includes.

Beside each schematic netlist the build writes `CELL.drawn.json`:

| field | contents |
|---|---|
| `switches` | name, nets, w, l and fingers of every sg13_hv_nmos |
| `capacitors` | name, role (unit or coupling), nets, target C in fF and drawn w and l of every cap_cmim |
| `resistors` | every bias resistor chain: role, kind, target resistance, and each segment's nets, w, l and bends |
| `wells` | body and ring net, l and w of every isolbox |

The budget (`yancap/analysis/budget.py`) and the IM3 cross-check (`yancap/analysis/cv_poly.py`) read these in place of the compiler's circuit and the netlist text. The comb check still draws the column again, because it needs the shapes of the strips.

## Kit numbers and legal ranges

`yancap/pdk.py` reads the kit's technology parameters (`sg13g2_tech.json` of the kit's KLayout PCell library) once, on first use:

| figure | kit entries |
|---|---|
| sheet resistance of rppd and rhigh | `rppdG2_rspec`, `rhighG2_rspec` (260 and 1360 Ohm/sq) |
| head resistance | `rppd_rzspec`, `rhigh_rzspec` (35 and 80 Ohm um) |
| width delta | `rppdG2_lwd`, `rhighG2_lwd` (0.006 and -0.04 um) |
| bend correction | `rppd_kappa`, `rhigh_kappa` (1.85) |
| MIM area and perimeter capacitance | `cmim_caspec`, `cmim_cpspec` (1.5 fF/um2, 0.04 fF/um) |
| least sizes | `cmim_minLW`, `nmosHV_minL`, `nmosHV_minW`, `rppd_minL`, `rppd_minW`, `rhigh_minL`, `rhigh_minW` |
| contact, Via1, TopVia1 and MIM rules | `Cnt_*`, `V1_*`, `TV1_*`, `Mim_b`, `Mim_c`, `Gat_b`, `Gat_d`, `M1_a` |

The least resistor segment is now held per kind, 0.50 um for rppd and 0.96 um for rhigh (`rhigh_minL`), where the rule table had 0.5 um for both. The least rhigh that one 0.5 um wide segment gives is therefore 3.429 kOhm. dtc8 is unaffected, since its segments are 2.99 um.

Our resistance of a segment takes the width delta twice, as the simulated model does (the kit's subcircuit adds it and its r3_cmc model adds it again), where the kit's calculator `CbResCalc` takes it once. `tests/test_pdk.py` holds ours to the calculator with that one difference at five points of each kind. For rhigh at 0.5 um the two differ by 9.5% in the body term.

Each primitive states its own legal range (`legal_hv`, `legal_mim`, `legal_resistor` in `primitives/devices.py`, `legal_straps` and `legal_coupling` in `primitives/switch_column.py`, `legal_unit` in `primitives/cap_pair.py`), and `yancap/description.py` asks the primitive. The route styles (riser, channel track and bias line, each a metal and a width) and the cut arrays at the kit's size, space and enclosure are defined once in `yancap/tiler.py`.

## Figures before and after

The restructured compiler draws the same geometry. Flattened, the layouts of `dtc_switch`, `dtc_cell_32` and `dtc_well` equal those of commit 0b79905 on every layer and every label (a KLayout XOR of the flattened cells, run once on this tree). `dtc_well` is byte-identical. The flat writer and the placing writer also agree on the unit cell in `tests/test_hierarchy.py`.

The extracted figures, before and after, on the netlist as signoff wrote it then, without the resistor bodies (Losses of the extracted unit cell, Resistor bodies):

| corner | C_on (fF) | Q ON | C_off (fF) | Q OFF | ratio |
|---|---|---|---|---|---|
| tt | 162.14 / 162.14 | 16.792 / 16.796 | 58.295 / 58.295 | 26.443 / 26.441 | 2.7813 / 2.7813 |
| ss_cold | 175.08 / 175.08 | 18.130 / 18.135 | 60.129 / 60.129 | 31.718 / 31.715 | 2.9117 / 2.9117 |
| ss_hot | 175.14 / 175.14 | 13.172 / 13.174 | 60.642 / 60.642 | 27.319 / 27.317 | 2.8881 / 2.8881 |
| ff_cold | 148.17 / 148.17 | 21.056 / 21.062 | 55.284 / 55.284 | 24.114 / 24.112 | 2.6801 / 2.6801 |
| ff_hot | 148.49 / 148.49 | 15.604 / 15.608 | 55.720 / 55.720 | 19.723 / 19.722 | 2.6650 / 2.6650 |

| row | worst before | worst after |
|---|---|---|
| cell_vds | 2.17607 V (ff_hot) | 2.17607 V (ff_hot) |
| cell_vgd | 2.90556 V (ff_hot) | 2.90556 V (ff_hot) |
| cell_forward | 0.0592595 V (tt) | 0.0592626 V (tt) |
| cell_reverse | 6.64259 V (ss_cold) | 6.64259 V (ss_cold) |
| cell_settled | 3.3961e-05 V (ss_cold) | 3.39651e-05 V (ss_cold) |
| cell_settle_tau | 131.677 ns (ss_cold) | 131.677 ns (ss_cold) |

The capacitances, the ratio and every tau equal each other to the printed digits. Q ON moves by up to 0.03%, and the stress figures by at most one unit in the fifth or sixth digit (cell_forward by 3 uV). These differences come from the extraction, not from the change. Magic names and splits the pieces of an rc net afresh on every run, and the spread wells include follows the pieces. Two extractions of the same layout differ by as much:

- The flat layout of 0b79905 extracted twice gives Q ON at tt of 16.792 and 16.797, and cell_forward at tt of 0.0592595 and 0.0592627 V.
- The placing layout, byte-identical GDS, extracted twice gives Q ON of 16.790 and 16.796, and cell_forward of 0.0592597 and 0.0592626 V.
- The sign-off run of CI's clean clone of the commit that brought this change made a fifth extraction of the placing layout. It read cell_vds 2.17591 V and cell_vgd 2.90553 V, where the other four extractions all read 2.17607 and 2.90556 V, and the same wiring (403.18 fF), areas and sizing figure (2.5681 steps) as before.

Runs:

- Before: `signoff run signoff/dtc8.toml` in CI's clean clone of 0b79905 for the rows, and `signoff sim signoff/dtc8.toml cell_cv` on that clone's build for C and Q.
- After: `signoff sim signoff/dtc8.toml stress_cell cell_cv cell_settle -j 3` on `make build` of this tree.
- The repeat extractions: `signoff sim ... cell_cv stress_cell` on a second extraction of each layout, with `-D build=` pointing at it.
