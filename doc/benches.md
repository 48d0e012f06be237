# Benches and their cost

Every bench of the unit cell runs on its extraction with wire resistance and resistor bodies, and the bank will hold about twelve such cells. CI has 60 minutes on two cores for everything (Yancap architecture, CI and budgets), so each bench is written for its cost and timed on the cell, and the bank's benches are planned from a model measured on copies of the cell before the bank is drawn.

## Operating points

### noopiter

ngspice first tries a plain Newton iteration from its starting values, and on this netlist that fails at every operating point of `cell_cv` and `cell_settle` at all five corners (each log reads "Starting dynamic gmin stepping"). `noopiter` skips that attempt and goes straight to gmin stepping. It stands in `[spice] options` of `signoff/dtc8.toml` and in `benches/.spiceinit` for the project's runners.

| bench | before | after | figures |
|---|---|---|---|
| `cell_cv`, five corners | 1.60 to 2.64 s a run | 0.90 to 1.48 s a run | C, Q and ratio equal to 11 digits |
| `cell_settle`, five corners | 13 to 16 s a run | 13 to 19 s a run | every crossing, tau and settling time equal to 11 digits |

The cv times are the best of three runs of each corner's deck on one core of this machine, before (`signoff sim signoff/dtc8.toml cell_cv cell_settle` at commit c87a9cd) and after (the same command on this tree, whose cv deck also runs both states in one netlist load, below). The settle times are dominated by its 2.5 us transient and moved by up to 30% from one repeat to the next while other runs shared the machine, so they show no gain or loss beyond that noise. Both runs used the same saved extraction. `make sim` gives the same figures as before for the switch, the device, the schematic cv and settle runs, `cv_poly` and the budgets.

### Nodesets

A nodeset only sets where Newton starts, but its load grows as the square of the circuit, and on 16 copies of the cell an iteration took 207 ms with the wells' nodesets against 22.5 ms without (Cost of the bank, below). So a bench keeps a nodeset only where a run without it found a false operating point, and a test keeps the case.

| bench | nodesets | without them |
|---|---|---|
| `cell_cv` | the four bodies at 0 V and the four rings at VDDH | the ON point at ss_cold has every body at -9.15 V and every ring at 0.08 V, and C_on reads 188.78 fF against 176.47 fF; at ff_cold -8.85 V and 0.08 V, and 160.86 fF against 149.91 fF. The stack nodes and gates sit at their levels, so the levels check passes it and the wells check fails it. |
| `cell_cv`, stack nodes and gates | dropped | the same figures to 11 digits at five corners with the wells' nodesets alone |
| `cell_settle` | dropped | the OFF point, the only one the bench solves, is right at five corners (true gmin stepping takes over at ss_cold and ff_cold) and every figure equals the run with nodesets to 11 digits |
| `twotone` | dropped | the ON and OFF points of every width of the sizing bench and of the extracted cell pass the wells and levels checks at tt, the only corner that the bench runs |
| `stress_cell` | none, as before | |

The false ON point is the one that the plan's review found (case 19, C_on 188.04 fF at the earlier coupling capacitors). It holds the body-to-ring junctions near 9 V of reverse bias, and the wells check of the cv deck fails it because it reads each body and ring from its own isolbox junction. `tests/test_bench_start.py` keeps the case: it runs the cv deck at ss_cold with the wells' nodesets taken out, and the run must stop at the wells check of the ON state with body 1 below -5 V. The nodesets of `benches/switch.sp` and `benches/cv_network.sp`, which only `make sim` runs, were not tried without.

### States by alter

`benches/cell_cv.sp` solves OFF first and reaches ON by `alter` of the G and SD sources in the same run, with no reset of the netlist. Each state's wells and levels checks run before its AC point, and each state's C and Q stay in its own ac plot, from which the ratio is taken. The C and Q of both states equal the old deck's to 11 digits at five corners, and the ratio to 6 digits, because the old deck carried C_on over its reset as a six-digit string. OFF comes first because a stack node pulled to VSS passes in the ON state, where SD is 0 V too (`tests/test_cell_sim.py`). An `op` after `alter` starts Newton afresh in ngspice, so a state does not start from the last one, and the ON point still needs the wells' nodesets. The bank's cv and steps benches switch their codes the same way, with one netlist load a corner or sample.

## Stress transient

