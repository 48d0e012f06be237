# Bias and well study of the unit cell

The unit cell `dtc_cell_32` must stand an 8 V peak 2 GHz tone in the OFF state with every switch device inside the specification's stress limits, while keeping as much capacitance ratio and Q as it can. Each device sits in its own isolated p-well, so the wells and the parasitics of the bias network, not only the devices, decide how the swing divides along the stack. We chose the operating point below from the attempts of section Margin for the bank, each run on the extracted cell (wire resistance, resistor chains, spread wells) at all five corners, and set its coupling capacitors again once the resistor bodies entered the netlist (section Coupling capacitors with the resistor bodies).

## Chosen point

| setting | value |
|---|---|
| devices | 4 x sg13_hv_nmos, 192.3 um, 10 fingers, L 0.45 um |
| C_U | 262 fF each |
| C_C, M1 to M4 | 112.0, 15.0, 15.0, 15.0 fF |
| source and drain straps | Metal2, 0.7 um wide, over the half of each finger next to its own bar |
| bars between wells | Metal2, with Metal4 and Metal5 over it between the via stacks of the two devices |
| well | device 1.6 um from the inner edge of the isolbox on the tap side, 0.65 um on the other sides' diffusion edge, 0.95 um above the fingers |
| body taps | one, left of each device |
| bias resistors | rhigh 100 kOhm for every role (gate, source-drain, body, ring), each a chain of ten 10 kOhm segments |
| G_OFF | VDDL, 1.2 V |
| SD_OFF | 2.4 V |
| ring feed | VDDH through its own 100 kOhm |

| figure (worst of five corners, extracted, 8 V peak) | value | row |
|---|---|---|
| peak abs Vds | 2.42 V (M2, ss_cold) | cell_vds, at most 2.6 V |
| peak abs Vgd | 2.88 V (M1, ff_hot) | cell_vgd, at most 3.0 V |
| largest forward bias of any junction | +0.07 V (tt) | cell_forward, at most 0.3 V |
| largest reverse bias of a well junction | 6.70 V (ss_cold) | cell_reverse, at most 9.0 V |
| change between the last two windows | 0.03 mV (ss_cold) | cell_settled, at most 2 mV |
| settling time constant of the slowest Vgs | 132.0 ns (ss_cold) | cell_settle_tau, at most 140 ns |

| corner | C_on (fF) | C_off (fF) | ratio | Q ON | Q OFF | tau (ns) |
|---|---|---|---|---|---|---|
| tt | 163.8 | 57.0 | 2.87 | 15.46 | 17.6 | 93.3 |
| ss_cold | 176.5 | 58.1 | 3.04 | 16.49 | 19.0 | 132.0 |
| ss_hot | 176.8 | 58.9 | 3.00 | 12.35 | 17.7 | 99.2 |
| ff_cold | 149.9 | 54.5 | 2.75 | 19.02 | 16.9 | 84.4 |
| ff_hot | 150.4 | 55.2 | 2.73 | 14.74 | 15.4 | 63.4 |

These are attempt e14 of Coupling capacitors with the resistor bodies, from `bash benches/study.sh designs/study/e14_cc_112_15.toml 5`, which builds the description into its own folder with `make`, extraction, resistor bodies and spread wells included, and runs the `stress_cell`, `cell_cv` and `cell_settle` benches of `signoff/dtc8.toml` through `signoff sim` on the copy of the saved extraction with the resistor bodies. `designs/dtc8.toml` holds the same description. Every CI run measures the stress rows and the settling row again.

Against the targets of section Margin for the bank, the worst ratio is 2.727 (ff_hot), a margin of -0.8% on 2.75, and the worst Q ON 12.35 (ss_hot), a margin of -8.5% on 13.5. The figure of merit Q ON (r - 1) is 21.3. Neither target is met. On the netlist without the bodies the margin study's point read -3.1% and -2.4%, and the bodies alone took its Q ON from 13.18 to 12.35.

## Coupling capacitors with the resistor bodies

