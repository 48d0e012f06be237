# Switch width of the unit cell

The switch width of `dtc_cell_32` is set where the two-tone IM3 of the ON cell equals that of the OFF cell. A wider stack lowers R_on and its distortion in the ON state, and it adds nonlinear junction and channel capacitance in the OFF state. The specification accepts a chosen width within one sweep step of that crossing (row `sizing_crossing`, at tt).

## Sweep

The sweep holds nine widths per device, 250 um x 1.3^k for k = -4 to 4, rounded to 0.1 um. Each width is a variant of `designs/dtc8.toml` in which only two fields change:

- `switch.width_um` takes the sweep width, still in 10 fingers.
- `switch.coupling_ff` is scaled by the same factor (0.582 fF per um of width for M1 and 0.078 for M2 to M4), so the OFF division set by C_C against the device stays as chosen. Where a scaled C_C falls below the least cap_cmim that the column draws over the device (14.41 fF, an 8.0 um by 1.14 um MIM), the variant holds it there, which is every width under 192.3 um for M2 to M4.

C_U of 262 fF, the straps, the well, the bias levels, the resistors and the well scheme are those of the chosen point (Bias and well study of the unit cell, section Chosen point). The variant writer refuses a width whose C_C would not fit or whose fingers are off the grid. Each variant is built into its own folder under `build/sizing/`, and the two-tone bench `benches/twotone.sp` runs it ON and OFF on the schematic with its wells include, at tt, with 4 dBm available from the 50 Ohm source in each tone (1.95 and 2.05 GHz). IM3 is the power of the larger third-order product delivered back into the source, and IIP3 is extrapolated from that one point as in the two-tone bench.

| width (um) | IM3 ON (dBm) | IM3 OFF (dBm) | ON - OFF (dB) | IIP3 ON (dBm) | IIP3 OFF (dBm) |
|---|---|---|---|---|---|
| 87.5 | -100.96 | -102.69 | +1.73 | 56.48 | 57.34 |
| 113.8 | -104.48 | -101.33 | -3.15 | 58.24 | 56.67 |
| 147.9 | -104.95 | -99.83 | -5.12 | 58.48 | 55.91 |
| 192.3 | -104.16 | -98.35 | -5.81 | 58.08 | 55.17 |
| 250 | -103.34 | -97.13 | -6.21 | 57.67 | 54.57 |
| 325 | -102.55 | -96.17 | -6.37 | 57.27 | 54.09 |
| 422.5 | -102.05 | -95.56 | -6.49 | 57.03 | 53.78 |
| 549.2 | -101.96 | -95.38 | -6.58 | 56.98 | 53.69 |
| 714 | -102.29 | -95.68 | -6.61 | 57.14 | 53.84 |

![IM3 ON and OFF against switch width](sizing_im3.svg)

The table, the plot `doc/sizing_im3.svg` and the figures below come from `make sizing`, which runs `.venv/bin/python -m yancap.analysis.sizing sweep --design designs/dtc8.toml --out build/sizing --plot doc/sizing_im3.svg`. The plot is written by that command and committed as it comes out. The 18 runs took 87.3 s on this machine, eight at once with one ngspice thread each, with C_C of 112/15/15/15 fF (Bias and well study of the unit cell, Coupling capacitors with the resistor bodies).

| figure | value |
|---|---|
| crossing of IM3 ON and IM3 OFF | 96.1 um |
| chosen width (`designs/dtc8.toml`) | 192.3 um |
| steps_from_crossing of the chosen width | 2.65 |
| sweep width nearest the crossing | 87.5 um |

The crossing is found by linear interpolation of ON - OFF in log width between 87.5 and 113.8 um, and it is the only one in the sweep. The chosen point of the margin study (C_U of 262 fF and C_C lowered, Bias and well study of the unit cell) moved it from 113.0 um to 98.0 um, and the chosen width from 2.03 to 2.57 steps away. The new C_C, chosen once the resistor bodies entered the sign-off netlist, moved it to 96.1 um and 2.65 steps, because the smaller C_C of M2 to M4 raises IM3 OFF by 0.5 dB at 113.8 um and up to 1.5 dB at 549.2 um, while IM3 ON moves by 0.01 dB at most. A smaller C_U puts less current through R_on in the ON state, which lowers IM3 ON by 1.9 dB at 192.3 um and by 4.1 dB at 113.8 um, while IM3 OFF falls by only 1.6 dB at both widths, so the crossing moves to narrower devices. The best figure of the sizing row stays 1.96 steps (crossing at 115.0 um, commit 03d8a4b), and the row stays in `signoff/pending`.

