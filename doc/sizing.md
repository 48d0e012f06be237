# Switch width of the unit cell

The switch width of `dtc_cell_32` is set where the two-tone IM3 of the ON cell equals that of the OFF cell. A wider stack lowers R_on and its distortion in the ON state, and it adds nonlinear junction and channel capacitance in the OFF state. The specification accepts a chosen width within one sweep step of that crossing (row `sizing_crossing`, at tt).

## Sweep

The sweep holds nine widths per device, 250 um x 1.3^k for k = -4 to 4, rounded to 0.1 um. Each width is a variant of `designs/dtc8.toml` in which only two fields change:

- `switch.width_um` takes the sweep width, still in 10 fingers.
- `switch.coupling_ff` is scaled by the same factor (0.88, 0.54, 0.34 and 0.2 fF per um of width from M1 to M4), so the OFF division set by C_C against the device stays as chosen. Every scaled C_C fits over its device, from 17.5 fF (M4 at 87.5 um) to 628.2 fF (M1 at 714 um).

C_U of 320 fF, the bias levels, the resistors and the well scheme are those of the chosen point (Bias and well study of the unit cell, section Chosen point). The variant writer refuses a width whose C_C would not fit or whose fingers are off the grid. Each variant is built into its own folder under `build/sizing/`, and the two-tone bench `benches/twotone.sp` runs it ON and OFF on the schematic with its wells include, at tt, with 4 dBm available from the 50 Ohm source in each tone (1.95 and 2.05 GHz). IM3 is the power of the larger third-order product delivered back into the source, and IIP3 is extrapolated from that one point as in the two-tone bench.

| width (um) | IM3 ON (dBm) | IM3 OFF (dBm) | ON - OFF (dB) | IIP3 ON (dBm) | IIP3 OFF (dBm) |
|---|---|---|---|---|---|
| 87.5 | -95.06 | -101.52 | +6.47 | 53.53 | 56.76 |
| 113.8 | -100.28 | -100.43 | +0.15 | 56.14 | 56.21 |
| 147.9 | -102.57 | -99.19 | -3.38 | 57.28 | 55.60 |
| 192.3 | -102.40 | -97.96 | -4.44 | 57.20 | 54.98 |
| 250 | -101.56 | -96.86 | -4.70 | 56.78 | 54.43 |
| 325 | -100.75 | -96.02 | -4.73 | 56.38 | 54.01 |
| 422.5 | -100.15 | -95.51 | -4.64 | 56.07 | 53.75 |
| 549.2 | -99.86 | -95.41 | -4.45 | 55.93 | 53.70 |
| 714 | -99.96 | -95.79 | -4.17 | 55.98 | 53.90 |

![IM3 ON and OFF against switch width](sizing_im3.svg)

The table, the plot `doc/sizing_im3.svg` and the figures below come from `make sizing`, which runs `.venv/bin/python -m yancap.analysis.sizing sweep --design designs/dtc8.toml --out build/sizing --plot doc/sizing_im3.svg`. The plot is written by that command and committed as it comes out. The 18 runs took 43 s on the 8 cores of this machine, eight at once with one ngspice thread each, and each run took 7.7 to 18.6 s. In every run IM3 stood more than 45 dB above the largest bin without a mixing product and moved by under 0.006 dB between the two windows.

| figure | value |
|---|---|
| crossing of IM3 ON and IM3 OFF | 115.0 um |
| chosen width (`designs/dtc8.toml`) | 192.3 um |
| steps_from_crossing of the chosen width | 1.96 |
| sweep width nearest the crossing | 113.8 um (0.04 steps from it) |

The crossing is found by linear interpolation of ON - OFF in log width between 113.8 and 147.9 um, and it is the only one in the sweep.

- The OFF state's IM3 rises with the width, by 6.1 dB from 87.5 to 549.2 um, and falls by 0.4 dB from there to 714 um.
- The ON state's IM3 falls by 7.5 dB from 87.5 to 147.9 um as R_on falls, and then rises again by 2.7 dB up to 549.2 um, so above about 150 um something other than R_on sets it, which we have not traced. IM3 ON stays 3.4 to 4.7 dB under IM3 OFF from 147.9 um up, and no second crossing lies inside the sweep.
- Every IIP3 of the cell alone is between 53.5 and 57.3 dBm at this power.

## Sizing row

The chosen width of 192.3 um is 1.96 sweep steps from the crossing at 115.0 um, so the specification's `sizing_crossing` row (at most 1 step) is not met. 1.96 steps is the best figure we have for a point that meets the cell's stress rows, and the row stays on the pending list of the sign-off configuration (`signoff/pending`). No row of the specification is eased. A width within one step of this crossing would be at most 149.6 um, and every point tried in that range broke Q ON or cell_vgd (see below).

## First sweep, at 250 um

The design point before this one was 250 um with C_U of 400 fF and C_C of 220, 135, 85 and 50 fF, which is `designs/study/a17_chosen.toml`. Its sweep put the crossing at 140.4 um and the chosen width 2.20 steps from it, and this led to the attempts below and to the change of design point.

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

| figure | value |
|---|---|
| crossing of IM3 ON and IM3 OFF | 140.4 um |
| chosen width | 250 um |
| steps_from_crossing of the chosen width | 2.20 |
| sweep width nearest the crossing | 147.9 um (0.20 steps from it) |

These come from `.venv/bin/python -m yancap.analysis.sizing sweep --design designs/study/a17_chosen.toml --out build/sizing_a17`, which gives the table above to 0.01 dB. The two sweeps differ in C_U (400 against 320 fF), and their C_C per um of width agree within 0.1%. With the smaller C_U every IM3 of the sweep is lower, ON by 1.1 to 6.9 dB and OFF by 0.7 to 2.6 dB at the same width. The ON state gains most at the narrow widths, and the crossing moves from 140.4 to 115.0 um.