The sign-off netlist held almost none of the body capacitance of the 170 rhigh segments until the copy with the resistor bodies replaced it (Losses of the extracted unit cell, Resistor bodies). On that netlist the point that the margin study had chosen (d2, C_C of 107/60/34.8/19 fF) reads cell_vgd 3.022 V at ff_hot, over its 3.0 V limit, with a worst ratio of 2.605 (ff_hot) and a worst Q ON of 12.35 (ss_hot), where the netlist without the bodies gave 2.91 V, 2.665 and 13.18. The bodies load the gates and the stack nodes, so the gates follow the channel less and more of the swing is lost to ground from n1 to n3. The figures come from `signoff sim signoff/dtc8.toml cell_cv cell_settle -j 5` and `signoff sim signoff/dtc8.toml stress_cell --corner ff_hot,tt` on `make` at commit baf9c6a.

The same run shows how unevenly the stack shares the swing. At ff_hot the peak Vds of M1 to M4 is 2.31, 1.74, 1.20 and 0.87 V. M1 carries the current of the whole stack, and each later device carries what is left after the shunt paths of the nodes above it, so the last devices need far less coupling than the grading gave them. Every fF of C_C also adds to C_off. So C_C of M2 to M4 came down to about the least MIM that the column draws (14.41 fF), which moves the swing toward M2 and raises the ratio, and C_C of M1 was set for cell_vgd near 2.9 V at ff_hot, the margin of 0.1 V that the margin study kept for the routing of the bank.

Each attempt below is a description in `designs/study/`, built with `make build DESIGN=designs/study/NAME.toml OUT=build/study/NAME` and run with `signoff sim -D build=build/study/NAME --corner ff_hot,tt --at sd_off=2.4 --at g_off=1.2 signoff/dtc8.toml stress_cell` and `signoff sim -D build=build/study/NAME --corner tt,ss_hot,ff_hot --at sd_off=2.4 signoff/dtc8.toml cell_cv`. ff_hot and tt are the corners that set cell_vgd, cell_vds and cell_forward in every five-corner run of the margin study, and ss_hot sets Q ON. Everything else is d2: C_U of 262 fF, G_OFF 1.2 V, SD_OFF 2.4 V, 100 kOhm chains. Q ON at ss_hot moves by under 0.01 between attempts, because C_C is across an OFF device only.

| attempt | C_C (fF) | abs Vds (V) | abs Vgd (V) | forward (V) | ratio at ff_hot | ratio at tt | Q ON at ss_hot |
|---|---|---|---|---|---|---|---|
| d2 with the bodies | 107/60/34.8/19 | 2.31 (M1, ff_hot) | 3.022 (ff_hot) | +0.108 (tt) | 2.605 | 2.727 | 12.35 |
| e1_cc_m1 | 135/60/34.8/19 | 1.95 (M1, ff_hot) | 2.844 (ff_hot) | +0.025 (ff_hot) | 2.534 | 2.651 | 12.36 |
| e2_cc_all | 123/69/40/21.9 | 2.12 (M1, ff_hot) | 2.926 (ff_hot) | +0.064 (tt) | 2.540 | 2.654 | 12.36 |
| e3_cc_steep | 123/60/30/15 | 2.07 (M1, ff_hot) | 2.905 (ff_hot) | +0.058 (tt) | 2.568 | 2.688 | 12.36 |
| e4_cc_low | 115/50/25/15 | 2.13 (M1, ff_hot) | 2.940 (ff_hot) | +0.079 (tt) | 2.614 | 2.739 | 12.35 |
| e5_cc_lower | 110/45/20/15 | 2.17 (M1, ff_hot) | 2.962 (ff_hot) | +0.092 (tt) | 2.643 | 2.772 | 12.35 |
| e6_cc_m2_30 | 110/30/15/15 | 2.10 (M1, ff_hot) | 2.930 (ff_hot) | +0.084 (tt) | 2.685 | 2.821 | 12.36 |
| e7_cc_115_30 | 115/30/15/15 | 2.08 (M2, tt) | 2.898 (ff_hot) | +0.068 (tt) | 2.672 | 2.808 | 12.36 |
| e8_cc_105_25 | 105/25/15/15 | 2.15 (M1, ff_hot) | 2.956 (ff_hot) | +0.098 (tt) | 2.715 | 2.855 | 12.35 |
| e9_cc_120_35 | 120/35/15/15 | 2.01 (M2, tt) | 2.877 (ff_hot) | +0.054 (tt) | 2.646 | 2.779 | 12.36 |
| e10_cc_115_25 | 115/25/15/15 | 2.17 (M2, tt) | 2.888 (ff_hot) | +0.064 (tt) | 2.687 | 2.825 | 12.36 |
| e11_cc_120_25 | 120/25/15/15 | 2.19 (M2, tt) | 2.859 (ff_hot) | +0.049 (ff_hot) | 2.675 | 2.812 | 12.35 |
| e12_cc_118_20 | 118/20/15/15 | 2.28 (M2, tt) | 2.860 (ff_hot) | +0.052 (ff_hot) | 2.695 | 2.836 | 12.36 |
| e13_cc_110_20 | 110/20/15/15 | 2.25 (M2, tt) | 2.908 (ff_hot) | +0.078 (tt) | 2.715 | 2.857 | 12.36 |
| e15_cc_105_15 | 105/15/15/15 | 2.33 (M2, tt) | 2.931 (ff_hot) | +0.092 (tt) | 2.747 | 2.893 | 12.35 |
| e14_cc_112_15, five corners | 112/15/15/15 | 2.42 (M2, ss_cold) | 2.884 (ff_hot) | +0.067 (tt) | 2.727 | 2.872 | 12.35 |

