# Switch width of the unit cell

The switch width of `dtc_cell_32` is set where the two-tone IM3 of the ON cell equals that of the OFF cell. A wider stack lowers R_on and its distortion in the ON state, and it adds nonlinear junction and channel capacitance in the OFF state. The specification accepts a chosen width within one sweep step of that crossing (row `sizing_crossing`, at tt).

## Sweep

The sweep holds nine widths per device, 250 um x 1.3^k for k = -4 to 4, rounded to 0.1 um. Each width is a variant of `designs/dtc8.toml` in which only two fields change:

- `switch.width_um` takes the sweep width, still in 10 fingers.
- `switch.coupling_ff` is scaled by the same factor (0.88, 0.54, 0.34 and 0.2 fF per um of width from M1 to M4), so the OFF division set by C_C against the device stays as chosen. Every scaled C_C fits over its device, from 17.5 fF (M4 at 87.5 um) to 628.3 fF (M1 at 714 um).

C_U, the bias levels, the resistors and the well scheme are those of the chosen point in `doc/bias.md`. The variant writer refuses a width whose C_C would not fit or whose fingers are off the grid. Each variant is built into its own folder under `build/sizing/`, and the two-tone bench `benches/twotone.sp` runs it ON and OFF on the schematic with its wells include, at tt, with 4 dBm available from the 50 Ohm source in each tone (1.95 and 2.05 GHz). IM3 is the power of the larger third-order product delivered back into the source, and IIP3 is extrapolated from that one point as in the two-tone bench.

| width (um) | IM3 ON (dBm) | IM3 OFF (dBm) | ON - OFF (dB) | IIP3 ON (dBm) | IIP3 OFF (dBm) |
|---|---|---|---|---|---|
| 87.5 | -88.17 | -100.79 | +12.61 | 50.09 | 56.39 |
| 113.8 | -94.47 | -99.56 | +5.09 | 53.23 | 55.78 |
| 147.9 | -99.42 | -98.16 | -1.26 | 55.71 | 55.08 |
| 192.3 | -101.02 | -96.74 | -4.28 | 56.51 | 54.37 |
| 250 | -100.42 | -95.43 | -4.99 | 56.21 | 53.71 |
| 325 | -99.42 | -94.33 | -5.09 | 55.71 | 53.16 |
| 422.5 | -98.55 | -93.53 | -5.02 | 55.27 | 52.76 |
| 549.2 | -97.95 | -93.11 | -4.84 | 54.98 | 52.56 |
| 714 | -97.71 | -93.15 | -4.56 | 54.86 | 52.57 |

![IM3 ON and OFF against switch width](sizing_im3.svg)

The table, the plot `doc/sizing_im3.svg` and the figures below come from `make sizing`, which runs `.venv/bin/python -m yancap.analysis.sizing sweep --design designs/dtc8.toml --out build/sizing --plot doc/sizing_im3.svg`. The plot is written by that command and is not edited by hand. The 18 runs take 28 s on the 8 cores of this machine, eight at once with one ngspice thread each, and each run took 7.6 to 8.8 s. In every run IM3 stood more than 45 dB above the largest bin without a mixing product and moved by under 0.006 dB between the two windows.

| figure | value |
|---|---|
| crossing of IM3 ON and IM3 OFF | 140.4 um |
| chosen width (`designs/dtc8.toml`) | 250 um |
| steps_from_crossing of the chosen width | 2.20 |
| sweep width nearest the crossing | 147.9 um (0.20 steps from it) |

The chosen width of 250 um is 2.2 sweep steps from the crossing, so the specification's `sizing_crossing` row (at most 1 step) is not met. The crossing is found by linear interpolation of ON - OFF in log width between 113.8 and 147.9 um, and it is the only one in the sweep.

- The OFF state's IM3 rises with the width, by 7.7 dB from 87.5 to 549.2 um, and is level from there to 714 um.
- The ON state's IM3 falls by 12.9 dB from 87.5 to 192.3 um as R_on falls, and then rises again by 3.3 dB up to 714 um, so above about 190 um something other than R_on sets it, which we have not traced. IM3 ON stays 4.3 to 5.1 dB under IM3 OFF there, and no second crossing lies inside the sweep.
- Every IIP3 of the cell alone is between 50.1 and 56.5 dBm at this power.

## Consequence for the cell at 147.9 um

We ran the width nearest the crossing through the bias study, as `designs/study/a18_sizing_width.toml`. It is the sweep's own variant at 147.9 um, written by `.venv/bin/python -m yancap.analysis.sizing variant 147.9 --out designs/study/a18_sizing_width.toml`, with C_C of 130.152, 79.866, 50.286 and 29.58 fF. `bash benches/study.sh designs/study/a18_sizing_width.toml 8` builds it, extracts it with `signoff sim` and runs `stress_cell` and `cell_cv` at the five corners (1 min 27 s with 8 jobs).

| corner | C_on (fF) | C_off (fF) | ratio | Q ON | Q OFF |
|---|---|---|---|---|---|
| tt | 233.3 | 67.0 | 3.48 | 11.12 | 33.15 |
| ss_cold | 253.2 | 69.2 | 3.66 | 12.19 | 46.00 |
| ss_hot | 251.1 | 69.6 | 3.61 | 8.13 | 35.62 |
| ff_cold | 213.5 | 63.7 | 3.35 | 15.54 | 28.74 |
| ff_hot | 213.0 | 64.1 | 3.32 | 10.55 | 22.15 |

