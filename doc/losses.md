# Losses of the extracted unit cell

The Q of `dtc_cell_32` in the ON state is judged on its extraction with wire resistance (`parasitics = "rc"` in `signoff/dtc8.toml`), so that the source and drain comb, the MIM plates, the routing and the lateral p-well all enter the figure. Three changes make that extraction honest about the loss, and this note records what each did and how the extracted resistance was checked against the drawn metal.

- Every bias resistor (R_G, R_SD, R_B, R_NW) is drawn as a chain of ten 10 kOhm rhigh segments, each its own device (Switch column, section Bias resistor chains), so the extraction holds the RC line that a single device hides.
- Each p-well-to-NBL junction is spread over the body pieces under the fingers, in proportion to the p-well area above each, instead of hanging whole on the body tap (README, section Wells and extraction).
- The extraction is saved by `make`, and the benches run on that saved netlist, because Magic names the pieces of an rc net afresh on every run.

## What each change did

All figures are at tt, from `cell_cv` and `stress_cell` of `signoff/dtc8.toml` through `signoff sim --corner tt` on the extracted cell.

| extraction and wells | C_on (fF) | Q ON | C_off (fF) | Q OFF | ratio | forward (V) |
|---|---|---|---|---|---|---|
| no wire resistance, one 100 kOhm serpentine per resistor, lumped wells | 195.7 | 17.4 | 73.0 | 38.7 | 2.68 | +0.01 |
| rc, serpentines, lumped wells | 193.4 | 10.74 | 71.65 | 14.93 | 2.70 | +0.34 |
| rc, serpentines, spread wells | 194.4 | 12.63 | 72.30 | 30.21 | 2.69 | +0.19 |
| rc, chains, spread wells, whole straps, C_U 320 fF (attempt a21) | 193.1 | 12.34 | 70.88 | 26.19 | 2.72 | +0.15 |

- The first row is the cell before these changes (Bias and well study of the unit cell, attempt a21).
- The second and third rows are builds of the cell with serpentine resistors, at commit 03d8a4b, extracted with `parasitics = "rc"`, once with the lumped wells include and once with the spread one. The spread row was also run with every share of each well on the tap, and it then gave the lumped row's figures exactly.
- The last row is `bash benches/study.sh designs/dtc8.toml`, the five-corner run of Bias and well study of the unit cell.

Wire resistance alone took Q ON from 17.4 to 10.7 and put the S/D-to-body junction of M1 0.34 V into forward bias, over the own limit of 0.3 V. Most of that was the lumped well junction, whose current had to cross up to 1.4 kOhm of p-well to reach the tap. Spread under the fingers, it gave back Q ON of 12.6 and halved the OFF loss, and the forward bias fell to 0.19 V. The chains then took Q ON from 12.6 to 12.3 and Q OFF from 30 to 26, because each resistor now loads its node like 70 kOhm at 2 GHz where one device loaded it like 99.4 kOhm (second review, case 1). The ratio hardly moved.

The stress bench reads each junction between labelled nodes (`body1`, `n0`), which in the rc netlist sit at the body tap and at the bar, not at the device terminals. A one-off run that measured every finger's body piece against its own source and drain pieces gave a worst forward bias of 0.087 V where the bench gives 0.19 V (spread wells, serpentines), so the bench figure is the pessimistic one. That run is not part of the project.

## Budget against the extraction

