# Bias and well study of the unit cell

The unit cell `dtc_cell_32` must stand an 8 V peak 2 GHz tone in the OFF state with every switch device inside the specification's stress limits, while keeping as much capacitance ratio as it can. Each device sits in its own isolated p-well, so the wells and the parasitics of the bias network, not only the devices, decide how the swing divides along the stack. We chose the operating point below from the attempts in the table, each run on the extracted cell with its wells at all five corners.

## Chosen point

| setting | value |
|---|---|
| devices | 4 x sg13_hv_nmos, 192.3 um, 10 fingers, L 0.45 um |
| C_U | 320 fF each |
| C_C, M1 to M4 | 169.2, 103.8, 65.4, 38.5 fF |
| bias resistors | rhigh 100 kOhm for every role (gate, source-drain, body, ring), each a chain of ten 10 kOhm segments |
| G_OFF | VDDL, 1.2 V |
| SD_OFF | 2.4 V |
| ring feed | VDDH through its own 100 kOhm |

The figures below are of the cell as built: extracted with wire resistance, its well junctions spread over the body pieces, every bias resistor a chain (Losses of the extracted unit cell).

| figure (worst of five corners, extracted, 8 V peak) | value | row |
|---|---|---|
| peak abs Vds | 1.86 V (M1, ff_hot) | cell_vds, at most 2.6 V |
| peak abs Vgd | 2.78 V (M1, ff_hot) | cell_vgd, at most 3.0 V |
| largest forward bias of any junction | +0.15 V (S/D to body of M1, tt) | cell_forward, at most 0.3 V |
| largest reverse bias of a well junction | 6.68 V (ss_cold) | cell_reverse, at most 9.0 V |
| change between the last two windows | 0.05 mV (ss_cold) | cell_settled, at most 2 mV |

| corner | C_on (fF) | C_off (fF) | ratio | Q ON | Q OFF |
|---|---|---|---|---|---|
| tt | 193.1 | 70.9 | 2.72 | 12.34 | 26.2 |
| ss_cold | 208.8 | 73.4 | 2.85 | 12.88 | 30.8 |
| ss_hot | 208.3 | 74.0 | 2.82 | 9.74 | 27.0 |
| ff_cold | 176.6 | 67.0 | 2.64 | 15.55 | 24.2 |
| ff_hot | 176.7 | 67.5 | 2.62 | 11.95 | 20.1 |

These come from `bash benches/study.sh designs/dtc8.toml`, which builds the description into its own folder with `make`, extraction and spread wells included, and runs the `stress_cell` and `cell_cv` benches of `signoff/dtc8.toml` through `signoff sim` on the saved extraction. It took 9.7 minutes on four cores. Every CI run measures the stress rows again.

At tt, R_on of the channels takes 59.4% of Re(Y) in the ON state, the source and drain comb as extracted 17.7%, the bias resistors 18.2% together (source-drain 6.7%, gate 5.3%, body 3.7%, ring 2.5%) and the body paths inside the devices 4.7%, from the budget that `make sim` holds to the extracted cell (Losses of the extracted unit cell, section Budget against the extraction). Q ON at ss_hot is 9.74, under the bank's limit of 12, and the extracted comb is about 1.5 times the hand figure of its metal (`tool:comb_extraction` in `signoff/pending`). With the hand comb the budget gives 12.47 at tt against 11.73.

Before wire resistance entered the extraction, the same point gave the figures below (attempt a21, extraction without wire resistance, serpentine resistors, lumped wells). They are kept because the attempts of this study were judged on them.

| corner | C_on (fF) | C_off (fF) | ratio | Q ON | Q OFF |
|---|---|---|---|---|---|
| tt | 195.7 | 73.0 | 2.68 | 17.4 | 38.7 |
| ss_cold | 211.6 | 75.7 | 2.80 | 19.4 | 53.4 |
| ss_hot | 211.4 | 76.2 | 2.77 | 13.0 | 41.5 |
| ff_cold | 178.8 | 69.0 | 2.59 | 23.2 | 33.6 |
| ff_hot | 179.1 | 69.5 | 2.58 | 16.0 | 25.9 |

Its stress figures were 1.93 V of Vds and 2.87 V of Vgd (M1, ff_hot), +0.01 V of forward bias (tt) and 6.60 V of reverse bias (ss_cold), from `bash benches/study.sh designs/study/a21_w192_cu320.toml` at commit 2b09e21.

