# Unit cell budgets

The Q of the bank and its settling time are both set by the bias network of the unit cell, and they pull the resistor values in opposite directions. We keep a budget for each in `yancap/analysis/budget.py`, built from the compiler's own objects for the cell, the kit's models of rppd, rhigh and isolbox, and the figures of one switch device from `benches/switch_device.sp`. `tests/test_budget.py` holds both budgets to simulations of `dtc_cell_32` at tt on its schematic with the wells include. It also extracts the cell of its own build with wire resistance, restores the resistor bodies as `make` does for the saved extraction, and holds the Q budget with the comb of that extraction to its cv run within 10%. At the chosen point (C_U of 262 fF) this gives 14.41 against 15.46 (-6.8%).

The cell is the design of `designs/dtc8.toml` before the margin study (Bias and well study of the unit cell, Margin for the bank), and the figures below are of it. It has two C_U of 320 fF and four sg13_hv_nmos of 192.3 um in 10 fingers, with coupling capacitors of 169.2, 103.8, 65.4 and 38.5 fF from M1 to M4. The 17 bias resistors are rhigh of 100 kOhm, 0.5 um wide, each drawn as a chain of ten straight segments of 2.99 um (b = 0), every segment a device of its own (Switch column, section Bias resistor chains).

The kit's resistor models add their width correction twice, once in the subcircuit and once more as xw in r3_cmc. That is +0.006 um for rppd and -0.04 um for rhigh, so a 0.5 um rhigh is 0.42 um wide in r3_cmc. The compiler sizes the segments for this, and each one is 10.002 kOhm in the kit model, 9.682 kOhm of body and 160 Ohm of contact at each end. A chain is 100.02 kOhm.

## Q in the ON state

The budget is the admittance at A with B grounded, Q = Im(Y)/Re(Y) at 2 GHz, of this network:

- A, then C_U, then the stack node n0.
- For each device, half of its share of R_on, then its channel node, then the other half, then the next stack node. R_on is 4 x 1.38 kOhm um / 192.3 um = 28.71 Ohm.
- From n4, C_U to B at ground.
- Every stack node carries its R_SD to the SD line.
- Every channel node carries a gate path (42.0 Ohm in series with 454.0 fF) to the gate, which carries its R_G to G, and a body path (130.7 Ohm in series with 148.2 fF) to the body. The body carries R_B to VSS and the p-well junction (158.8 fF at 3.3 V) to the ring, and the ring carries the NBL junction (33.9 fF) and R_NW to VDDH.
- Each bias resistor is its chain (`Chain`), ten of the kit's lumped rhigh in series with the far end on an AC-grounded line. A segment is 160 Ohm of contact, 0.195 fF to the substrate, 9.682 kOhm, 0.195 fF and 160 Ohm. At 2 GHz the chain loads its node like 69.91 kOhm in parallel with 1.15 fF, and ngspice gives the same 69.91 kOhm for the ten kit devices.
- The coupling capacitors across the ON devices are left out. The largest (169.2 fF at M1) is 470 Ohm at 2 GHz against 7.2 Ohm of channel, so it carries under 2% of the current of its device and changes the loss by well under 0.1%.

The gate and body paths are the kit model's own, measured on one device at the ON bias with the other three terminals moving together. The body path is the well loss, since its current flows through the kit's body resistance into the isolated p-well. The network is solved as a ladder from B up to A, and the power of every element for 1 V at A gives the share of each loss (`on_solution`).

A resistor whose node swings by v against its line adds |v|^2 Re(Y_R) at A, which gives the plan's 13/(4R) for 13 ideal resistors at v = 1/2. In the ladder of this cell the gate and body paths and the wells load the stack, so it swings by 0.43 of A (0.426 to 0.431). The gates follow it, while the bodies swing by 0.35 and the rings by 0.29 behind the body paths and the well junctions. The 17 chains then add 35.5 uS at A. For each of them 1/(4R) of 100.02 kOhm would give 42.5 uS in all, and 1/(4 x 69.91 kOhm) would give 60.8 uS. The AC solution of `benches/cv_network.sp` at 1.95 GHz gives the same swings within 0.001 (the ON table of the 4 dBm quasi-static run of `doc/im3.md`, with the nodes rebuilt as that note describes).