This section holds the cell with whole straps and C_U of 320 fF (attempt a21), before the straps were halved; the budget at the new point is in Half straps, below. `python -m yancap.analysis.budget --extracted build/pex/extracted/dtc_cell_32.spice`, run by `make sim` on the extracted cell at tt, models each bias resistor as its chain of kit segments and adds the comb resistance of the same extraction in series with the channels. It gives Q ON of 11.73 against 12.34 simulated (-5.0%, within the budget's 10%) and a gate time constant of 94.3 ns against 94.5 ns. The chain model loads its node like 69.91 kOhm at 2 GHz, and ngspice gives 69.91 kOhm for the same ten kit segments (`case1_cell_chain_rp_kohm` of `bash benches/studies/run.sh`, held to the model by `tests/test_studies.py`).

The share of Re(Y) that each loss takes, from the same run:

| loss | share of Re(Y) at tt |
|---|---|
| R_on of the channels | 59.4% |
| source and drain comb, as extracted | 17.7% |
| source-drain resistors | 6.7% |
| gate resistors | 5.3% |
| body paths inside the devices | 4.7% |
| body resistors | 3.7% |
| ring resistors | 2.5% |
| gate paths inside the devices | 0.0% |

The bias resistors take 18.2% together. The budget reads 5% low, so it holds more loss than the extraction, even though it leaves out the MIM plates, the C_U feeds and the routing outside the comb. Its body paths are those of one 10-finger device of the kit model, while the extraction holds 40 one-finger devices, whose body resistance in parallel is a tenth of it. With the body paths removed the budget gives 12.31 (Unit cell budgets), so that split can account for most of the gap, which a one-finger run has not confirmed.

With the hand figure of the comb in place of the extracted one (5.67 against 8.56 Ohm over the stack, next section) the same budget gave Q ON of 12.47 at tt. The extracted comb was the tool's, and the hand figure stood in for silicon.


## Source and drain comb
This section describes the comb as it was drawn until the straps were halved (next section). Each sg13_hv_nmos of
dtc_cell_32 had ten fingers of 19.23 um. Its eleven source and drain strips are Metal1
(0.23 um) over the 56 contacts of each strip, a column of 47 Via1 cuts, and Metal2 (0.29 um) that runs on
0.90 um past the finger to a 2 um Metal2 bar. Drain strips rise to the top bar and source strips fall to the bottom
bar, so one side of M1 has 5 strips (n0) and the other 6 (n1). The body is one p+ tap at the left of the isolated
p-well, 21.28 um tall.

We compare the rc extraction of signoff with hand figures from the drawn geometry and the kit's sheet and cut
resistances. `yancap/analysis/comb.py` does both and prints the ratio.

### Definitions

- Extracted comb: nodal analysis of the extracted resistor network of the net, from the labelled piece (n0, n1)
  to the source or drain pieces of the device's ten fingers tied together.
- Hand comb: the power-equivalent series resistance when the device current enters every finger evenly along its
  width. This is the value a lumped resistor must have to dissipate what the comb dissipates, and the extracted
  figure is the same quantity for the network Magic drew.
- Extracted body: body label to the bulk pieces tied (the nearest finger, since the pieces form a chain), and to
  the farthest finger's piece alone. Hand body: p-well sheet from the tap's inner edge to each channel centre.

### Kit values

| quantity | value | file |
| --- | --- | --- |
| Metal1 | 0.110 Ohm/sq | libs.tech/parasitics/itf/sg13g2_typ.itf, RPSQ; process spec RSMET1 |
| Metal2 | 0.088 Ohm/sq | same, RPSQ; process spec RSMET2 |
| contact to Activ | 17 Ohm per cut | same, ContIntActiv RPV; process spec RCM1NSD (table 2.14) |
| Via1 | 9 Ohm per cut | same, RPV; process spec RVIA1 |
| p-well | 3000 Ohm/sq | libs.tech/magic/ihp-sg13g2-extract.tech, 3000000 mOhm/sq; layout rules nmosi note 4 |

The module reads these from the two kit files at run time.

### Hand calculation, one strip

Per um, Metal1 is 0.110/0.23 = 0.4783 Ohm and Metal2 0.088/0.29 = 0.3034 Ohm. The vias give
g = 47/(9 x 19.23) = 0.2716 S per um, so Metal1 hands its current to Metal2 within 1/k = 2.17 um, with
k = sqrt((0.4783 + 0.3034) g).

| part | Ohm |
| --- | --- |
| 56 contacts, equal shares, 17/56 | 0.3036 |
| Metal1 parallel Metal2 over 19.23 um, a third | 1.1900 |
| hand-over where Metal1 ends, r2^2 (L coth kL - 1/k)/(k L (r1 + r2)) | 0.2268 |
| vias, 9/47 | 0.1915 |
| Metal2 riser, 0.9 um | 0.2731 |
| strip | 2.1850 |

A fine two-line network of the strip solved by the module's nodal solver gives 2.18499 Ohm (test
`test_strip_figure_against_network`).