The study first settled on 250 um and C_U of 400 fF (a17). The width sweep of `doc/sizing.md` then put the crossing of IM3 ON and IM3 OFF at 140 um for that point, 2.2 sweep steps away. Every point tried at 147.9 um, within one step of that crossing, broke Q ON or cell_vgd (a18 to a20 and a22). At 192.3 um with C_U of 320 fF (a21) all four stress rows hold with Q of 13.0 and a ratio of 2.58, and the OFF IIP3 on the schematic is 1.3 dB better than at 250 um (54.98 dBm from `make sim` against 53.71 dBm at commit 66ef1e2, `doc/im3.md`). We took a21. Its own crossing lies at 115 um, 1.96 steps away, so the sizing row stays open with that figure. `doc/sizing.md` gives both sweeps with their commands.

## Attempts

Each attempt is a whole description in `designs/study/`, run with `bash benches/study.sh designs/study/NAME.toml`. Every figure is the worst over the five corners, with its corner. Rows a0 to a17 were written at commit fc67a23 and a18 to a22 at commit 2b09e21. a21 has since been run again on the current tree and gives its row unchanged. Resistances are gate/source-drain/body/ring in kOhm.

| attempt | width (um) | C_U (fF) | C_C (fF) | resistors | SD_OFF (V) | abs Vds (V) | abs Vgd (V) | forward (V) | reverse (V) | ratio | Q ON |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a0_start | 250 | 280 | 100/60/40/25 | rppd 200/200/200/200 | 2.4 | 3.63 (ff_hot) | 4.09 (ff_hot) | +0.09 (ss_cold) | 5.31 | 2.09 (ff_hot) | 22.4 (ss_hot) |
| a1_graded | 250 | 280 | 200/120/80/50 | rppd 200/200/200/200 | 2.4 | 2.54 (ff_hot) | 3.49 (ff_hot) | +0.06 (ss_cold) | 5.33 | 1.89 (ff_hot) | 22.4 (ss_hot) |
| a2_rhigh | 250 | 280 | 200/120/80/50 | rhigh 200/200/200/200 | 2.4 | 1.76 (ff_hot) | 2.74 (ff_hot) | -0.19 (tt) | 6.33 | 2.12 (ff_hot) | 21.0 (ss_hot) |
| a3_small_cc | 250 | 280 | 100/60/40/25 | rhigh 200/200/200/200 | 2.4 | 2.55 (ff_hot) | 3.16 (ff_hot) | +0.02 (ss_cold) | 6.32 | 2.38 (ff_hot) | 21.0 (ss_hot) |
| a4_cu400 | 250 | 400 | 200/120/80/50 | rhigh 200/200/200/200 | 2.4 | 2.09 (ff_hot) | 2.98 (ff_hot) | +0.01 (tt) | 6.59 | 2.57 (ff_hot) | 14.5 (ss_hot) |
| a7_cu400_steep | 250 | 400 | 250/150/90/50 | rhigh 200/200/200/200 | 2.4 | 1.80 (ff_hot) | 2.83 (ff_hot) | -0.07 (tt) | 6.60 | 2.47 (ff_hot) | 14.5 (ss_hot) |
| a8_cu400_steeper | 250 | 400 | 300/170/100/50 | rhigh 200/200/200/200 | 2.4 | 1.60 (ff_hot) | 2.73 (ff_hot) | -0.13 (ss_cold) | 6.62 | 2.39 (ff_hot) | 14.5 (ss_hot) |
| a9_w200 | 200 | 400 | 240/145/85/48 | rhigh 200/200/200/200 | 2.4 | 1.92 (ff_hot) | 2.98 (ff_hot) | +0.06 (ff_cold) | 6.54 | 2.61 (ff_hot) | 11.6 (ss_hot) |
| a10_rnw1m | 250 | 400 | 250/150/90/50 | rhigh 200/200/200/1000 | 2.4 | 1.97 (ff_hot) | 2.99 (ff_hot) | +0.08 (ff_cold) | 6.22 | 2.43 (ff_hot) | 14.7 (ss_hot) |
| a11_sd22 | 250 | 400 | 250/150/90/50 | rhigh 200/200/200/200 | 2.2 | 2.06 (ff_hot) | 2.75 (ff_hot) | +0.06 (ss_cold) | 6.61 | 2.47 (ff_hot) | 14.5 (ss_hot) |
| a12_r100k | 250 | 400 | 250/150/90/50 | rhigh 100/100/200/200 | 2.4 | 1.73 (ff_hot) | 2.75 (ff_hot) | -0.08 (ff_hot) | 6.66 | 2.52 (ff_hot) | 14.1 (ss_hot) |
| a13_all100k | 250 | 400 | 250/150/90/50 | rhigh 100/100/100/100 | 2.4 | 1.71 (ff_hot) | 2.71 (ff_hot) | +0.01 (ss_cold) | 6.77 | 2.54 (ff_hot) | 13.8 (ss_hot) |
| a14_all50k | 250 | 400 | 250/150/90/50 | rhigh 50/50/50/50 | 2.4 | 1.69 (ff_hot) | 2.67 (ff_hot) | +0.08 (ss_cold) | 6.87 | 2.58 (ff_hot) | 12.7 (ss_hot) |
| a15_softer_cc | 250 | 400 | 220/135/85/50 | rhigh 100/100/100/100 | 2.4 | 1.82 (ff_hot) | 2.77 (ff_hot) | +0.00 (ss_cold) | 6.76 | 2.60 (ff_hot) | 13.8 (ss_hot) |
| a16_cu440 | 250 | 440 | 250/150/90/50 | rhigh 100/100/100/100 | 2.4 | 1.75 (ff_hot) | 2.75 (ff_hot) | +0.06 (ss_cold) | 6.84 | 2.69 (ff_hot) | 12.6 (ss_hot) |
| a17_chosen | 250 | 400 | 220/135/85/50 | rhigh 100/100/100/100 | 2.4 | 1.80 (ff_hot) | 2.75 (ff_hot) | +0.03 (ss_cold) | 6.79 | 2.61 (ff_hot) | 13.6 (ss_hot) |
| a18_sizing_width | 147.9 | 400 | 130.2/79.9/50.3/29.6 | rhigh 100/100/100/100 | 2.4 | 2.62 (ff_hot) | 3.37 (ff_hot) | +0.25 (ss_cold) | 6.64 | 3.32 (ff_hot) | 8.1 (ss_hot) |
| a19_w148_cu280 | 147.9 | 280 | 130.2/79.9/50.3/29.6 | rhigh 100/100/100/100 | 2.4 | 2.24 (ff_hot) | 3.11 (ff_hot) | +0.13 (tt) | 6.44 | 2.67 (ff_hot) | 11.5 (ss_hot) |
| a20_w148_cu250 | 147.9 | 250 | 130.2/79.9/50.3/29.6 | rhigh 100/100/100/100 | 2.4 | 2.11 (ff_hot) | 3.03 (ff_hot) | +0.10 (tt) | 6.38 | 2.50 (ff_hot) | 12.8 (ss_hot) |
| a21_w192_cu320 | 192.3 | 320 | 169.2/103.8/65.4/38.5 | rhigh 100/100/100/100 | 2.4 | 1.93 (ff_hot) | 2.87 (ff_hot) | +0.01 (tt) | 6.60 | 2.58 (ff_hot) | 13.0 (ss_hot) |
| a22_w148_cu300_steep | 147.9 | 300 | 150/90/55/30 | rhigh 100/100/100/100 | 2.4 | 2.10 (ff_hot) | 3.06 (ff_hot) | +0.13 (tt) | 6.50 | 2.71 (ff_hot) | 10.8 (ss_hot) |