The gate paths carry almost none of the loss. Each gate is loaded only by its chain (69.91 kOhm and 1.15 fF at 2 GHz), so it follows the channel and very little current flows in the gate path.

| loss | share of Re(Y) | Q if it were the only loss |
|---|---|---|
| R_on of the stack | 72.2% | 19.7 |
| R_SD, 5 | 8.1% | 176 |
| R_G, 4 | 6.4% | 222 |
| body paths (well loss) | 5.8% | 248 |
| R_B, 4 | 4.5% | 320 |
| R_NW, 4 | 3.0% | 476 |
| gate paths | 0.01% | 1.83e5 |

Each share is q_on_budget over the matching q_alone_* in the output of the budget. The powers from `on_solution` give the same shares to one decimal, and they add up to Re(Y) of 161.2 uS.

| figure | budget | simulation | difference |
|---|---|---|---|
| C at 2 GHz, ON | 182.9 fF | 182.7 fF | |
| Q at 2 GHz, ON | 14.26 | 14.18 | +0.5% |

The test holds the budget to the simulation within 10%.

## Settling of the G and SD lines

When a cell turns on, G rises from 1.2 to 3.3 V and SD falls from 2.4 to 0 V, and the gate charge flows in through R_G while the channel's charge flows out through R_SD. The budget lumps all gates into one node fed by the four R_G in parallel (a = R_G/4), and all stack nodes into another fed by the five R_SD in parallel (b = R_SD/5). Between them is the gate capacitance C1 = 4 C_gg, the gates see Cg to ground (half of each R_G chain), and the stack sees C2 to ground. The time constant is the slower root of

tau^2 - S tau + P = 0, with S = a (C1 + Cg) + b (C1 + C2) and P = a b (C1 Cg + C1 C2 + Cg C2).

- C_gg is 452.7 fF per device, the kit's cgg with both overlaps at the ON bias.
- Cg is 7.8 fF, half the capacitance of each of the four R_G chains (4 x 1.95 fF).
- C2 is 1225 fF. It holds both C_U (640 fF), the body coupling of the four devices (4 x 143.7 fF) and half of each of the five R_SD chains (9.8 fF). The bodies return through R_B with 100 kOhm against 143.7 fF of body coupling and 158.8 fF of p-well junction, which is 30 ns and a third of the cell's time constant, so we count their coupling as capacitance to ground.
- With R_SD = 0 the budget is R_G C_gg, which gives the plan's 73 ns for 0.73 pF behind 100 kOhm.

For this cell R_G C_gg alone is 45.3 ns, and the shared charge takes it to 94.3 ns. The stack side holds the larger part of S (60.7 ns against 45.5 ns), because the channel charge and both C_U drain through R_SD.

The bench `benches/cell_settle.sp` steps G and SD together in 1 ns, with A and B at DC 0. It takes Vgs of each device against its final value, and the time constant from the crossings of 10% and 1% of the swing (4.5 V) over ln 10. The runner reports the slowest device.

| figure | budget | simulation | difference |
|---|---|---|---|
| time constant, tt | 94.3 ns | 94.7 ns | -0.5% |
| time constant, wcs sheet (1700 Ohm/sq) | 117.1 ns | not run | |
| time constant, wcs sheet at -40 C (1962 Ohm/sq) | 134.7 ns | not run | |
| Vgs within 1/255 of its swing, tt | | 480 ns | |

The test holds the budget to the simulation within 20%.