The side adds the bar: 0.088 x 6.18/2 = 0.2719 Ohm to the nearest n0 strip, 0.0730 Ohm between strips times
(1 + 4 + 9 + 16)/25 for equal shares, and the strips in parallel. For n0 of M1 this is
0.2719 + 0.0876 + 2.1850/5 = 0.797 Ohm.

### Results

From `python -m yancap.analysis.comb --device N` on the extraction below:

| device | figure | net | extracted (Ohm) | hand (Ohm) | ratio | Magic's picture (Ohm) | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | drain comb | n0 | 1.192 | 0.797 | 1.496 | 1.204 | 0.990 |
| M1 | source comb | n1 | 0.947 | 0.622 | 1.523 | 0.962 | 0.985 |
| M2 | drain comb | n1 | 1.037 | 0.711 | 1.458 | 1.051 | 0.986 |
| M2 | source comb | n2 | 1.103 | 0.707 | 1.559 | 1.115 | 0.989 |
| M1 | body, nearest finger | body1 | 379.6 | 353.1 | 1.075 | | |
| M1 | body, farthest finger | body1 | 1433 | 1406 | 1.019 | | |

M3 prints the same figures as M1, and M4 the same as M2. The four body paths are alike. Over the stack, the
extracted combs add up to 8.56 Ohm and the hand combs to 5.67 Ohm.

The comb ratio lies near 1.5 only because the bar, which Magic gets right, dilutes it. Per strip the difference is a
factor of 1.94. In the raw network that Magic wrote before signoff reduced it, every strip of n0 and n1 is one
4.2415 Ohm resistor from the finger's terminal to the bar (4.2359 and 4.2404 Ohm for the two end strips), against
2.185 Ohm by hand.

### Why the extraction is high

Magic's extresist turns a contact or via tile into one node per plane at the tile's centre, with one resistor of
cut resistance over cut count (ResDoContacts in resis/ResMakeRes.c). The kit's CIF input merges Via1 cuts up to
0.22 um apart (grow 0.11 um), so the 47 vias of a strip become one tile, while it merges Cont cuts only up to
0.17 um apart, so the 56 contacts at 0.18 to 0.185 um stay separate. In Magic's network, therefore:

- each contact feeds Metal1 at its own place,
- Metal1 joins Metal2 only at mid-finger, through 9/47 Ohm,
- Metal2 alone carries the current from mid-finger to the bar, 10.5 um (3.19 Ohm), on either side of the device.

The hand figure of this picture (each Metal1 half fed through its 28 contacts and open at the far end, with
sqrt(R C) coth, then the via and the Metal2 run) is 4.2245 Ohm per strip, 0.4% under Magic's 4.2415 Ohm. It matches
the extracted combs to within 1.5% (the last column above). The strip resistance is also the same whether the
terminal lies 1 um (n0) or 20 um (n1) from its bar, as this picture predicts.

We checked the via behaviour on a bare strip, with the same Magic script that signoff runs. A 1 um sg13_hv_nmos
drives 3 um of Metal1 into a 19.23 um Metal1 strip with the 47-cut Via1 array and Metal2 to a bar. Magic gives
14.7779 Ohm. With Metal1 stopped after a single via at the bottom, it gives 21.9405 Ohm. The centre-node picture
predicts the difference as 6.0333 + 0.1915 + 3.1908 - (1.5304 + 9 + 6.0477) = -7.1625 Ohm, and Magic's is
-7.1626 Ohm. Metal1 and Metal2 running in parallel along the strip, through vias spread along it, would give -10.4 Ohm (two-line network of the same strip, solved with `comb.resistance`).

The difference is therefore one of the extraction, not of the layout. It stood in `signoff/pending` as `tool:comb_extraction` while the cell drew whole straps, and the row went with them (Half straps, below).

The body path agrees with the hand figure. Magic uses the full p-well height (21.28 um) across the current and
117.011 Ohm per 0.83 um finger pitch, which is exactly 3000 x 0.83/21.28. It measures from the tap's centre, not its
inner edge, which accounts for the 7.5% on the nearest finger.