Attempts a2 to a16 were drawn while the compiler sized rhigh with the width correction of rppd. The kit model then gave each rhigh about 1.2 times its nominal value, so "100 kOhm" in those rows is 119.4 kOhm of the kit model and "200 kOhm" is 239.9 kOhm. These are `resistor_ohms` of `yancap/primitives/devices.py` at the segment lengths that the sizing before commit fc67a23 gives, 4.675 and 9.99 um against 3.815 and 8.23 um now. The sizing was corrected before a17, which is a15 again at the right resistance, and every rhigh from a17 on is 99.95 kOhm in the kit model, contacts included. The correction is in the compiler, so `benches/study.sh` no longer gives rows a2 to a16 as they stand. a18 was written by `python -m yancap.analysis.sizing variant 147.9`, which scales C_C with the width, at a time when `designs/dtc8.toml` was a17. a19 to a22 change C_U and C_C from it. a0 and a1 used rppd, whose sizing was already right.

## What the attempts show

- The parasitic capacitance of the bias resistors to the substrate sets how unevenly the swing divides. The kit's rppd model puts 18.7 fF at each end of a 200 kOhm resistor, and the stack nodes, gates and bodies then pull M1's share of the swing to 3.6 V (a0). rhigh has about one sixth of that capacitance for the same resistance (2.98 fF), and the same grading then gives 1.76 V (a1 against a2). Both end capacitances are Im(Y)/omega of the kit models at 2 GHz in case 1 of `doc/design_review.rst` (`case1_rppd_kit_cin_ff` and `case1_rhigh_kit_cin_ff` of `bash benches/studies/run.sh`). Shorter resistors (lower values) help for the same reason (a12 to a14), while a 1 MOhm ring feed hurts (a10).
- A fed ring follows the body at 2 GHz already at 100 kOhm, because the NBL junction has an impedance of 2.35 kOhm there (33.9 fF at 192.3 um, `nbl_c0_ff` of the quasi-static run in `doc/im3.md`). A larger R_NW adds only resistor capacitance.
- Steeper C_C grading lowers M1's Vds, and every fF of C_C across a device adds to C_off. The ratio falls from 2.57 to 2.39 as C_C1 goes from 200 to 300 fF (a4, a7, a8).
- C_U sets the ratio most directly. 400 fF against 280 fF takes the worst ratio from 2.12 to 2.57 (a2 against a4), at the price of Q (21.0 to 14.5 at ss_hot), because the same R_on then carries more reactive current.
- abs Vgd stays near 2.7 V even when Vds is under 1.8 V. The gate is held at 1.2 V and the stack nodes at 2.4 V, which is 1.2 V of DC before any swing, and the gates' own capacitance to the substrate keeps them from following the channel fully. Lowering SD_OFF to 2.2 V takes 0.08 V off Vgd and gives it back as forward bias, +0.06 V against -0.07 V (a11 against a7).
- A narrower device raises the ratio and costs more Q than C_U does (a9, Q of 11.6 at ss_hot). At 147.9 um, a smaller C_U buys Q back, but at 250 fF Q reaches only 12.8 at ss_hot while Vgd is 3.03 V and the ratio 2.50 (a20), and a steeper C_C at 300 fF keeps Vgd at 3.06 V with Q of 10.8 (a22).
- The extracted cell has about 29 fF of wiring capacitance across each device, from the interdigitated Metal1 and Metal2 strips of its source and drain, which a schematic does not have. At a21 the schematic gives a ratio of 3.39 at tt and the extraction 2.68, and `doc/budgets.md` gives the commands. The 250 um cell (a17) had 37 fF, 3.40 and 2.72 at commit fc67a23. This wiring is the floor of C_C, and the next place to win ratio is the comb itself (fewer Metal2 strips where the finger resistance allows).