The kit's wcs corner gives rhigh a sheet of 1700 Ohm/sq at 27 C. With the tc1 of rhigh (-2300 ppm/K), 67 K lower at -40 C, the sheet becomes 1700 x (1 + 2300e-6 x 67) = 1962 Ohm/sq. The tc2 of 2.1 ppm/K^2 would add another 0.8%, and this figure leaves it out. Both wcs runs change only the sheet resistance and keep the device figures of tt. They give Q of 14.55 and 14.71, since the resistor losses fall as the resistance rises.

## Budget of the extracted cell

`make sim` also runs the cv and settle benches on the saved rc extraction with its spread wells include, and the budget against them with `--extracted`, which adds the source and drain comb of that extraction (8.56 Ohm over the stack) in series with the channels. The budget gives Q of 11.73 against 12.34 simulated (-5.0%) and a time constant of 94.3 ns against 94.5 ns (-0.2%), within both tolerances. The last step of `make sim` prints both comparisons and then fails if either figure lies past its tolerance. With the hand figure of the comb (5.67 Ohm) it gives Q of 12.47.

The budget takes the body paths of the schematic's one device of 10 fingers. Magic writes each finger as its own device with ng = 1, so the extraction holds 40 sg13_hv_nmos of 19.23 um, and the kit's body resistance (rbulko = 0.002 ng/w) is then 104 Ohm per finger, or 10.4 Ohm for the ten in parallel, against 104 Ohm for one device of 10 fingers. Without its body paths the budget would give 12.31, so the finger split can account for most of the 5% by which it reads low. We have not run the device bench on one finger to confirm it. Losses of the extracted unit cell gives the loss shares of the extracted cell and the extractions it was compared with.

## What this means for the bank

- With a 100 kOhm chain of rhigh everywhere, `dtc_cell_32` has Q of 14.3 at tt in the budget and 14.2 on the schematic, against the bank's limit of 12. R_on and the well loss make up 78.0% of the loss, and the 17 chains 22.0%.
- The second review found that a bias resistor is an RC line at 2 GHz, which the kit's lumped model of one serpentine hides. With every resistor drawn as a chain of ten segments, the netlist holds the line, and a chain loads its node like 69.91 kOhm at 2 GHz where the serpentine of 3.815 um with 6 bends loaded it like 99.38 kOhm. The serpentine cell (commit 03d8a4b) gives Q of 15.25 on the schematic and 15.34 in the budget, so the chains cost 7% of Q there.
- The settling fits the 1 us limit, which holds 5.5 time constants for 1 LSB in 255. At tt the budget's time constant of 94.3 ns gives 519 ns, and the simulated Vgs comes within 1/255 in 480 ns. At the wcs sheet at -40 C the budget gives 134.7 ns and 741 ns, which leaves 259 ns for the driver and the SD_OFF source.
- Lowering R_SD buys more time than lowering R_G, and costs the most Q, because the SD resistors are the largest of the resistor losses. R_B and R_NW do not enter the time constant.
- The extraction adds 28.6 to 29.3 fF of wiring between neighbouring stack nodes, from the interdigitated comb of Metal1 and Metal2 strips of the source and drain of each device. The schematic does not have it, which is why the extracted ratio at tt is 2.72 against the schematic's 3.43. Bias and well study of the unit cell gives the extracted cell at five corners.

## Commands

Run from the repository root.