### Commands

| figures | command |
|---|---|
| comb and body figures of device N | `.venv/bin/python -m yancap.analysis.comb --netlist build/pex/extracted/dtc_cell_32.spice --device N`, after `make` |
| the tests of the solver, the hand formulas and the limit | `.venv/bin/python -m pytest -q tests/test_comb.py` |

The table above was made on an extraction of the cell with serpentine resistors, which is kept as `tests/fixtures/comb/dtc_cell_32.spice`, and an extraction of the cell with chains and whole straps gave the same figures to four digits, because the chains do not touch the comb. The comb command exits with status 1 while a figure lies beyond the limit, as the source combs do. The 4.2415 Ohm strips were read in the raw network that Magic writes into the extraction's log folder (`cells/dtc_cell_32/rc/flat.spice`), whose piece names differ from run to run. The bare-strip check used a script and layouts under `build/` that are not part of the project, and Magic was run on them as `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc extract.tcl` with signoff's own extraction script.

## Half straps

The cell now draws each strip's Metal2 strap over only the half of the finger next to its own bar (`strap_share = 0.5` in the description), 0.7 um wide (`strap_um`), with Via1 only under it. Metal1 alone carries the far half's current to the strap. Drain straps cover the top half and source straps the bottom half, so the two nets' Metal2 never runs side by side along a finger, which takes most of the Metal2-to-Metal2 capacitance out of C_off, and the strap can be wider than the finger pitch allows for two nets. The strips that meet the bottom bar stop 0.24 um under the gate pad.

`yancap/analysis/comb.py` models the partial strap: the strapped part as before (a third of the coupled lines, the hand-over and the vias), with the far part's current entering it at its end, and Metal1 alone over the far part (`strip_ohms`). `tests/test_comb.py` holds its closed form within 1% of a ladder of 400 + 400 sections solved by the module's nodal solver, for straps of 1, 4.705, 9.465 and 18.89 um. For one strip of dtc8 (9.465 um strapped of 19.23 um, 23 Via1) it gives 1.936 Ohm distributed and 1.991 Ohm as Magic builds it, where the whole strap gave 2.185 and 4.224 Ohm. With the via array over the near half only, Magic's single via node sits a quarter of the finger from the bar, close to where the current really crosses, so the two pictures nearly agree.

From `python -m yancap.analysis.comb --netlist build/pex/extracted/dtc_cell_32.spice --device N` after `make` on `designs/dtc8.toml` at the commit that halved the straps (2f0fc81):

| device | figure | net | extracted (Ohm) | hand (Ohm) | ratio | Magic's picture (Ohm) | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- |
| M1 | drain comb | n0 | 0.6881 | 0.6874 | 1.001 | 0.6983 | 0.985 |
| M1 | source comb | n1 | 0.5578 | 0.5685 | 0.981 | 0.5776 | 0.966 |
| M2 | drain comb | n1 | 0.5997 | 0.6103 | 0.983 | 0.6194 | 0.968 |
| M2 | source comb | n2 | 0.6435 | 0.6456 | 0.997 | 0.6565 | 0.980 |
| M1 | body, nearest finger | body1 | 191.5 | 164.8 | 1.162 | | |
| M1 | body, farthest finger | body1 | 1257 | 1230 | 1.022 | | |

M3 prints the figures of M1 and M4 those of M2. Over the stack the extracted combs add up to 4.978 Ohm and the hand combs to 5.024 Ohm (`comb_extracted_ohm` and `comb_hand_ohm` of the budget in `make sim`), against 8.56 and 5.67 Ohm with whole straps. These figures are of the commit that halved the straps (2f0fc81), before the bars between wells were strapped. The body path is shorter because the tighter well put the tap 1.35 um nearer the device (Bias and well study of the unit cell, Margin for the bank). The command exits 0 on every device.

Metal4 and Metal5 over the bars between wells (Bias and well study of the unit cell, Margin for the bank) take the extracted combs to 4.624 Ohm over the stack, because the current between two devices no longer crosses the gap on Metal2 alone. The hand figure leaves the bars' upper metals out and stays at 5.024 Ohm, 0.92 of which the extraction now reads, still within the limit.

