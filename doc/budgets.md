# Unit cell budgets

The Q of the bank and its settling time are both set by the bias network of the unit cell, and they pull the resistor values in opposite directions. We keep a budget for each in `yancap/analysis/budget.py`, built from the compiler's own objects for the cell, the kit's models of rppd, rhigh and isolbox, and the figures of one switch device from `benches/switch_device.sp`. Each budget is held to a simulation of `dtc_cell_32` on its schematic with the wells include at tt, by `tests/test_budget.py`.

The cell is the current design of `designs/dtc8.toml`. It has two C_U of 400 fF and four sg13_hv_nmos of 250 um in 10 fingers, with coupling capacitors of 220, 135, 85 and 50 fF from M1 to M4. The 17 bias resistors are rhigh of 100 kOhm, 0.5 um wide, with seven segments of 3.815 um and 6 bends.

The kit's resistor models add their width correction twice, once in the subcircuit and once more as xw in r3_cmc. That is +0.006 um for rppd and -0.04 um for rhigh, so a 0.5 um rhigh is 0.42 um wide in r3_cmc. The compiler now sizes the resistors for this, and each one is 100.0 kOhm in the kit model (99.95 kOhm with its contacts).

## Q in the ON state

The budget is the admittance at A with B grounded, Q = Im(Y)/Re(Y) at 2 GHz, of this network:

- A, then C_U, then the stack node n0.
- For each device, half of its share of R_on, then its channel node, then the other half, then the next stack node. R_on is 4 x 1.38 kOhm um / 250 um = 22.08 Ohm.
- From n4, C_U to B at ground.
- Every stack node carries its R_SD to the SD line.
- Every channel node carries a gate path (44.0 Ohm in series with 590 fF) to the gate, which carries its R_G to G, and a body path (100.6 Ohm in series with 192.6 fF) to the body. The body carries R_B to VSS and the p-well junction (200.4 fF at 3.3 V) to the ring, and the ring carries the NBL junction (39.4 fF) and R_NW to VDDH.
- Each bias resistor is the kit's lumped rhigh, with its far end on an AC-grounded line. It is 160 Ohm of contact, 1.51 fF to the substrate, 99.63 kOhm, 1.51 fF and 160 Ohm, and at 2 GHz it loads its node like 99.4 kOhm in parallel with 1.51 fF.
- The coupling capacitors across the ON devices are left out. The largest (220 fF at M1) is 362 Ohm at 2 GHz against 5.5 Ohm of channel, so it carries under 2% of the current of its device and changes the loss by well under 0.1%.

The gate and body paths are the kit model's own, measured on one device at the ON bias with the other three terminals moving together. The body path is the well loss, since its current flows through the kit's body resistance into the isolated p-well. The network is solved as a ladder from B up to A, and the power of every element for 1 V at A gives the share of each loss (`on_solution`).

A resistor whose node swings by v against its line adds |v|^2 Re(Y_R) at A, which gives the plan's 13/(4R) for 13 ideal resistors at v = 1/2. In the ladder of this cell the gate and body paths and the wells load the stack, so it swings by 0.43 of A. The gates follow it, while the bodies swing by 0.36 and the rings by 0.30 behind the body paths and the well junctions. The 17 resistors then add 25.5 uS at A, where 1/(4R) for each of them would give 42.5 uS.

The gate paths carry almost none of the loss. Each gate is loaded only by its rhigh (100 kOhm and a 1.51 fF end), so it follows the channel and very little current flows in the gate path.

| loss | share of Re(Y) | Q if it were the only loss |
|---|---|---|
| R_on of the stack | 79.5% | 20.5 |
| body paths (well loss) | 6.0% | 273 |
| R_SD, 5 | 5.3% | 309 |
| R_G, 4 | 4.2% | 389 |
| R_B, 4 | 3.0% | 545 |
| R_NW, 4 | 2.1% | 791 |
| gate paths | 0.01% | 1.93e5 |

Each share is q_on_budget over the matching q_alone_* in the output of the budget. The powers from `on_solution` give the same shares to one decimal, and they add up to Re(Y) of 175.8 uS.

| figure | budget | simulation | difference |
|---|---|---|---|
| C at 2 GHz, ON | 227.9 fF | 227.7 fF | |
| Q at 2 GHz, ON | 16.28 | 16.19 | +0.6% |

The test holds the budget to the simulation within 10%.

## Settling of the G and SD lines

When a cell turns on, G rises from 1.2 to 3.3 V and SD falls from 2.4 to 0 V, and the gate charge flows in through R_G while the channel's charge flows out through R_SD. The budget lumps all gates into one node fed by the four R_G in parallel (a = R_G/4), and all stack nodes into another fed by the five R_SD in parallel (b = R_SD/5). Between them is the gate capacitance C1 = 4 C_gg, the gates see Cg to ground (the R_G ends), and the stack sees C2 to ground. The time constant is the slower root of

tau^2 - S tau + P = 0, with S = a (C1 + Cg) + b (C1 + C2) and P = a b (C1 Cg + C1 C2 + Cg C2).

- C_gg is 588.7 fF per device, the kit's cgg with both overlaps at the ON bias.
- Cg is 6.1 fF, the ends of the four R_G.
- C2 is 1556 fF. It holds both C_U (800 fF), the body coupling of the four devices (4 x 187.1 fF) and the five R_SD ends (7.6 fF). The bodies return through R_B with 100 kOhm against 187.1 fF of body coupling and 200.4 fF of p-well junction, which is 39 ns and a third of the cell's time constant, so we count their coupling as capacitance to ground.
- With R_SD = 0 the budget is R_G C_gg, which gives the plan's 73 ns for 0.73 pF behind 100 kOhm.