`benches/stress_cell.sp` ramps the 8 V tone in over 1 ns. The stack nodes, gates, bodies and rings sit behind their bias resistors, and the tone's first periods shift their means by up to 54 mV (ring 1) through the nonlinear junction and gate capacitances, which then decays with time constants of 20 to 130 ns. The old bench ramped over 60 ns and waited 400 ns for that. The new one makes a first short run of 6 ns from the DC levels and takes each slow net's mean over 2 to 6 ns. The stress run then starts (`.ic`, set by `alterparam` and `reset`) with each of these 17 nets as far on the other side of its DC level as the tone moved it, so that the tone leaves it near its settled mean. The two 20 ns windows of the settling row end at 100 ns.

The post script (`yancap/analysis/stress.py`) takes each peak as the vertex of the parabola through the largest sample and its two neighbours. At 25 samples a period the largest sample lies up to 0.8% under a crest and slides from one window to the next, which moved vds of M2 by 2.7 mV between the windows at ss_hot with a 20 ps step and failed the settling row. The parabola finds the crest of a sine to 0.003% at that spacing, and it took the same change to 0.3 mV. The deck's own measure of peak |Vds| still takes the largest sample, and the post compares it with the largest sample of its waveforms. A parabola that lifts the largest sample by more than twice what sampling a sine at 20 points a period can leave (2.5% of the waveform's span, plus 1 mV) has not met a crest, and the post fails the run. Over the five corners of three runs of the new bench the largest lift was 4% of that limit.

The table gives each stress row at every corner from the new bench, with the old 400 ns run in brackets, both on the same saved extraction (`signoff sim signoff/dtc8.toml stress_cell` on `make` of this tree, and `signoff run --only spec` at commit c87a9cd on a copy of that build with the old decks). The new figures lie up to 4.2 mV above the old. Up to 3.7 mV of that is the refined crest, which the old run's own waveforms give as well when the new post script reads them, and against those the new bench is within 2.1 mV (forward_body_ring of M1 at ss_cold). Each corner's run takes a fifth of the old one's time (Time of the sign-off benches, below).

| corner | cell_vds (V) | cell_vgd (V) | cell_forward (V) | cell_reverse (V) | cell_settled (mV) |
|---|---|---|---|---|---|
| tt | 2.3635 (2.3623) | 2.8205 (2.8201) | 0.0692 (0.0672) | 6.5182 (6.5175) | 0.47 (0.00) |
| ss_cold | 2.4236 (2.4220) | 2.8198 (2.8175) | -0.0033 (-0.0052) | 6.6987 (6.6986) | 0.42 (0.03) |
| ss_hot | 2.4216 (2.4199) | 2.8281 (2.8254) | 0.0366 (0.0347) | 6.6542 (6.6536) | 0.43 (0.01) |
| ff_cold | 2.2968 (2.2960) | 2.8224 (2.8219) | 0.0582 (0.0569) | 6.4491 (6.4476) | 0.38 (0.00) |
| ff_hot | 2.2843 (2.2835) | 2.8837 (2.8837) | 0.0638 (0.0620) | 6.4105 (6.4085) | 0.82 (0.00) |

Attempts on the way, recorded here because each failed a part of the bench. The first two ran on the cells of a 400 ns run and are compared with it, and the last two on another extraction of the same layout, which moves the stress figures by microvolts (Compiler, Figures before and after):
- `.ic` of the 17 labelled nets at their values at the end of the 400 ns run, with the tone on at full swing from time zero: forward_body_ring of M1 was 0.12 V off in the first 10 ns and still 38 mV off at 80 ns, because the other pieces of each rc net and the resistor lines started at their DC values.
- The 1 ns ramp without a start: the windows had to end at 140 ns for the settling row to pass at ss_cold (1.2 mV), where the figures were 2.75 mV from the 400 ns run.
- The start above with the windows ending at 80 ns and a 10 ps step: every figure within 1.1 mV, but the settling row read 2.83 mV at ff_hot (vgd of M2), where the S/D-to-body junction of M1 keeps charging n0 and n1 for about 100 ns.
- A 20 ps step with the largest sample as the peak: the late window within 3.6 mV, and the settling row as above.

`tests/test_bench_start.py` runs the bench at tt with every start 50 mV above the level that the first run gives. The settling row must then fail, and it reads 2.95 mV (vgd of M1), with cell_vgd 5.8 mV above the bench's own 2.8205 V. In proportion, the row stops a start that is about 35 mV off or more, and one just inside that leaves about 4 mV in the figures, within the 5 mV to which the bench is held to the 400 ns run.

## Two-tone IM3

`benches/twotone.sp` starts the same way, with a 1 ns ramp and a first short run of one 20 ns common period of the tones, and stores two 40 ns windows to 120 ns where it ran to 240 ns. At 4 dBm the tones move the slow nets by at most 1.5 mV, and the IM3 of the sizing bench changes as below (`signoff sim signoff/dtc8.toml sizing` before and after, tt).

