# Unit cell budgets

The Q of the bank and its settling time are both set by the bias network of the unit cell, and they pull the resistor values in opposite directions. We keep a budget for each in `yancap/analysis/budget.py`, built from the compiler's own objects for the cell, the kit's models of rppd, rhigh and isolbox, and the figures of one switch device from `benches/switch_device.sp`. Each budget is held to a simulation of `dtc_cell_32` on its schematic with the wells include at tt, by `tests/test_budget.py`.

The cell is the current design of `designs/dtc8.toml`. It has two C_U of 320 fF and four sg13_hv_nmos of 192.3 um in 10 fingers, with coupling capacitors of 169.2, 103.8, 65.4 and 38.5 fF from M1 to M4. The 17 bias resistors are rhigh of 100 kOhm, 0.5 um wide, with seven segments of 3.815 um and 6 bends.

The kit's resistor models add their width correction twice, once in the subcircuit and once more as xw in r3_cmc. That is +0.006 um for rppd and -0.04 um for rhigh, so a 0.5 um rhigh is 0.42 um wide in r3_cmc. The compiler now sizes the resistors for this, and each one is 99.95 kOhm in the kit model, 99.63 kOhm of body and 160 Ohm of contact at each end.

## Q in the ON state

The budget is the admittance at A with B grounded, Q = Im(Y)/Re(Y) at 2 GHz, of this network:

- A, then C_U, then the stack node n0.
- For each device, half of its share of R_on, then its channel node, then the other half, then the next stack node. R_on is 4 x 1.38 kOhm um / 192.3 um = 28.71 Ohm.
- From n4, C_U to B at ground.
- Every stack node carries its R_SD to the SD line.
- Every channel node carries a gate path (42.0 Ohm in series with 454.0 fF) to the gate, which carries its R_G to G, and a body path (130.7 Ohm in series with 148.2 fF) to the body. The body carries R_B to VSS and the p-well junction (158.8 fF at 3.3 V) to the ring, and the ring carries the NBL junction (33.9 fF) and R_NW to VDDH.
- Each bias resistor is the kit's lumped rhigh, with its far end on an AC-grounded line. It is 160 Ohm of contact, 1.51 fF to the substrate, 99.63 kOhm, 1.51 fF and 160 Ohm, and at 2 GHz it loads its node like 99.4 kOhm in parallel with 1.51 fF.
- The coupling capacitors across the ON devices are left out. The largest (169.2 fF at M1) is 470 Ohm at 2 GHz against 7.2 Ohm of channel, so it carries under 2% of the current of its device and changes the loss by well under 0.1%.

The gate and body paths are the kit model's own, measured on one device at the ON bias with the other three terminals moving together. The body path is the well loss, since its current flows through the kit's body resistance into the isolated p-well. The network is solved as a ladder from B up to A, and the power of every element for 1 V at A gives the share of each loss (`on_solution`).

A resistor whose node swings by v against its line adds |v|^2 Re(Y_R) at A, which gives the plan's 13/(4R) for 13 ideal resistors at v = 1/2. In the ladder of this cell the gate and body paths and the wells load the stack, so it swings by 0.42 to 0.43 of A. The gates follow it, while the bodies swing by 0.35 and the rings by 0.29 behind the body paths and the well junctions. The 17 resistors then add 24.6 uS at A, where 1/(4R) for each of them would give 42.5 uS. The AC solution of `benches/cv_network.sp` at 1.95 GHz gives the same swings within 0.002 (the ON table of the 4 dBm quasi-static run of `doc/im3.md`, with the nodes rebuilt as that note describes).

The gate paths carry almost none of the loss. Each gate is loaded only by its rhigh (100 kOhm and a 1.51 fF end), so it follows the channel and very little current flows in the gate path.

| loss | share of Re(Y) | Q if it were the only loss |
|---|---|---|
| R_on of the stack | 77.4% | 19.8 |
| body paths (well loss) | 6.3% | 244 |
| R_SD, 5 | 6.0% | 254 |
| R_G, 4 | 4.8% | 321 |
| R_B, 4 | 3.3% | 465 |
| R_NW, 4 | 2.2% | 695 |
| gate paths | 0.01% | 1.67e5 |

Each share is q_on_budget over the matching q_alone_* in the output of the budget. The powers from `on_solution` give the same shares to one decimal, and they add up to Re(Y) of 150.6 uS.