The last row is the chosen point at all five corners (Chosen point), and its Vds and forward columns are the worst of the five. Its screening run at ff_hot and tt, on an extraction of its own, gave the same figures within 0.0002.

- C_C of M1 alone moves cell_vgd by about 6.4 mV and the ratio at ff_hot by about 0.0025 per fF (e1 against d2). Raising every C_C by 15% (e2) bought less Vgd for more ratio than raising M1's alone.
- Lowering C_C of M2 to M4 lowers M1's Vgd and raises the ratio at once, because less coupling below M1 leaves more of the swing below it (e3 to e6, and e12 to e14). From e4 to e6 the ratio at ff_hot rose from 2.614 to 2.685 while cell_vgd fell from 2.940 to 2.930 V.
- Once C_C of M2 is at 30 fF or less, M2 sets cell_vds, at tt in the two-corner runs and at ss_cold over five corners (2.42 V at e14). M3 and M4 stay near 1.2 and 0.7 V even at the least MIM, so their coupling capacitors no longer shape the swing.
- At the chosen point M1 and M2 have nearly the same peak Vgd (2.88 and 2.72 V at ff_hot, 2.76 and 2.82 V at ss_cold). A smaller C_C of M1 would trade the 0.1 V of margin for ratio (e15, 2.931 V and 2.747).

With C_C of M2 to M4 at 15 fF and of M1 at 112 fF (e14) every stress row holds at five corners with cell_vgd at 2.88 V, and the worst ratio is 2.727, above the 2.665 that the margin study reached without the bodies. The levels G_OFF and SD_OFF were left as they were. On the same netlist the third review of the plan found that the levels alone trade one row for another within 0.1 V (d2 with `--at sd_off=2.3` gave cell_vgd 2.991 V but cell_vds 2.449 V at ff_hot, and with `--at g_off=1.4` 2.930 and 2.536 V), so the grading was the lever. We did not run those level settings again.

The MOS fingers carry a switch of the same kind, pre_layout=0, whose effect is not settled (Losses of the extracted unit cell, Resistor bodies). With pre_layout=1 on every finger of the chosen point, cell_vgd falls to 2.605 V at ff_hot and the ratio to 2.594 at ff_hot, so the stress rows above are the pessimistic side and the ratio the optimistic side of that question.

## Margin for the bank