| width (um) | IM3 ON before (dBm) | after | IM3 OFF before (dBm) | after |
|---|---|---|---|---|
| 87.5 | -100.959 | -100.968 | -102.690 | -102.690 |
| 113.8 | -104.480 | -104.497 | -101.333 | -101.334 |
| 147.9 | -104.953 | -104.970 | -99.830 | -99.830 |
| 192.3 | -104.160 | -104.173 | -98.348 | -98.349 |
| 250 | -103.340 | -103.347 | -97.131 | -97.131 |
| 325 | -102.545 | -102.548 | -96.174 | -96.174 |
| 422.5 | -102.053 | -102.054 | -95.564 | -95.565 |
| 192.3, extracted | -107.215 | -107.237 | -101.632 | -101.632 |

The crossing moves from 96.06 to 95.99 um and `steps_from_crossing` from 2.6457 to 2.6482. IM3 ON reads up to 0.022 dB lower, and the change between the windows is up to 0.03 dB in the ON state, where the old bench gave 0.005 dB. At 113.8 um the windows ending at 160 ns gave -104.485 dBm and at 200 ns -104.480 dBm, so the rest settles slowly in the ON state, with no slow net's mean moving. We kept 120 ns, because the sizing figure moves by 0.0025 steps. The sizing bench no longer runs the extracted cell, whose IM3 does not enter its figure and whose two runs took 90 s each, more than the seven schematic widths together. `make sim` runs it (`build/sim/twotone_on_rc`, `twotone_off_rc`). signoff gives no figure to a command bench that never opens the netlist it hands over, so the bench now holds the chosen width to the fingers of that extraction instead (doc/sizing.md, Sign-off bench). The first CI run without the extracted cell (commit 2af5ac2) had no sizing figure for that reason.

## Time of the sign-off benches

The sign-off benches of today's cells (`stress_cell` and `cell_settle` at five corners, `sizing` at tt) were timed with `signoff run signoff/dtc8.toml --only spec`, the old ones at commit c87a9cd on cores 0 and 1 and the new ones of this tree on cores 4 and 5, at the same time and on the same saved extraction, while other runs used the other four cores.

| bench | old (s) | new (s) |
|---|---|---|
| `sizing`, seven widths ON and OFF, and the old bench's extracted cell | 723 | 274 |
| `stress_cell`, each corner | 287 to 573 | 55 to 93 |
| `cell_settle`, each corner | 17 to 20 | 18 to 27 |
| the spec stage, wall | 1355 | 393 |

The new benches take 29% of the old time. An earlier pair of the same runs, with the stress bench at a 10 ps step and the largest sample as the peak, gave 434 s against 1219 s (36%), which is why the step went to 20 ps. Both stages overlap the sizing command with the first stress corners, and the sizing command runs two ngspice at a time on a slot that signoff counts as one core, so the first stress corners ran slower than the later ones in both.

## Cost of the bank

A deck of N copies of the extracted cell in parallel between A and B, each with its own G and SD sources and its own wells, stands in for the bank (`yancap/analysis/bank_cost.py`). It was timed at tt for N = 1, 2, 4, 8, 12 and 16, and at ss_cold for N = 1 and 8, one ngspice thread a run with two runs at a time on a machine where other runs used the other cores (`.venv/bin/python -m yancap.analysis.bank_cost --runs build/bank_cost` after `signoff sim signoff/dtc8.toml cell_cv`, which leaves the corner headers that it reads; about two hours on two cores). A repeat at N = 8 moved by up to 47%, so the exponents between the larger N are rough.

| N | load (s) | cv OFF, op + ac (s) | cv ON, op + ac (s) | steps, a point (s) | stress at 20 ps, per ns (s) |
|---|---|---|---|---|---|
| 1 | 0.52 | 0.26 | 0.26 | 0.32 | 0.28 |
| 2 | 0.60 | 0.50 | 0.72 | 0.77 | 0.83 |
| 4 | 1.11 | 1.84 | 1.70 | 1.80 | 1.90 |
| 8 | 2.17 | 5.01 | 6.04 | 8.47 | 4.58 |
| 12 | 4.62 | 12.6 | 22.1 | 20.8 | 5.37 |
| 16 | 6.40 | 28.1 | 37.2 | 36.9 | 9.00 |
| growth, N^ | 0.94 | 1.69 | 1.79 | 1.74 | 1.21 |