| figure | budget | simulation | difference |
|---|---|---|---|
| C at 2 GHz, ON | 183.7 fF | 183.6 fF | |
| Q at 2 GHz, ON | 15.34 | 15.25 | +0.6% |

The test holds the budget to the simulation within 10%.

## Settling of the G and SD lines

When a cell turns on, G rises from 1.2 to 3.3 V and SD falls from 2.4 to 0 V, and the gate charge flows in through R_G while the channel's charge flows out through R_SD. The budget lumps all gates into one node fed by the four R_G in parallel (a = R_G/4), and all stack nodes into another fed by the five R_SD in parallel (b = R_SD/5). Between them is the gate capacitance C1 = 4 C_gg, the gates see Cg to ground (the R_G ends), and the stack sees C2 to ground. The time constant is the slower root of

tau^2 - S tau + P = 0, with S = a (C1 + Cg) + b (C1 + C2) and P = a b (C1 Cg + C1 C2 + Cg C2).

- C_gg is 452.7 fF per device, the kit's cgg with both overlaps at the ON bias.
- Cg is 6.1 fF, the ends of the four R_G.
- C2 is 1223 fF. It holds both C_U (640 fF), the body coupling of the four devices (4 x 143.7 fF) and the five R_SD ends (7.6 fF). The bodies return through R_B with 100 kOhm against 143.7 fF of body coupling and 158.8 fF of p-well junction, which is 30 ns and a third of the cell's time constant, so we count their coupling as capacitance to ground.
- With R_SD = 0 the budget is R_G C_gg, which gives the plan's 73 ns for 0.73 pF behind 100 kOhm.

For this cell R_G C_gg alone is 45.2 ns, and the shared charge takes it to 94.2 ns. The stack side holds the larger part of S (60.6 ns against 45.4 ns), because the channel charge and both C_U drain through R_SD.

The bench `benches/cell_settle.sp` steps G and SD together in 1 ns, with A and B at DC 0. It takes Vgs of each device against its final value, and the time constant from the crossings of 10% and 1% of the swing (4.5 V) over ln 10. The runner reports the slowest device.

| figure | budget | simulation | difference |
|---|---|---|---|
| time constant, tt | 94.2 ns | 94.7 ns | -0.5% |
| time constant, wcs sheet (1700 Ohm/sq) | 117.7 ns | not run | |
| time constant, wcs sheet at -40 C (1962 Ohm/sq) | 135.8 ns | not run | |
| Vgs within 1/255 of its swing, tt | | 480 ns | |

The test holds the budget to the simulation within 20%.

The kit's wcs corner gives rhigh a sheet of 1700 Ohm/sq at 27 C. With the tc1 of rhigh (-2300 ppm/K), 67 K lower at -40 C, the sheet becomes 1700 x (1 + 2300e-6 x 67) = 1962 Ohm/sq. The tc2 of 2.1 ppm/K^2 would add another 0.8%, and this figure leaves it out. Both wcs runs change only the sheet resistance and keep the device figures of tt. They give Q of 15.85 and 16.13, since the resistor losses fall as the resistance rises.

## What this means for the bank