On the saved extraction without the resistor bodies the budget did not agree at the chosen point: it gave Q ON of 14.41 at tt against 16.80 from the extraction, 14.2% low and past its 10%. The extraction with every wire resistor set to 1 mOhm then gave 19.42 at tt against 15.85 for the schematic, a loss that the schematic held and that extraction did not. Most of that gap was the body capacitance of the resistor chains, which the budget counts through the kit's model and that extraction did not (Resistor bodies, below). On the copy with the bodies the extraction gives 15.46 at the same point and the budget agrees, as the next table shows.

The budget against the extraction with the resistor bodies, at the chosen point (C_U 262 fF, C_C 112/15/15/15 fF), from `make sim` on `designs/dtc8.toml`, whose last step exits 0:

| figure at tt | budget | extraction | difference |
|---|---|---|---|
| Q ON | 14.41 | 15.46 | -6.8% |
| gate time constant | 92.94 ns | 93.33 ns | -0.4% |

The share of Re(Y) that each loss takes in that budget (1/Q of each loss alone over 1/Q of the budget):

| loss | share of Re(Y) at tt |
|---|---|
| R_on of the channels | 58.9% |
| source and drain comb, as extracted (4.624 Ohm over the stack) | 9.5% |
| source-drain resistors | 9.4% |
| gate resistors | 7.5% |
| body paths inside the devices | 5.9% |
| body resistors | 5.3% |
| ring resistors | 3.5% |
| gate paths inside the devices | 0.0% |

The bias resistors take 25.7% together, where the chains without the body model took 18.2% at a21. The budget still reads low, so it holds more loss than the extraction, for the reason that Budget against the extraction gives (its body paths are those of one ten-finger device). `tests/test_budget.py` holds the Q figure within 10% on an extraction of its own.

## Resistor bodies

Every bias resistor of the unit cell is a chain of rhigh segments, 2.99 um long and 0.5 um wide and without bends, 170 of them in each RF cell. signoff writes each extracted kit resistor whose two heads carry wire resistance with postsim=1 (`X0 ... VSS rhigh l=2.99u w=0.5u b=0 postsim=1`, all 170 segments of `dtc_cell_32` and of `dtc_switch`). In the kit's rhigh subcircuit that switch shrinks the area a and the perimeter p that each head's capacitance to the bulk takes, and lowers each head's rz by rqrc/w, because an extraction is expected to hold the body. Magic does hold it, but on a node of the body that touches no device, and signoff ties every such node to ground through 1e15 Ohm (`Rfloat0 net_0_45_n15_45 0 1e15`), so in signoff's netlist the body loads nothing. `make` therefore saves Magic's extraction in `build/pex/magic`, and sign-off and the benches run on a copy in `build/pex/extracted` that puts the bodies back.

### Kit model

With b = 0 the subcircuit's leff is l. Each of the two heads takes a = 0.5 (l + lhead) w and p = l + lhead + w, with lhead 0.86 um, at cax 90 aF/um² and cpx 25 aF/um. postsim=1 takes w ax from a, where ax = 175/90 (1 - 1/(1.5 l + 1)) = 1.590 um for l in um, and px = 115/25 = 4.6 um from p, which leaves p below zero and so at zero. `yancap/analysis/body_cap.py` reads these constants and formulas from `resistors_mod.lib` and stops if a formula is not the one it follows.

| postsim | a per head (um²) | p per head (um) | hand (fF) | ngspice AC at 2 GHz (fF) |
|---|---|---|---|---|
| 0 | 0.9625 | 4.35 | 0.39075 | 0.39075 |
| 1 | 0.1675 | 0 | 0.03016 | 0.03016 |

The AC run (`benches/body_cap.sp`) drives both heads of one segment from a source, with the bulk at ground, at `res_typ` of `cornerRES.lib`, and takes C = Im(Y)/ω. The hand figure takes cax and cpx per um² and per um of a and p, and the run confirms those units. postsim=1 takes 0.3606 fF from each segment, 61.3 fF from the 170 segments of the cell.