| figures | command |
|---|---|
| netlist and wells include of the cell | `.venv/bin/python -m yancap build designs/dtc8.toml --out build` |
| the saved rc extraction with the resistor bodies (`build/pex/extracted/dtc_cell_32.spice`, a copy of Magic's in `build/pex/magic`) and its spread wells include (`build/pex/dtc_cell_32.rc_wells.spice`) | `make build` |
| device paths and C_gg | `.venv/bin/python -m yancap.analysis.cell_sim device --design designs/dtc8.toml --run build/sim/switch_device` |
| c_on_ff, c_off_ff, ratio, q_on, q_off on the schematic | `.venv/bin/python -m yancap.analysis.cell_sim cv --netlist build/netlist/dtc_cell_32.spice --wells build/pex/dtc_cell_32.wells.spice --run build/sim/cell_cv` |
| tau_ns, settle_ns on the schematic | `.venv/bin/python -m yancap.analysis.cell_sim settle --netlist build/netlist/dtc_cell_32.spice --wells build/pex/dtc_cell_32.wells.spice --run build/sim/cell_settle` |
| both budgets, the Q of each loss alone, the loss shares and the comparison | `.venv/bin/python -m yancap.analysis.budget` |
| time constant and Q at the wcs sheet | `.venv/bin/python -m yancap.analysis.budget --sheet-ohms 1700` |
| time constant and Q at the wcs sheet at -40 C | `.venv/bin/python -m yancap.analysis.budget --sheet-ohms 1962` |
| q_on and the ratio of the extracted cell | `.venv/bin/python -m yancap.analysis.cell_sim cv --netlist build/pex/extracted/dtc_cell_32.spice --wells build/pex/dtc_cell_32.rc_wells.spice --run build/sim/cell_cv_rc` |
| tau_ns of the extracted cell | `.venv/bin/python -m yancap.analysis.cell_sim settle --netlist build/pex/extracted/dtc_cell_32.spice --wells build/pex/dtc_cell_32.rc_wells.spice --run build/sim/cell_settle_rc` |
| the budget of the extracted cell (`comb_extracted_ohm`, `comb_hand_ohm`, `q_on_budget_hand_comb`) | `.venv/bin/python -m yancap.analysis.budget --cv build/sim/cell_cv_rc/report.txt --settle build/sim/cell_settle_rc/report.txt --extracted build/pex/extracted/dtc_cell_32.spice` |
| load of a chain and of the serpentine at 2 GHz in ngspice (`case1_cell_chain_rp_kohm`, `case1_cell_single_rp_kohm`) | `bash benches/studies/run.sh` |
| swings on the AC solution | `.venv/bin/python -m yancap.analysis.cv_poly --run build/sim/cv_poly --twotone-off build/sim/twotone_off/report.txt --twotone-on build/sim/twotone_on/report.txt`, the drive 1 row at 1.95 GHz of `network/cv_network_on.txt` |
| Q of the serpentine cell | the build, device, cv, settle and budget commands above, run in a tree of commit 03d8a4b (`git archive 03d8a4b`) |
| segment values, the chain's load, junction capacitances, node swings, Re(Y), the chains' load at A, the parts of C2 and S and the budget without body paths | `design_cells`, `Chain.admittance`, `on_ladder`, `on_solution` and `settle_tau` of `yancap/analysis/budget.py` in the short python call below, since the budget prints only its totals |
| wiring between stack nodes | the `Cw` capacitors between the pieces of n0 and n1, n1 and n2, n2 and n3, n3 and n4 of the saved extraction, summed per pair |
| the tests | `.venv/bin/python -m pytest -q tests/test_budget.py tests/test_cell_sim.py` |

```python
from yancap import description, drawn
from yancap.analysis import budget
from yancap.analysis.ngspice import read_report

design = description.load("designs/dtc8.toml")
device = read_report("build/sim/switch_device/report.txt", budget.DEVICE_FIGURES)
values = drawn.load("build/netlist/dtc_cell_32.drawn.json")
on, settle = budget.design_cells(values, device, design["bias"]["vddh"])
admittance, losses = budget.on_solution(on)
```

The node swings are the voltages of the `on_ladder` steps from A down, walked as `on_solution` walks them, and the budget of the extracted cell passes `comb_ohms` from `budget.stack_combs` to `design_cells`. The runs write their reports to `build/sim/switch_device`, `build/sim/cell_cv`, `build/sim/cell_settle`, `build/sim/cell_cv_rc` and `build/sim/cell_settle_rc`, each with one ngspice thread in its own folder.