- The OFF state's IM3 rises with the width, by 7.3 dB from 87.5 to 549.2 um, and falls by 0.3 dB from there to 714 um.
- The ON state's IM3 falls by 4.0 dB from 87.5 to 147.9 um as R_on falls, and then rises again by 3.0 dB up to 549.2 um, because above about 150 um the NBL-to-substrate junctions of the wells set it (section Well junctions and the crossing). IM3 ON stays 5.1 to 6.6 dB under IM3 OFF from 147.9 um up, and no second crossing lies inside the sweep.
- Every IIP3 of the cell alone is between 53.7 and 58.5 dBm at this power.

## Well junctions and the crossing

This study was run on the cell at commit 03d8a4b, before every bias resistor became a chain of ten segments and before the margin study, and it has not been run again since. The chains moved the sweep's crossing from 115.0 to 113.0 um, the margin study's point to 98.0 um, and the C_C chosen with the resistor bodies to 96.1 um.

Each switch device sits in its own isolated p-well, and the wells include adds one kit `isolbox` per well. Its p-well-to-NBL junction lies between body and ring, and its NBL-to-substrate junction between ring and VSS. At the two-tone bias both junctions are reverse biased by VDDH, because the bodies sit at 0 V through R_B and the rings at 3.3 V through R_NW. We ran the two-tone bench with each junction kept, made linear or removed, to find which one sets IM3.

The study (`yancap.analysis.wells_linear`) writes its deck into the run folder from `benches/twotone.sp` with one change. Its wells check reads the body and ring nets (v(xdut.bodyK) within 0.1 V of 0, v(xdut.ringK) within 0.1 V of VDDH) instead of the isolbox diodes, so it runs with any wells include or none. The study fails when a line that it replaces is not found exactly once in `benches/twotone.sp`, and `tests/test_wells_linear.py` holds the derived deck to the bench outside those lines. The variants are:

- `as_built`, the wells include of the build.
- `kit_halves`, both halves of each isolbox placed as the separate kit subcircuits `dpwdnw` and `ddnwpsub`, as the partly linear variants place them. It gives the `as_built` figures to the last digit.
- `linear`, both junctions replaced by linear capacitors of their operating-point value.
- `pwell_linear`, only the p-well-to-NBL junction linear, and `nbl_linear`, only the NBL-to-substrate junction linear.
- `removed`, no wells.