## Limits of this study

- The attempts were judged on an extraction without wire resistance, with lumped wells and one serpentine per resistor. The chosen point, run again as built, holds every stress row, but its Q ON falls to 9.74 at ss_hot (Chosen point above). No attempt has been run again on the new extraction.
- The bank needs a ratio of 2.5 after its own wiring. The cell's worst ratio is 2.62 at ff_hot, so the bank keeps a small margin only if its routing adds little fixed capacitance.
- Q ON of 9.74 at ss_hot is the cell's own, and the bank's limit is 12 at code 255. The LSB cells carry a larger share of the bias loss, so the bank's Q must be checked by its own bench.
- The settling time constant of the chosen cell is 94 ns at tt and 135 ns at the wcs sheet of rhigh at -40 C, from `.venv/bin/python -m yancap.analysis.budget` without and with `--sheet-ohms 1962` (`doc/budgets.md`), so 5.5 time constants take 741 ns there, before the driver adds anything. The 250 um cell (a17), with more gate and unit capacitance to charge, had 122 and 176 ns at commit fc67a23. rhigh rises by 15% from 27 C to -40 C. Lower R_G and R_SD buy settling at a small cost in Q, and the choice is left to the driver and settle work, where the whole path is simulated.
- SD_OFF of 2.4 V comes from ideal sources here. The second review's case 2 shows how far a simple reference drifts with temperature.