## Attempts near the crossing

We ran points near the crossing of the first sweep through the bias study, each on the extracted cell at five corners with `bash benches/study.sh designs/study/NAME.toml`. a18 is the sweep's own variant at 147.9 um, written by `.venv/bin/python -m yancap.analysis.sizing variant 147.9 --design designs/study/a17_chosen.toml --out designs/study/a18_sizing_width.toml`, and a19, a20 and a22 change its C_U and C_C. Every figure is the worst of the five corners.

| attempt | width (um) | C_U (fF) | abs Vds (V) | abs Vgd (V) | ratio | Q ON | limits missed |
|---|---|---|---|---|---|---|---|
| a18_sizing_width | 147.9 | 400 | 2.62 | 3.37 | 3.32 | 8.1 | cell_vds, cell_vgd, Q ON under 12 |
| a19_w148_cu280 | 147.9 | 280 | 2.24 | 3.11 | 2.67 | 11.5 | cell_vgd, Q ON under 12 |
| a20_w148_cu250 | 147.9 | 250 | 2.11 | 3.03 | 2.50 | 12.8 | cell_vgd |
| a22_w148_cu300_steep | 147.9 | 300 | 2.10 | 3.06 | 2.71 | 10.8 | cell_vgd, Q ON under 12 |
| a21_w192_cu320 | 192.3 | 320 | 1.93 | 2.87 | 2.58 | 13.0 | none |

Q ON is held to the bank's limit of 12, and the stress rows are at most 2.6 V for Vds and 3.0 V for Vgd. At 147.9 um R_on grows as 1/W and carries most of the loss, so Q falls. The bias resistors and the part of the wiring that does not shrink with the fingers take a larger share of each stack node, which is the likely reason that Vgd rises, and we have not separated it further. A smaller C_U buys Q back and lowers Vgd, but not under 3.0 V (3.03 V at 250 fF). a21 holds every stress row with Q of 13.0 and became the design point. The whole table, the corners of each figure and what the attempts show are in Bias and well study of the unit cell, sections Attempts and What the attempts show.

## Sign-off bench

The `sizing` bench of `signoff/dtc8.toml` is a command bench, `.venv/bin/python -m yancap.analysis.sizing bench`, run at tt only, as the row names only tt. To fit CI it runs the chosen width from `designs/dtc8.toml` and the nearest sweep points at least one step below and above it (147.9, 192.3 and 250 um for the current description), ON and OFF, each built in its own folder under `$SIGNOFF_DIR`. It finds the crossing of those three points with the same interpolation as the sweep and prints `steps_from_crossing`.

- All three points run on schematic builds with their own wells include, like the sweep. The neighbours have no extraction, and a crossing between an extracted point and two schematic points would move with the extraction rather than with the width. The extracted chosen cell (`$SIGNOFF_NETLIST` with the wells of `[spice] include`) runs as well, and its IM3 is printed beside the figure without entering it.
- Each deck is `benches/twotone.sp` with its own model libraries replaced by `$SIGNOFF_HEADER`, so the runs take signoff's corner, temperature and levels. The header's wells include is taken out and every build gets its own, because the wells of the chosen width would clash with those of a neighbour.
- When the three points hold no crossing, it lies more than one step away, and three points cannot say how far. The bench then prints `steps_from_crossing = 2`, the distance of the next sweep points out, and says so in a line of its own, so the row fails.
- Any failed build or simulation, a missing figure or a header line that the bench does not know makes it exit with status 1 and print no figure.

For 192.3 um the sweep gives ON - OFF of -3.38, -4.44 and -4.70 dB at the bench's three points, so they hold no crossing, and by the rule above the bench prints 2 where the full sweep gives 1.96. We have not run the bench on the current description for this note.

At the 250 um point the bench ran 192.3, 250 and 325 um.

| run | 192.3 um | 250 um | 325 um | 250 um, extracted |
|---|---|---|---|---|
| IM3 ON (dBm) | -101.02 | -100.42 | -99.42 | -102.49 |
| IM3 OFF (dBm) | -96.74 | -95.43 | -94.33 | -97.99 |

These are from `signoff sim` on a scratch copy of `signoff/dtc8.toml` with the `sizing` bench added and the locked limits included by absolute path. The three schematic points equal the first sweep to 0.01 dB through signoff's header, and the bench printed `steps_from_crossing = 2`, so the row read missed. The extraction lowers both states by 2.1 to 2.6 dB and leaves ON - OFF at -4.50 dB against -4.99 dB on the schematic. The bench took 47 s of wall time on this machine, extraction included, and the two extracted runs took 41.5 s of it while the six schematic runs took 9 to 10 s each.

## Commands

Run from the repository root.

| figures | command |
|---|---|
| the sweep table, the crossing, steps_from_crossing and the plot | `make sizing` |
| the first sweep, at 250 um | `.venv/bin/python -m yancap.analysis.sizing sweep --design designs/study/a17_chosen.toml --out build/sizing_a17` |
| the description of one width | `.venv/bin/python -m yancap.analysis.sizing variant WIDTH --out FILE` |
| the extracted cell of an attempt at five corners (`build/study/NAME/figures.txt`) | `bash benches/study.sh designs/study/NAME.toml` |
| the sign-off bench, three points and the extracted cell | `signoff sim signoff/dtc8.toml sizing` |
| the tests of the variant writer, the crossing and the bench logic | `.venv/bin/python -m pytest -q tests/test_sizing.py` |