| figure (worst of five corners, extracted, 8 V peak) | 147.9 um | 250 um (`doc/bias.md`) | row |
|---|---|---|---|
| peak abs Vds | 2.62 V (M1, ff_hot) | 1.80 V (M1, ff_hot) | cell_vds, at most 2.6 V |
| peak abs Vgd | 3.37 V (M1, ff_hot) | 2.75 V (M1, ff_hot) | cell_vgd, at most 3.0 V |
| largest forward bias of any junction | +0.25 V (M1 S/D to body, ss_cold) | +0.03 V (ss_cold) | cell_forward, at most 0.3 V |
| largest reverse bias of a well junction | 6.64 V (ss_cold) | 6.79 V (ss_cold) | cell_reverse, at most 9.0 V |
| worst ratio | 3.32 (ff_hot) | 2.61 (ff_hot) | bank's ratio_2g, at least 2.5 |
| worst Q ON | 8.13 (ss_hot) | 13.6 (ss_hot) | bank's q_max_code, at least 12 |

The width nearest the crossing breaks the Q budget of `doc/bias.md`. The cell's own Q ON is 11.1 at tt, 8.1 at ss_hot and 10.6 at ff_hot, under the bank's limit of 12 before the bank adds any loss of its own. R_on grows as 1/W, from 22.1 Ohm to about 37.3 Ohm for the stack, and it carries about 80% of the loss at 250 um (`doc/budgets.md`). The ratio budget holds with more margin than at 250 um (3.32 against 2.61 at ff_hot), because C_off falls with the device and C_C while C_on is still set by C_U.

The narrower cell also fails two of the unit cell's stress rows. Vgd exceeds 3.0 V at every corner (3.09 to 3.37 V), and Vds reaches 2.62 V at ff_hot. Scaling C_C with the width keeps the ratio of C_C to the device, but the 17 bias resistors, their capacitance to the substrate and the part of the wiring that does not shrink with the fingers stay as they were, so they take a larger share of each stack node. This is the likely reason that the swing divides more unevenly, and we have not separated it further.

The trade is left as it stands. `designs/dtc8.toml` keeps 250 um, which meets the stress rows and the cell's share of the Q and ratio budgets and misses `sizing_crossing` (2.2 steps against at most 1). Moving to 147.9 um would meet `sizing_crossing` and break Q, cell_vds and cell_vgd. No row of the specification is eased. A width between the two would need its own stress and Q runs, and the sizing row would still require it to lie within one step (at most 182.5 um for the crossing at 140.4 um).

## Sign-off bench

The `sizing` bench of `signoff/dtc8.toml` is a command bench, `.venv/bin/python -m yancap.analysis.sizing bench`, run at tt only, as the row names only tt. To fit CI it runs the chosen width from `designs/dtc8.toml` and the nearest sweep points at least one step below and above it (192.3, 250 and 325 um today), ON and OFF, each built in its own folder under `$SIGNOFF_DIR`. It finds the crossing of those three points with the same interpolation as the sweep and prints `steps_from_crossing`.

- All three points run on schematic builds with their own wells include, like the sweep. The neighbours have no extraction, and a crossing between an extracted point and two schematic points would move with the extraction rather than with the width. The extracted chosen cell (`$SIGNOFF_NETLIST` with the wells of `[spice] include`) runs as well, and its IM3 is printed beside the figure without entering it.
- Each deck is `benches/twotone.sp` with its own model libraries replaced by `$SIGNOFF_HEADER`, so the runs take signoff's corner, temperature and levels. The header's wells include is taken out and every build gets its own, because the wells of 250 um would clash with those of a neighbour.
- When the three points hold no crossing, it lies more than one step away, and three points cannot say how far. The bench then prints `steps_from_crossing = 2`, the distance of the next sweep points out, and says so in a line of its own, so the row fails.
- Any failed build or simulation, a missing figure or a header line that the bench does not know makes it exit with status 1 and print no figure.

| run | 192.3 um | 250 um | 325 um | 250 um, extracted |
|---|---|---|---|---|
| IM3 ON (dBm) | -101.02 | -100.42 | -99.42 | -102.49 |
| IM3 OFF (dBm) | -96.74 | -95.43 | -94.33 | -97.99 |

These are from `signoff sim` on a scratch copy of `signoff/dtc8.toml` with the `sizing` bench added and the locked limits included by absolute path. The three schematic points equal the sweep to 0.01 dB through signoff's header, and the bench prints `steps_from_crossing = 2`, so the row reads missed. The extraction lowers both states by 2.1 to 2.6 dB and leaves ON - OFF at -4.50 dB against -4.99 dB on the schematic. The bench takes 47 s of wall time on this machine, extraction included, and the two extracted runs take 41.5 s of it while the six schematic runs take 9 to 10 s each.

## Commands

Run from the repository root.

| figures | command |
|---|---|
| the sweep table, the crossing, steps_from_crossing and the plot | `make sizing` |
| the description of one width | `.venv/bin/python -m yancap.analysis.sizing variant WIDTH --out FILE` |
| the extracted cell at 147.9 um at five corners (`build/study/a18_sizing_width/figures.txt`) | `bash benches/study.sh designs/study/a18_sizing_width.toml 8` |
| the sign-off bench, three points and the extracted cell | `signoff sim CONFIG sizing`, with CONFIG a copy of `signoff/dtc8.toml` that holds the `sizing` bench |
| the tests of the variant writer, the crossing and the bench logic | `.venv/bin/python -m pytest -q tests/test_sizing.py` |