### Magic

Magic's extraction rules (`ihp-sg13g2-extract.tech`, nominal variant `()`, units microns) give poly 87.433 aF/um² of area and 44.537 aF/um of edge to substrate, and 11.722 aF/um of sidewall between poly shapes. Their poly (`allpoly`) includes the rhigh body type `xres`, which the CIF input rules make from PolyRes under EXTBlock, SalBlock, pSD and nSD. The body Magic sees is therefore the drawn 2.99 by 0.5 um, without the 0.43 um poly heads beyond its ends. Only its two long edges count. The short edges meet the heads, which are poly too, and Magic puts perimeter capacitance only on an edge between poly and a type that is not poly. The rules themselves warn that resistor types give floating capacitors.

| body | hand, from the rules (fF) | Magic, to VSS (fF) | Magic, to other bodies (fF) | segments |
|---|---|---|---|---|
| alone | 0.1307 + 2 x 0.1332 = 0.3970 | | | 0 |
| end of a row, one body 0.3 um away | 0.1307 + 0.1332 + the edge beside the body | 0.3048 to 0.3049 | 0.1252 | 8 |
| inside a row, two bodies 0.3 um away | 0.1307 + 2 x the edge beside a body | 0.2126 | 0.2503 | 102 |
| one body 0.3 um away and more farther off | | 0.2671 to 0.3009 | 0.1474 to 0.1549 | 60 |

The two rows give the same figure for an edge beside a body, 0.3048 - 0.2639 = 0.0409 fF and (0.2126 - 0.1307)/2 = 0.0410 fF. An edge 0.3 um from another body therefore keeps 31% of its fringe to substrate, and Magic couples 0.1252 fF across the gap instead. That both rows fit one figure also confirms that the short edges take nothing. Each floating node couples a further 0.021 to 0.055 fF to other nets (its own heads and nearby wires), which reach VSS only in series with the node's capacitance to VSS.

Magic's rules and the kit model agree on a body alone, 0.397 against 0.391 fF (1.6%). Magic spreads the capacitance along the body and shares part of it with the neighbours, where the model puts all of it at the heads and to the bulk.

### Switches of the kit devices

Only the resistors and the MOS devices have a switch of this kind. We read the subcircuits in `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models` and the device lines of the saved extractions, `build/pex/magic/*.spice`.

| device | file, line of the subcircuit | switch, default | what the switch does | signoff writes |
|---|---|---|---|---|
| sg13_hv_nmos | sg13g2_moshv_mod.lib, 66 | pre_layout=1, rfmode=0 | No line of the subcircuit itself uses pre_layout. The model cards of sg13g2_moshv_parm.lib, which the subcircuit includes, take it. With 0, lov is 10 nm shorter (6.3866e-08 - (1 - pre_layout) 1e-08) and the outer fringe cfrw is 0 instead of 1.2e-16/ng, and dlq does not change. rfmode=1 selects the `_rf` card (pspnqs103va) with gate, bulk, well and junction resistors and NQS, so it chooses a model rather than pre- or post-layout. | pre_layout=0 on each of the 40 one-finger devices of each RF cell, with as, ad, ps and pd, and no rfmode |
| sg13_hv_pmos | sg13g2_moshv_mod.lib, 155 | pre_layout=1, rfmode=0 | The same, with lov 24 nm shorter (3.471e-08 - (1 - pre_layout) 2.4e-08) and dlq 100 nm shorter (3.537e-08 - (1 - pre_layout) 1e-07). cfrw is 0 either way. | nothing, as the project draws none |
| cap_cmim | capacitors_mod.lib, 51 | none | 55 mOhm in series with cmim_core (CJ = cap_carea, CJSW 40 aF/um). The file notes that the plates' parasitic capacitance comes from the extraction. | `cap_cmim l= w=`, 6 in `dtc_cell_32` and 4 in `dtc_switch` |
| rhigh | resistors_mod.lib, 107 | postsim=0 | postsim=1 takes w ax from a, px from p and rqrc/w from rz (9 of 160 Ohm a head at 0.5 um) | postsim=1 on all 170 segments of each RF cell |
| rppd | resistors_mod.lib, 169 | postsim=0 | The same formulas, with rzspec 35e-6 | nothing, as the cells draw none |
| isolbox | diodes.lib, 112 | none | The diodes dpwdnw (isosub to NWell) and ddnwpsub (NWell to bn), sized from l and w | nothing. Magic extracts no isolbox and its rules hold no well junction (marked TBD), so the wells include (`build/pex/CELL.wells.spice`) adds them |