The bank holds seven 32-LSB cells and five binary cells between A and B, and it must keep a ratio of 2.5 and Q of 12 at code 255 after its own routing, at every corner. Worked from the cell's figures, the bank needs its 32-LSB cell at a ratio near 2.75 at ff_hot and Q ON near 13.5 at ss_hot, and its settling time constant at 140 ns or less at the wcs resistor corner at -40 C (ss_cold). Together that is a figure of merit Q ON (r - 1) near 24 at the worst corners. We read both margins against these targets: ratio margin = worst ratio / 2.75 - 1, and Q margin = worst Q ON / 13.5 - 1.

Every attempt of this section ran on the netlist without the resistor bodies, which read Q ON and the ratio high (d2 gave 13.18 and 2.665 there, and 12.35 and 2.605 with the bodies, section Coupling capacitors with the resistor bodies). Their figures are kept as they were measured, and the frontier is to be run again on the new netlist.

The cell as built before this study (a21 with whole straps, C_U of 320 fF) gave a worst ratio of 2.618 (ff_hot) and a worst Q ON of 9.74 (ss_hot), margins of -4.8% and -27.9%, a figure of merit of 15.8 (`bash benches/study.sh designs/dtc8.toml 4` at commit 43f99fb).

### Levers, one at a time

Each attempt is a whole description in `designs/study/`, run with `bash benches/study.sh designs/study/NAME.toml`. Every figure is the worst over the five corners, with its corner. The ratio and Q ON columns are `cell_cv`, tau is `cell_settle`, and the other columns are the stress rows. Straps give the share of each finger under the Metal2 strap and the strap's width in um. Resistances are gate/source-drain/body/ring in kOhm, rhigh chains.