- With 100 kOhm of rhigh everywhere, `dtc_cell_32` has Q of 15.3 at tt in the budget and 15.2 on the schematic, against the bank's limit of 12. R_on and the well loss make up 83.7% of the loss, and the 17 bias resistors 16.3%, in the kit's lumped model.
- The second review found that a bias resistor is an RC line at 2 GHz. Spread along a 100 kOhm rhigh, the kit's 3.0 fF of body capacitance gives omega R C of 3.8. As a line (Y = (gamma/R) coth gamma, gamma^2 = j omega R C) with its 160 Ohm contacts at both ends, it loads its node like 77.8 kOhm at 2 GHz, against 99.4 kOhm in the lumped model. As an estimate, the resistors' 16.3% of Re(Y) would then grow by 99.4/77.8 = 1.28, which raises Re(Y) by 0.163 x 0.28 = 4.5% and takes Q to 15.34/1.045, near 14.7, before the swing changes with the smaller end capacitance. The cv bench keeps the kit model until the RC sections are in the netlist.
- The settling fits the 1 us limit, which holds 5.5 time constants for 1 LSB in 255. At tt the budget's time constant of 94 ns gives 518 ns, and the simulated Vgs comes within 1/255 in 480 ns. At the wcs sheet at -40 C the budget gives 136 ns and 747 ns, which leaves 253 ns for the driver and the SD_OFF source.
- Lowering R_SD buys more time than lowering R_G, and costs the most Q, because the SD resistors are the largest of the resistor losses. R_B and R_NW do not enter the time constant.
- The sign-off tool's extraction of the chosen point (the same description as `designs/dtc8.toml`) gives the figures in the table below. At tt it reads Q of 17.41, against 15.25 on the schematic.
- Magic writes each finger as its own device with ng = 1, and the extracted netlist holds 40 sg13_hv_nmos of 19.23 um. The kit's body resistance (rbulko = 0.002 ng/w) is then 104 Ohm per finger, or 10.4 Ohm for the ten in parallel, against 104 Ohm for the schematic's one device of 10 fingers. The well loss is 6.3% of the budget, and without it the budget's Q would be 16.4, so the finger split accounts for at most half of the higher extracted Q. We have not traced the rest.
- The extraction adds about 29 fF of wiring across each device (28.6 to 29.3 fF between neighbouring stack nodes), from the interdigitated comb of Metal1 and Metal2 strips of its source and drain. The schematic does not have it, which is why the extracted ratio of 2.68 at tt is below the schematic's 3.39. The worst corner (ff_hot) reads 2.58, against the bank's 2.5.

| cell, corner | C_on (fF) | C_off (fF) | ratio | Q ON | Q OFF |
|---|---|---|---|---|---|
| schematic, tt | 183.6 | 54.2 | 3.39 | 15.25 | 18.67 |
| extracted, tt | 195.7 | 73.0 | 2.68 | 17.41 | 38.73 |
| extracted, ss_cold | 211.6 | 75.7 | 2.80 | 19.37 | 53.43 |
| extracted, ss_hot | 211.4 | 76.2 | 2.77 | 13.02 | 41.46 |
| extracted, ff_cold | 178.8 | 69.0 | 2.59 | 23.23 | 33.59 |
| extracted, ff_hot | 179.1 | 69.5 | 2.58 | 16.00 | 25.93 |

## Commands

Run from the repository root.

| figures | command |
|---|---|
| netlist and wells include of the cell | `.venv/bin/python -m yancap build designs/dtc8.toml --out build` |
| device paths and C_gg | `.venv/bin/python -m yancap.analysis.cell_sim device --run build/sim/switch_device` |
| c_on_ff, c_off_ff, ratio, q_on, q_off on the schematic | `.venv/bin/python -m yancap.analysis.cell_sim cv --netlist build/netlist/dtc_cell_32.spice --wells build/pex/dtc_cell_32.wells.spice --run build/sim/cell_cv` |
| tau_ns, settle_ns on the schematic | `.venv/bin/python -m yancap.analysis.cell_sim settle --netlist build/netlist/dtc_cell_32.spice --wells build/pex/dtc_cell_32.wells.spice --run build/sim/cell_settle` |
| both budgets, the Q of each loss alone, the loss shares and the comparison | `.venv/bin/python -m yancap.analysis.budget` |
| time constant and Q at the wcs sheet | `.venv/bin/python -m yancap.analysis.budget --sheet-ohms 1700` |
| time constant and Q at the wcs sheet at -40 C | `.venv/bin/python -m yancap.analysis.budget --sheet-ohms 1962` |
| the extracted cell at five corners (`cell_cv` lines of `build/study/a21_w192_cu320/figures.txt`) and its netlist | `bash benches/study.sh designs/study/a21_w192_cu320.toml` |
| resistor values, junction capacitances, node swings, Re(Y), the resistor load at A and the parts of C2 and S | `design_cells`, `on_ladder`, `on_solution` and `settle_tau` of `yancap/analysis/budget.py` on `designs/dtc8.toml` and the device report, since the budget prints only its totals |
| wiring across each device | the `Cw` capacitors between n0 and n1, n1 and n2, n2 and n3, n3 and n4 of the extracted netlist, summed per pair |
| the tests | `.venv/bin/python -m pytest -q tests/test_budget.py tests/test_cell_sim.py` |

The runs write their reports to `build/sim/switch_device`, `build/sim/cell_cv` and `build/sim/cell_settle`, each with one ngspice thread in its own folder. The extracted netlist is `build/study/a21_w192_cu320/signoff/netlists/dtc_cell_32.spice`.