The MOS subcircuits compute as, ad, ps and pd from w, ng, z1 = 0.34 um and z2 = 0.38 um only when as is 0, as in a schematic. Otherwise they pass the given values on, and the file notes that no adjustment for ng is then made, so the extractor must make it. Magic writes every finger as its own device (ng = 1), with 19.23 x 0.19 = 3.6537 um² and 19.61 um on a strip it shares with the next finger and 19.23 x 0.34 = 6.5382 um² and 2 (19.23 + 0.34) = 39.14 um on an outer strip, which is the kit's own figure for one finger. Magic's rules put no capacitance on diffusion, so the model alone counts the junctions.

pre_layout=0 expects the extraction to hold the gate's outer fringe and part of its overlap. A one-off ngspice run at `mos_tt` (not part of the project) of one 19.23 um finger with the extraction's as and ps, at zero bias, gives 24.26 fF of gate capacitance with pre_layout=1 and 18.02 fF with 0, and 11.01 and 7.88 fF at the drain. The schematic's device (w = 192.3 um, ng = 10, so cfrw divided by 10) gives 89.03 and 78.55 fF at the drain. Magic's rules couple the gate only to metal and hold no poly-to-diffusion capacitance, and we have not checked how much of the removed fringe the extraction holds. The effect on the cell is large. A copy of the chosen point's extraction with the bodies and with pre_layout=1 on all 40 fingers (`signoff sim -D build=build/study/e14_cc_112_15 -D extracted=COPY/{cell}.spice --corner ff_hot,tt --at sd_off=2.4 signoff/dtc8.toml stress_cell cell_cv`) gives a ratio of 2.594 at ff_hot and 2.733 at tt against 2.727 and 2.872, and cell_vgd 2.605 V at ff_hot against 2.884 V, because the fringe couples each gate to its channel. The cells are signed off with pre_layout=0 as signoff writes it, and the open question stands as `tool:mos_pre_layout` in `signoff/pending`.

### How the copy restores the bodies

`yancap/bodies.py` writes `build/pex/extracted/CELL.spice` from the saved extraction. It sets postsim=0 on every rhigh, rppd and rsil line, stops on a resistor line it cannot read or one without exactly one postsim, adds one comment line after the title and leaves every other line as it was. The model then puts the 0.391 fF of each segment back, at its heads and to its bulk (VSS). Magic's floating body nodes stay tied through their Rfloat lines and still load nothing, so the body is counted once. postsim=0 also puts back rqrc/w, 9 Ohm on each head, which the model leaves to the extraction. The extraction keeps its own poly contacts (15 Ohm a cut in Magic's rules), so up to 18 Ohm of a segment may be counted twice, under 0.2% of its 10 kOhm.

### Commands

| figures | command |
|---|---|
| kit model by hand and in ngspice, Magic's rules by hand, Magic's floating nodes | `.venv/bin/python -m yancap.analysis.body_cap` after `make`, which runs in `build/sim/body_cap` and exits 1 if a hand figure lies more than 3% from its AC run and 2 on a missing or garbled input |
| one other floating node | the same with `--node net_30_75_31_29` |
| the tests, with a hand-made extraction | `.venv/bin/python -m pytest -q tests/test_body_cap.py` |
| the device lines signoff writes | `grep -ho ' \(sg13_hv_.mos\|cap_cmim\|rhigh\|rppd\|isolbox\) .*' build/pex/magic/*.spice \| sort \| uniq -c` |

The drawn body was also counted once in `build/gds/dtc_cell_32.gds` with KLayout, as PolyRes and EXTBlock and SalBlock and pSD and nSD, which gave 170 boxes of 0.5 by 2.99 um. That count and the pre_layout run are not part of the project.