- Every operating point takes 38 iterations with `noopiter` and 139 without, at every N, state and corner, and without `noopiter` a steps point took 2.7 times as long at N = 8 (23.0 s). The runs without it at N = 12 and 16 were stopped after 18 and 29 of their 45 points, at 3.9 times the time.
- `ac` solves its own operating point again, so each point costs two. A state whose levels are not checked needs only the `ac`.
- The growth near N^1.8 of an operating point with the same 38 iterations comes from the nodesets, whose load grows as N^2 (26 ms an iteration with them against 11.7 ms without at N = 8, and 207 against 22.5 ms at N = 16), and from a cost of about 2 s at N = 8 and 10 s at N = 16 that every analysis after a run's first adds. Without nodesets an operating point took 128 iterations, and at N = 16 it was still faster (6.2 and 15.9 s against 8.7 and 18.7 s).
- The stress transient grows as N^1.2, at 168 iterations a ns at 20 ps against 302 at 10 ps.
- Each copy's admittance is read from its own A-side current, so the 32 direct codes of a steps run at N = 12 can be compared with the sum of the single copies. The largest difference is 1.4e-8 LSB (LSB 5.025 fF) in C and 1.3e-10 in relative Q. The copies share only ideal sources, so the sum is exact here. On the drawn bank the routing and the shared substrate couple them, and the direct codes are the check.

### The bank's benches on two cores

Projected from the table for a bank of 12 cells, against the lines of Yancap architecture, CI and budgets (15 minutes for cv, stress, iip3, settle, iq, model and network at five corners, 10 minutes for steps):

| bench | as first planned | the whole bank with this issue's benches | plan | projected |
|---|---|---|---|---|
| cv, codes 0 and 255, five corners | 38 min | one run a corner, 45 s | the whole bank | 1.9 min |
| stress, code 0, five corners | 4 h | 595 s a corner (106 ns at 5.37 s/ns) | one cell of each of the 6 weights alone, 31 s each a corner; the whole bank at one corner in `make study` | 7.8 min |
| steps, 40 samples at five corners | 35 h | 960 s a sample (45 points at 20.8 s) | each sample runs each of the 12 cells alone, both states by `alter` and `ac` only, and adds them; the 32 direct codes run on the whole bank once, at tt | see below |

For the steps the sum of single cells is the reduction, and the stand-in holds it to 1.4e-8 LSB at one point (tt, N = 12). A run of one extracted cell with the kit's mismatch sections, only the model libraries that the cell uses and two `ac` points took 0.82 s, so 12 cells a sample make 16.4 minutes for 200 samples, and the direct codes on the whole bank add 352 s (32 `ac` points at N = 12) on one core. That is 19 minutes against the line of 10. The same run on the cell's schematic took 0.29 to 0.41 s, so taking each sample's change of C from the schematic and adding it to the extracted cell's nominal C would make 6.4 minutes, and with the direct codes about 9.5 minutes. The draws of the kit's mismatch fall on the 40 fingers of the extraction and on the four devices of the schematic, so the two netlists cannot be compared sample by sample. That reduction needs its own check when the steps bench is built (step 12 of the order of work), on the spread of each cell's C over the samples, and it is not shown here.

With cv and stress at 9.7 minutes, 5.3 minutes of the 15 minute line are left for iip3, settle, iq, model and network, none of which is costed yet. The stress plan leaves the whole-bank run out of CI, and the steps line fits only with the schematic reduction. The weights' own stress at five corners stays in `make study` (Yancap architecture, CI and budgets).

## DRC time in CI

The DRC stage of the sign-off run took between 21 s and 563 s in clean-clone runs on the same GDS. The logs of the three runs still on this machine (commits cd2c2c3, d7161cf and c87a9cd, 534, 590 and 376 s of DRC) show why, and neither extreme is left on disk.

- signoff runs every check at once on a pool of as many cores as the affinity gives, two under `taskset`, and runs its three DRC decks from a pool of two threads, so the third deck (`back`, the main deck in flat mode) is queued only when the first has finished.
- In each of the three runs, the core that the first deck freed went within 8 ms to a waiting bench (the first stress corner twice, the sizing command once), and the third deck waited for that bench to end: 482, 538 and 336 s.
- The decks themselves took 7 to 8 s (front), 12 to 17 s (extra) and 28 to 41 s (back).

So the DRC time is about 20 s of decks plus the rest of whichever bench took the core first. A DRC of 21 s fits a run where no bench was waiting for the core, which we infer and cannot show from a log. With the benches at their new cost the wait is at most one stress corner (about 60 s on two busy cores) or the sizing command, and DRC took 86 and 85 s in the clean-clone CI runs at commits 2af5ac2 and 2f52946. The logs record neither the load of the machine nor ngspice's own time, so they cannot say why the first stress corner took 328 s in one run and 538 s in another. The sizing command ran two ngspice at a time while signoff counted it as one core, which is part of it.