Each linear capacitor is the sum of the `[cd]` of every diode instance of that kit half in an op run with both tones at zero (`benches/studies/wells_op.sp`, at the bench's bias and state). Only `dincaparea` in the p-well half and `doutcapcorner` and `doutcaparea` in the NBL half carry capacitance in this kit. The values are the same ON and OFF.

| width (um) | p-well-to-NBL (fF) | NBL-to-substrate (fF) |
|---|---|---|
| 113.8 | 102.22 | 26.27 |
| 147.9 | 126.80 | 29.56 |
| 192.3 | 158.79 | 33.86 |

At 192.3 um the kit's model equations give the same two values within 0.5% (hand calculation in `tests/test_wells_linear.py`). The C(v) fit of `yancap.analysis.cv_poly`, read by AC, gives 158.788 and 33.861 fF. In every variant each body and ring stays within 2 uV of its as-built DC level, which the study checks against a limit of 1 mV. The as-built bodies sit 2.0 uV above 0 V from junction leakage through R_B.

Every run is on the schematic with its own wells, at tt and 4 dBm per tone. The transients end at 480 ns instead of the deck's 240 ns (windows 400 to 440 and 440 to 480 ns). With the wells removed, the ON run at 240 ns gives -115.26 dBm, only 18.9 dB above the largest empty bin, and the bench refuses it because that margin must be 20 dB. The other 192.3 um variants at 240 ns agree with the table within 0.03 dB. The as-built row at 240 ns also equals `benches/twotone.sp` run through `yancap.analysis.twotone` (-102.399 dBm ON, -97.9615 dBm OFF). IM3 is the larger of the two products, which is the upper one (2.15 GHz) in every run, and IIP3 is extrapolated from that one point.

| width (um) | variant | IM3 ON (dBm) | IM3 OFF (dBm) | ON - OFF (dB) | IIP3 ON (dBm) | IIP3 OFF (dBm) |
|---|---|---|---|---|---|---|
| 192.3 | as_built | -102.39 | -97.96 | -4.43 | 57.20 | 54.98 |
| 192.3 | kit_halves | -102.39 | -97.96 | -4.43 | 57.20 | 54.98 |
| 192.3 | linear | -113.07 | -109.81 | -3.26 | 62.54 | 60.91 |
| 192.3 | pwell_linear | -102.00 | -97.62 | -4.38 | 57.00 | 54.81 |
| 192.3 | nbl_linear | -113.13 | -110.01 | -3.12 | 62.56 | 61.01 |
| 192.3 | removed | -115.25 | -129.09 | +13.84 | 63.62 | 70.55 |
| 147.9 | as_built | -102.56 | -99.19 | -3.37 | 57.28 | 55.60 |
| 147.9 | linear | -107.30 | -108.87 | +1.56 | 59.65 | 60.43 |
| 147.9 | nbl_linear | -107.31 | -109.08 | +1.77 | 59.66 | 60.54 |
| 113.8 | as_built | -100.28 | -100.43 | +0.15 | 56.14 | 56.21 |
| 113.8 | linear | -101.13 | -107.90 | +6.77 | 56.57 | 59.95 |
| 113.8 | removed | -101.76 | -134.00 | +32.24 | 56.88 | 73.00 |

The as-built rows match the sweep table within 0.01 dB.

### What sets IM3

- At 192.3 um the NBL-to-substrate junction sets IM3 in both states. With only that junction linear, IM3 comes within 0.2 dB of fully linear wells. With only the p-well junction linear, IM3 stays within 0.4 dB of the as-built figures, 0.34 to 0.39 dB higher. The same holds at 147.9 um, where `nbl_linear` and `linear` differ by 0.01 dB ON and 0.21 dB OFF.
- A hand calculation explains this. At 2 GHz the ring floats behind R_NW (100 kOhm against 2.35 kOhm for 33.86 fF), so the two junctions divide the body's swing. The NBL junction takes 158.79 / (158.79 + 33.86) = 0.82 of it and the p-well junction 0.18. The C(v) fit of `cv_poly` gives both junctions nearly the same relative slope (-0.085 and -0.082 per V), so the third-order charge scales as C_0 v^3. The p-well junction's term is then about 27 dB under the NBL junction's, and it can move IM3 by at most 0.39 dB, as the table shows.
- Linear wells give the devices' own IM3 in the cell. The wells lift the OFF IM3 by 7.5, 9.7 and 11.8 dB at 113.8, 147.9 and 192.3 um, and the ON IM3 by 0.9, 4.7 and 10.7 dB. At the crossing the ON IM3 is therefore still the devices' own, set by R_on, while the OFF IM3 is already set by the wells. Above about 115 um the NBL junction takes over the ON state as well. It is the term that the sweep finds above about 150 um, where something other than R_on sets the ON IM3. We checked this at 147.9 and 192.3 um only, and we did not split the two junctions at 113.8 um.
- Removing the wells does not give the devices alone. Without the well capacitance holding the body, the OFF IM3 falls to -129.09 and -134.00 dBm, 19 to 26 dB under the linear wells. This fits the finding in Two-tone IM3 of the unit cell that the well holds the body, so the drain junction carries most of the swing. For the ON state, removing the wells moves IM3 by at most 2.2 dB from the linear-wells figure.
- `cv_poly` computes the devices alone at 192.3 um as -108.81 dBm OFF and -113.82 dBm ON. The `linear` rows give -109.81 and -113.07 dBm, so the two methods agree within 1.0 dB.

### What this means for the sizing row

The same interpolation as the sweep gives the crossing at 115.1 um (1.96 steps) from the three as-built rows. From the three `linear` rows it gives 161.1 um, which puts the chosen 192.3 um 0.68 steps away. So the crossing at 115 um is set by the NBL-to-substrate junctions and not by the switch devices. If the NBL junction's third-order term were gone, the chosen point would meet the row without a change of width. A real junction cannot be linear, so this is a bound and not a design. A well scheme that takes swing or area off the NBL junction would move the crossing towards the chosen width. We have not tried one.

With the wells as they are, both sweeps put the crossing near the same W/C_U, 0.36 um/fF in this sweep (115.0 um at 320 fF) and 0.35 um/fF in the first sweep (140.4 um at 400 fF). One step above it is about 0.46 to 0.47 um/fF. The bias study's attempts at 147.9 um show what Q ON at ss_hot costs near that ratio. We did not run them again for this note.

| attempt | W/C_U (um/fF) | Q ON at ss_hot |
|---|---|---|
| a18_sizing_width | 0.37 | 8.1 |
| a22_w148_cu300_steep | 0.49 | 10.8 |
| a19_w148_cu280 | 0.53 | 11.5 |
| a20_w148_cu250 | 0.59 | 12.8 (cell_vgd missed) |
| a21_w192_cu320 | 0.60 | 13.0 |

A width within one step of the crossing needs W/C_U of about 0.47 or less. Q ON then falls to about 10 at ss_hot, under the limit of 12, and no attempt so far holds both rows while the NBL junction sets the OFF IM3. We ran only tt, 4 dBm and the schematic netlist, and we did not run `pwell_linear` or `nbl_linear` at 113.8 um. We did not vary the well scheme, and we did not run the extracted cell or the Q bench.

| figures | command |
|---|---|
| 192.3 um, every variant, and the junction values | `.venv/bin/python -m yancap.analysis.wells_linear --t-stop-ns 480 --out build/wells_linear/w192` |
| 192.3 um at the deck's 240 ns, without `removed` | `.venv/bin/python -m yancap.analysis.wells_linear --variants as_built,kit_halves,linear,pwell_linear,nbl_linear --out build/wells_linear/w192_240ns` |
| 147.9 um | `.venv/bin/python -m yancap.analysis.sizing variant 147.9 --out build/wells_linear/w148.toml`, `.venv/bin/python -m yancap build build/wells_linear/w148.toml --out build/wells_linear/w148`, then `.venv/bin/python -m yancap.analysis.wells_linear --netlist build/wells_linear/w148/netlist/dtc_cell_32.spice --wells build/wells_linear/w148/pex/dtc_cell_32.wells.spice --variants as_built,linear,nbl_linear --t-stop-ns 480 --out build/wells_linear/w148_study` |
| 113.8 um | `.venv/bin/python -m yancap.analysis.sizing variant 113.8 --out build/wells_linear/w113.toml`, `.venv/bin/python -m yancap build build/wells_linear/w113.toml --out build/wells_linear/w113`, then `.venv/bin/python -m yancap.analysis.wells_linear --netlist build/wells_linear/w113/netlist/dtc_cell_32.spice --wells build/wells_linear/w113/pex/dtc_cell_32.wells.spice --variants as_built,linear,removed --t-stop-ns 480 --out build/wells_linear/w113_study` |
| the crossing of each variant | `yancap.analysis.sizing.steps_from_crossing(192.3, [113.8, 147.9, 192.3], ON, OFF)` on the rows above |
| `benches/twotone.sp` at 240 ns | `.venv/bin/python -m yancap.analysis.twotone --state OFF --run build/wells_linear/twotone_off`, and the same with `ON` |
| C(v) fit and devices alone | `.venv/bin/python -m yancap.analysis.cv_poly --run build/wells_linear/cv_poly --twotone-off build/wells_linear/w192/as_built_off/report.txt --twotone-on build/wells_linear/w192/as_built_on/report.txt` |
| tests of the study, the decks and the junction values | `.venv/bin/python -m pytest -q tests/test_wells_linear.py` |

The 192.3 um study took 75 s of wall time, two runs at once with one ngspice thread each. Each 480 ns run took 9 to 14 s.

## Sizing row

The chosen width of 192.3 um is 2.65 sweep steps from the crossing at 96.1 um, so the specification's `sizing_crossing` row (at most 1 step) is not met. The best figure reached is 1.96 steps, at 320 fF of C_U before the resistors became chains, and it is the best we have for a point that meets the cell's stress rows. The row stays on the pending list of the sign-off configuration (`signoff/pending`), and no row of the specification is eased. A width within one step of this crossing would be at most 124.9 um, narrower than any point tried. Every point tried within one step of the earlier crossing at 115.0 um (147.9 um) broke Q ON or cell_vgd (see below). The crossing is set by the NBL-to-substrate junctions of the wells, so a change of the well scheme, not of the width, is what can bring the row within reach.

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

These come from `.venv/bin/python -m yancap.analysis.sizing sweep --design designs/study/a17_chosen.toml --out build/sizing_a17`, which gives the table above to 0.01 dB. The two sweeps differ in C_U (400 against 320 fF), and their C_C per um of width agree within 0.1%. With the smaller C_U every IM3 of the sweep is lower, ON by 1.1 to 6.9 dB and OFF by 0.7 to 2.6 dB at the same width. The ON state gains most at the narrow widths, and the crossing moves from 140.4 to 115.0 um (both sweeps before the chains).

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

The `sizing` bench of `signoff/dtc8.toml` is a command bench, `.venv/bin/python -m yancap.analysis.sizing bench`, run at tt only, as the row names only tt. It runs the chosen width from `designs/dtc8.toml` and the nearest sweep points at least one step below and above it, ON and OFF, each built in its own folder under `$SIGNOFF_DIR`. When those points hold no crossing it adds the next sweep point on each side and runs only the new widths, one ring at a time, up to the whole sweep. It then prints every width run and `steps_from_crossing`, the distance of the chosen width from the nearest crossing, with the same interpolation as the sweep.

- Every width runs on a schematic build with its own wells include, like the sweep. The neighbours have no extraction, and a crossing between an extracted point and schematic points would move with the extraction rather than with the width. The extracted chosen cell runs in `make sim` (`build/sim/twotone_on_rc` and `twotone_off_rc`), not in the bench, because its IM3 does not enter the figure and its two runs took longer than all seven schematic widths (Benches and their cost). The bench still reads the extraction that signoff hands it (`$SIGNOFF_NETLIST`), and fails unless the fingers on each of the four gate nets add up to the chosen width within 0.01%, so that its figure belongs to the cell that is signed off. signoff refuses the figures of a command bench that never opens that netlist.
- Each deck is `benches/twotone.sp` with its own model libraries replaced by `$SIGNOFF_HEADER`, so the runs take signoff's corner, temperature and levels. The header's wells include is taken out and every build gets its own, because the wells of the chosen width would clash with those of a neighbour. The bias include (`bias.spice`) stays, and any line in it other than a comment or `.param` fails the bench.
- When the chosen width is off the sweep grid, the two sides reach unequal distances, and the bench takes one more ring while a side with points left could still hold a nearer crossing.
- When the whole sweep holds no crossing, the bench prints why and exits with status 1, with no figure. Any failed build or simulation, a missing or non-finite figure, or a header line that the bench does not know fails it the same way.

For 192.3 um the first ring (147.9, 192.3 and 250 um) holds no crossing, and neither does the second (113.8 and 325 um), because IM3 ON lies 3.16 dB under IM3 OFF at 113.8 um. The third ring adds 87.5 and 422.5 um.

| width (um) | IM3 ON (dBm) | IM3 OFF (dBm) |
|---|---|---|
| 87.5 | -100.97 | -102.69 |
| 113.8 | -104.50 | -101.33 |
| 147.9 | -104.97 | -99.83 |
| 192.3 | -104.17 | -98.35 |
| 250 | -103.35 | -97.13 |
| 325 | -102.55 | -96.17 |
| 422.5 | -102.05 | -95.56 |
| 192.3, extracted (`make sim`) | -107.24 | -101.63 |

It finds the crossing at 95.99 um and prints `steps_from_crossing = 2.6482`, so the row reads missed with the figure of the full sweep (2.65). These come from `signoff run signoff/dtc8.toml --only spec` on `make` of this tree with C_C of 112/15/15/15 fF, and the extracted row from `make sim`. The two-tone deck then started from its first short run and ran to 120 ns. With the earlier deck, which ran to 240 ns, the bench gave IM3 up to 0.022 dB higher in the ON state, the crossing at 96.06 um and 2.6457 (Benches and their cost, Two-tone IM3). At the earlier C_C (107/60/34.8/19 fF) the same bench took 7.7 minutes on two cores and printed 2.5681, as CI's sign-off run did. The schematic points equal the sweep table to 0.01 dB. Before the chains the bench ran two rings and printed 1.9580 (crossing 115.05 um) in 77 s on two cores.

## Commands

Run from the repository root.

| figures | command |
|---|---|
| the sweep table, the crossing, steps_from_crossing and the plot | `make sizing` |
| the first sweep, at 250 um | `.venv/bin/python -m yancap.analysis.sizing sweep --design designs/study/a17_chosen.toml --out build/sizing_a17` |
| the description of one width | `.venv/bin/python -m yancap.analysis.sizing variant WIDTH --out FILE` |
| the extracted cell of an attempt at five corners (`build/study/NAME/figures.txt`) | `bash benches/study.sh designs/study/NAME.toml` |
| the sign-off bench and the widths out to the crossing | `signoff sim signoff/dtc8.toml sizing` |
| the well-junction table | the commands of section Well junctions and the crossing |
| the tests of the variant writer, the crossing and the bench logic | `.venv/bin/python -m pytest -q tests/test_sizing.py` |