For this cell R_G C_gg alone is 58.8 ns, and the shared charge takes it to 122.1 ns. The stack side holds the larger part of S (78.2 ns against 59.0 ns), because the channel charge and both C_U drain through R_SD.

The bench `benches/cell_settle.sp` steps G and SD together in 1 ns, with A and B at DC 0. It takes Vgs of each device against its final value, and the time constant from the crossings of 10% and 1% of the swing (4.5 V) over ln 10. The runner reports the slowest device.

| figure | budget | simulation | difference |
|---|---|---|---|
| time constant, tt | 122.1 ns | 122.7 ns | -0.5% |
| time constant, wcs sheet (1700 Ohm/sq) | 152.5 ns | not run | |
| time constant, wcs sheet at -40 C (1962 Ohm/sq) | 175.9 ns | not run | |
| Vgs within 1/255 of its swing, tt | | 621 ns | |

The test holds the budget to the simulation within 20%.

The kit's wcs corner gives rhigh a sheet of 1700 Ohm/sq at 27 C. With the tc1 of rhigh (-2300 ppm/K), 67 K lower at -40 C, the sheet becomes 1700 x (1 + 2300e-6 x 67) = 1962 Ohm/sq. The tc2 of 2.1 ppm/K^2 would add another 0.8%, and this figure leaves it out. Both wcs runs change only the sheet resistance and keep the device figures of tt. They give Q of 16.76 and 17.03, since the resistor losses fall as the resistance rises.

## What this means for the bank

- With 100 kOhm of rhigh everywhere, `dtc_cell_32` has Q of 16.3 at tt in the budget and 16.2 on the schematic, against the bank's limit of 12. R_on and the well loss make up 85.5% of the loss, and the 17 bias resistors 14.5%, in the kit's lumped model.
- The second review found that a bias resistor is an RC line at 2 GHz. Spread along a 100 kOhm rhigh, the kit's 3.0 fF of body capacitance gives omega R C of 3.8. As a line (Y = (gamma/R) coth gamma, gamma^2 = j omega R C) with its 160 Ohm contacts at both ends, it loads its node like 77.8 kOhm at 2 GHz, against 99.4 kOhm in the lumped model. The resistor share would then be about 1.28 times larger and Q near 15.7, before the swing changes with the smaller end capacitance. The cv bench keeps the kit model until the RC sections are in the netlist.
- The settling fits the 1 us limit, which holds 5.5 time constants for 1 LSB in 255. At tt the budget's time constant of 122 ns gives 672 ns, and the simulated Vgs comes within 1/255 in 621 ns. At the wcs sheet at -40 C the budget gives 176 ns and 968 ns, which leaves 32 ns for the driver and the SD_OFF source.
- Lowering R_SD buys more time than lowering R_G, and costs the most Q, because the SD resistors are the largest of the resistor losses. R_B and R_NW do not enter the time constant.
- The sign-off tool's extraction of the chosen point (the same description as `designs/dtc8.toml`) gives the figures in the table below. At tt it reads Q of 18.24, against 16.19 on the schematic.
- Magic writes each finger as its own device with ng = 1, and the extracted netlist holds 40 sg13_hv_nmos of 25 um. The kit's body resistance (rbulko = 0.002 ng/w) is then 80 Ohm per finger, or 8 Ohm for the ten in parallel, against 80 Ohm for the schematic's one device of 10 fingers. The well loss is 6.0% of the budget, and without it the budget's Q would be 17.3, so the finger split accounts for at most half of the higher extracted Q. We have not traced the rest.
- The extraction adds about 37 fF of wiring across each device (36.7 to 37.6 fF between neighbouring stack nodes), from the interdigitated comb of Metal1 and Metal2 strips of its source and drain. The schematic does not have it, which is why the extracted ratio of 2.72 at tt is below the schematic's 3.40. The worst corner (ff_hot) reads 2.61, against the bank's 2.5.

| cell, corner | C_on (fF) | C_off (fF) | ratio | Q ON | Q OFF |
|---|---|---|---|---|---|
| schematic, tt | 227.7 | 67.0 | 3.40 | 16.19 | 21.41 |
| extracted, tt | 241.5 | 88.8 | 2.72 | 18.24 | 43.61 |
| extracted, ss_cold | 261.2 | 92.1 | 2.84 | 20.20 | 60.08 |
| extracted, ss_hot | 261.0 | 92.7 | 2.81 | 13.56 | 46.69 |
| extracted, ff_cold | 220.4 | 83.9 | 2.63 | 24.57 | 37.71 |
| extracted, ff_hot | 220.7 | 84.5 | 2.61 | 16.89 | 29.14 |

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
| the extracted cell at five corners (`cell_cv` lines of `build/study/a17_chosen/figures.txt`) and its netlist | `bash benches/study.sh designs/study/a17_chosen.toml` |
| the tests | `.venv/bin/python -m pytest -q tests/test_budget.py tests/test_cell_sim.py` |

The runs write their reports to `build/sim/switch_device`, `build/sim/cell_cv` and `build/sim/cell_settle`, each with one ngspice thread in its own folder. The extracted netlist is `build/study/a17_chosen/signoff/netlists/dtc_cell_32.spice`.