| attempt | width (um) | C_U (fF) | C_C (fF) | straps | taps | resistors | abs Vds (V) | abs Vgd (V) | forward (V) | reverse (V) | ratio | Q ON | tau (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| b0_tight_well | 192.3 | 320 | 169.2/103.8/65.4/38.5 | whole, 0.29 | 1 | 100/100/100/100 | 1.81 (ff_hot) | 2.74 (ff_hot) | -0.01 (ff_hot) | 6.75 (ss_cold) | 2.649 (ff_hot) | 9.80 (ss_hot) | 133.9 (ss_cold) |
| b1_half_straps | 192.3 | 320 | 169.2/103.8/65.4/38.5 | 0.5, 0.7 | 1 | 100/100/100/100 | 1.85 (ff_hot) | 2.76 (ff_hot) | +0.01 (ff_hot) | 6.78 (ss_cold) | 2.728 (ff_hot) | 10.44 (ss_hot) | 133.8 (ss_cold) |
| b2_low_cc | 192.3 | 320 | 135.4/76/44/24 | 0.5, 0.7 | 1 | 100/100/100/100 | 2.05 (ff_hot) | 2.87 (ff_hot) | +0.08 (tt) | 6.79 (ss_cold) | 2.891 (ff_hot) | 10.44 (ss_hot) | 133.8 (ss_cold) |
| b3_two_taps | 192.3 | 320 | 135.4/76/44/24 | 0.5, 0.7 | 2 | 100/100/100/100 | 2.11 (ff_hot) | 2.91 (ff_hot) | +0.04 (tt) | 6.77 (ss_cold) | 2.867 (ff_hot) | 10.51 (ss_hot) | 134.1 (ss_cold) |
| b4_rb_rnw_200k | 192.3 | 320 | 135.4/76/44/24 | 0.5, 0.7 | 1 | 100/100/200/200 | 2.06 (ff_hot) | 2.88 (ff_hot) | +0.09 (tt) | 6.78 (ss_cold) | 2.886 (ff_hot) | 10.48 (ss_hot) | 135.6 (ss_cold) |
| b5_20_fingers | 192.2 | 320 | 169.2/103.8/65.4/38.5 | 0.5, 0.7 | 1 | 100/100/100/100 | 1.88 (ff_hot) | 2.76 (ff_hot) | +0.15 (ff_hot) | 6.76 (ss_cold) | 2.682 (ff_hot) | 10.60 (ss_hot) | 134.6 (ss_cold) |
| d0_cu320 | 192.3 | 320 | 135.4/76/44/24 | 0.5, 0.7 | 1 | 100/100/100/100 | 2.06 (ff_hot) | 2.87 (ff_hot) | +0.07 (tt) | 6.78 (ss_cold) | 2.873 (ff_hot) | 11.05 (ss_hot) | 133.9 (ss_cold) |

Rows b0 to b5 were run at commit 2f0fc81, before the bars between wells carried Metal4 and Metal5, so `benches/study.sh` no longer gives them as they stand. The settling figures of b1, b2 and c2 come from `signoff sim -D build=build/study/NAME --at sd_off=2.4 signoff/dtc8.toml cell_settle` on the same builds, because `benches/study.sh` ran no settle bench when they were made. b0 first failed `cell_cv` at tt, whose ON point found a body at -3.2 V and a ring at 6.5 V; with the stack nodes and gates given nodesets in `benches/cell_cv.sp` it converged, and the row above is that run. d0 is b2 with the strapped bars, run on the final tree.

- The tighter well (b0 against the cell as built) takes the device 1.35 um nearer the tap and the isolbox 1.6 um narrower and 0.25 um lower, where the kit's rules allow (NWell to N+ diffusion inside ThickGateOx is 0.62 um, NW.d1). The ratio rose by 1.2%, from 2.618 to 2.649.
- Half straps (b1) take most of the Metal2-to-Metal2 capacitance out of C_off, because the two nets' straps no longer run side by side along a finger, and a 0.7 um strap carries the near half's current with less loss. The ratio rose by 3.0% and Q ON by 6.5%. Losses of the extracted unit cell (section Half straps) gives the comb figures, which the extraction and the hand calculation now share within 2%.
- With less comb capacitance across each device, C_C can come down until cell_vgd reaches about 2.9 V at ff_hot (b2): the ratio rose by 6.0% at the same Q. We stopped at 2.9 V, 0.1 V under the limit, to leave room for the routing of the bank.
- A second body tap right of each device (b3) cost 0.8% of ratio for 0.7% of Q. The p-well path is no longer a large loss once the wells are spread under the fingers (1% of Q ON at the chosen point, below), and the tap widens the well. Not taken.
- Body and ring resistors of 200 kOhm (b4) halve the ON loss of those resistors and gained 0.4% of Q ON for 0.2% of ratio. A chain of body or ring resistors with one feed would cut that loss by four at most, so it is worth under 1% of Q ON, and for the gate and source-drain resistors a chain with one feed must keep the feed near R/N to hold the settling time constant, which leaves their ON loss where it is. Chains along the stack were therefore not drawn, and their OFF loss and stress were not measured.
- Twenty fingers of 9.61 um (b5 against b1) cut each strip's resistance, but cost 1.7% of ratio for 1.5% of Q ON. The wider diffusion lengthens the bars and the MIM, which we take to be the added C_off; that split was not measured. Not taken.
- Metal4 and Metal5 over the Metal2 bars between wells and over the T and B leads (d0 against b2) took Q ON up by 5.8% for 0.6% of ratio. The current of the whole stack crosses each of these bars, which were Metal2 alone.

### Where the loss sits

At d2, on the netlist without the resistor bodies, with every wire resistor of the named nets set to 1 mOhm in a copy of the saved extraction and run by `signoff sim -D build=build/study/d2_cu262 -D extracted=COPY/{cell}.spice --corner ss_hot,ff_hot signoff/dtc8.toml cell_cv`:

| wire resistance removed | Q ON at ss_hot | Q ON at ff_hot |
|---|---|---|
| none | 13.18 | 15.61 |
| A and B (the C_U feeds) | 13.19 | 15.63 |
| body nets (p-well and taps) | 13.31 | 15.81 |
| n0 to n4, A and B (comb, bars and feeds) | 14.74 | 17.36 |
| every net | 14.90 | 17.58 |

So the comb and its bars still cost 11% of Q ON at ss_hot, and every other wire 1%. With no wire resistance at all the figure of merit at d2 would have been 14.90 x 1.665 = 24.8, just above the 24 that the targets ask. The channels' R_on and the bias resistors set the rest. The edited netlists are not kept, and these runs are not part of the project.

### Frontier of Q ON against ratio

With every lever taken (the tighter well, half straps, strapped bars, one tap, C_C lowered to cell_vgd near 2.9 V at ff_hot), C_U moves the cell along the frontier. Each C_U has its own C_C, b2's scaled by 0.85 at 280 fF, 0.79 at 262 fF, 0.72 at 240 fF and 0.65 at 220 fF, because a smaller C_U leaves less of the swing on the stack. The figure of merit multiplies the worst Q ON by the worst ratio less one, which lie at different corners (ss_hot and ff_hot). The table comes from `.venv/bin/python -m yancap.analysis.frontier build/study/d*/figures.txt --plot doc/bias_frontier.svg` after the five studies, and the plot is written by that command and committed as it comes out.

| point | worst ratio | worst Q ON | Q ON (r - 1) | ratio margin | Q margin | cell_vgd (V) | cell_vds (V) | stress rows | settling tau (ns) | bank C(0) to C(255) at tt (pF) |
|---|---|---|---|---|---|---|---|---|---|---|
| d0_cu320 | 2.873 (ff_hot) | 11.05 (ss_hot) | 20.7 | +4.5% | -18.2% | 2.87 (ff_hot) | 2.06 (ff_hot) | held | 133.9 (ss_cold) | 0.51 to 1.53 |
| d1_cu280 | 2.735 (ff_hot) | 12.45 (ss_hot) | 21.6 | -0.6% | -7.8% | 2.90 (ff_hot) | 2.15 (ff_hot) | held | 132.4 (ss_cold) | 0.48 to 1.37 |
| d2_cu262 | 2.665 (ff_hot) | 13.18 (ss_hot) | 21.9 | -3.1% | -2.4% | 2.91 (ff_hot) | 2.18 (ff_hot) | held | 131.7 (ss_cold) | 0.46 to 1.29 |
| d3_cu240 | 2.575 (ff_hot) | 14.19 (ss_hot) | 22.4 | -6.3% | +5.1% | 2.91 (ff_hot) | 2.21 (ff_hot) | held | 130.8 (ss_cold) | 0.45 to 1.20 |
| d4_cu220 | 2.494 (ff_hot) | 15.26 (ss_hot) | 22.8 | -9.3% | +13.0% | 2.92 (ff_hot) | 2.25 (ff_hot) | held | 130.1 (ss_cold) | 0.43 to 1.11 |

![worst Q ON against worst ratio](bias_frontier.svg)

The same frontier before the bars were strapped (b2, c1_cu280 and c2_cu250, at commit 2f0fc81):

| point | worst ratio | worst Q ON | Q ON (r - 1) | ratio margin | Q margin | cell_vgd (V) | cell_vds (V) | stress rows | settling tau (ns) | bank C(0) to C(255) at tt (pF) |
|---|---|---|---|---|---|---|---|---|---|---|
| b2_low_cc | 2.891 (ff_hot) | 10.44 (ss_hot) | 19.7 | +5.1% | -22.7% | 2.87 (ff_hot) | 2.05 (ff_hot) | held | 133.8 (ss_cold) | 0.51 to 1.53 |
| c1_cu280 | 2.752 (ff_hot) | 11.78 (ss_hot) | 20.6 | +0.1% | -12.8% | 2.90 (ff_hot) | 2.14 (ff_hot) | held | 132.3 (ss_cold) | 0.47 to 1.36 |
| c2_cu250 | 2.634 (ff_hot) | 12.99 (ss_hot) | 21.2 | -4.2% | -3.7% | 2.91 (ff_hot) | 2.19 (ff_hot) | held | 131.1 (ss_cold) | 0.45 to 1.24 |

### The choice

The bank takes the larger of its two smaller margins at C_U of 262 fF (d2): the ratio margin is -3.1% and the Q margin -2.4%. At 240 fF the Q margin turns positive (+5.1%) and the ratio margin falls to -6.3%, and at 280 fF the ratio margin is -0.6% and the Q margin -7.8%. Neither target is met at the chosen point. A ratio of 2.75 or more at every corner is met at C_U of 320 fF (d0, 2.873), and missed by 0.6% at 280 fF. Q ON of 13.5 or more at every corner is met at 240 fF or less (d3, 14.19). Both at once would need a figure of merit near 24, and the frontier reaches 21.9 at the chosen point and 22.8 at 220 fF.

What limits both is the figure of merit, and the largest part of what it lacks is the comb: its strips and bars cost 11% of Q ON at ss_hot (Where the loss sits), while C_C cannot come lower without taking cell_vgd past 2.9 V. Three attempts on the comb are recorded (b1 the half straps, b5 more fingers, d0 the strapped bars), and the best figure of merit at a margin-balanced point is that of d2, 21.9. At d2 the ratio margin was the smaller of the two, so there the ratio limited the bank first.

On the netlist with the bodies, the chosen point with its new C_C reads margins of -0.8% (ratio) and -8.5% (Q ON), so Q ON now limits the bank first (Chosen point).

The settling target is met at every point, 130 to 136 ns at ss_cold, and it stands in `signoff/dtc8.toml` as the row `cell_settle_tau` (at most 140 ns). The ratio and Q targets are not met at the chosen point, so they stand here with their best figures and not as rows.

The bank's C(0) and C(255) follow from cells of every weight scaling with their weight, 255/32 of the cell at tt (the last column of the frontier table): 0.46 to 1.29 pF at the chosen point, against about 3.5 pF that the balance network's 1.8 nH inductors resonate with at 2 GHz. A larger LSB moves the bank toward that figure at the cost of Q ON, as the frontier shows (0.51 to 1.53 pF at 320 fF).

## Attempts before the margin study

These attempts were judged on an extraction without wire resistance, with lumped wells and one serpentine per resistor. Every figure is the worst over the five corners, with its corner. Rows a0 to a17 were written at commit fc67a23 and a18 to a22 at commit 2b09e21. Their descriptions now carry `strap_share = 1.0`, `strap_um = 0.29` and `body_taps = 1`, the drawing of their time, but the well has since been tightened (b0 is a21 in the tighter well), so `benches/study.sh` no longer gives these rows as they stand. Resistances are gate/source-drain/body/ring in kOhm.

The study first settled on 250 um and C_U of 400 fF (a17). The width sweep of `doc/sizing.md` then put the crossing of IM3 ON and IM3 OFF at 140 um for that point, 2.2 sweep steps away. Every point tried at 147.9 um, within one step of that crossing, broke Q ON or cell_vgd (a18 to a20 and a22). At 192.3 um with C_U of 320 fF (a21) all four stress rows held with Q of 13.0 and a ratio of 2.58 on that extraction, and we took a21 until the margin study replaced it.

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

- Attempts a0 to a22 were judged on an extraction without wire resistance. The attempts of Margin for the bank were run on the extraction with wire resistance, resistor chains and spread wells, but without the resistor bodies. The attempts of Coupling capacitors with the resistor bodies and the chosen point hold the bodies too.
- The bank needs a ratio of 2.5 after its own wiring. The cell's worst ratio is 2.727 at ff_hot, so the bank keeps a margin only if its routing adds little fixed capacitance, and its own bench must show it.
- Q ON of 12.35 at ss_hot is the cell's own, and the bank's limit is 12 at code 255. The LSB cells carry a larger share of the bias loss, so the bank's Q must be checked by its own bench.
- cell_vgd stands at 2.88 V at ff_hot, 0.12 V under its limit, because C_C of M1 was set to that level for ratio. The bank's routing at M1's node can take that room. The MOS fingers' pre_layout switch moves it by 0.28 V (Coupling capacitors with the resistor bodies).
- The settling time constant of the chosen cell is 132.0 ns at ss_cold in the extracted cell (`cell_settle`), so 5.5 time constants take 726 ns there, before the driver adds anything.
- Resistor chains along the stack were not drawn (Levers, one at a time), so their OFF loss, settling and stress are estimates, not runs.
- SD_OFF of 2.4 V comes from ideal sources here. The second review's case 2 shows how far a simple reference drifts with temperature.
