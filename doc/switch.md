# Switch column

`dtc_switch` is the stack of the unit cell between nodes `t` and `b`, without the two unit capacitors. Four sg13_hv_nmos (192.3 um, ng = 10, L = 0.45 um) are placed side by side, each in its own isolated p-well (kit isolbox) with a P+ body tap on its left. Every second device is mirrored in its wiring, so the source bar of one device and the drain bar of the next lie on the same side and are joined by one Metal2 bar, with Metal4 and Metal5 over it between the via stacks of the two devices' bars. Each source and drain strip carries a Metal2 strap over the half of the finger next to its own bar (Losses of the extracted unit cell, section Half straps). A cap_cmim is drawn over each device, its Metal5 plate tied to the bottom bar and its TopMetal1 plate to the top bar. The coupling capacitors are graded, largest at M1; the description sets them (107.0, 60.0, 34.8 and 19.0 fF in `designs/dtc8.toml`, Bias and well study of the unit cell). Figures below that name 169.2 fF for M1 were made with the earlier grading.

The bias resistors are 100 kOhm of rhigh, 0.5 um wide, each drawn as a chain of straight segments (see Bias resistor chains below). The gate resistors and the resistors of T, n2 and B form a row above the column, with the G and SD lines above it. The body, ring and n1, n3 resistors form a row below, with the SD, VDDH and VSS lines below it. The SD lines of both rows are joined by a Metal3 strap on the right. A channel between the column and each row takes every riser to its resistor on a Metal2 track of its own. A ring of substrate contacts on VSS encloses the cell.

## Results

| figure | value | run |
|---|---|---|
| DRC, kit deck | no violation | `signoff run signoff/dtc8.toml` |
| LVS | 178 devices and 6 ports match | same |
| wiring, extracted with wire resistance | 434.1 fF and 940 resistors | same |
| area | 5744.1 um2 | same |
| ON resistance, T to B | 28.8 Ohm | `make sim`, tt, schematic with wells |
| R_on W per device | 1.384 kOhm um | same |
| C at T, OFF (G 1.2 V, SD 2.4 V) | 64.5 fF | same |
| C at T, ON | 79.5 fF | same |
| omega R_on C_on at 2 GHz (`wrc_on`) | 0.0287 | same |

The sign-off figures are of the run of this tree on two cores. Before the resistors became chains the column had 25 devices, 374.3 fF of wiring without wire resistance, 5423.6 um2, 65.9 fF OFF and 81.2 fF ON, so C at T fell by 1.4 fF OFF and 1.7 fF ON. Each chain presents 1.15 fF to its node at 2 GHz where the serpentine's lumped end presented 1.51 fF (Unit cell budgets).

The plan gives R_on W of 1.38 kOhm um for sg13_hv_nmos at tt, and `tests/test_switch_sim.py` holds the simulated figure to it. The ON figure `wrc_on` is Im(Y)/Re(Y) at T, which is omega R_on C_on because R_on and C_on sit in parallel there, so it is not a Q of the switch. The tests hold both capacitances and `wrc_on` to a second simulation, a transient run with a 1 mV sine at 2 GHz on T (`tests/cases/switch_sim/switch_sine.sp`) whose current is fitted for Re(Y) and Im(Y). It agrees with the AC figures to about 1e-5, and the tests allow 1%. They also hold `wrc_on` to 2 pi f R_on C_on with the 1 kHz R_on, which was 0.13% apart on the serpentine column. The figures of `make sim` are on the schematic, not on the extraction, and at tt only.

The bench checks the voltage of every well before it measures, so it cannot run without the wells include. We ran a copy of `benches/switch.sp` with both wells checks taken out (`sed '/^foreach well/,/^echo "wells check passed/d'`) and with `build/netlist/dtc_switch.spice` as its only include, by `ngspice -b` in a scratch folder. It reads 36.9 fF at T in the OFF state, so the well junctions add about 29 fF there.

## Bias resistor chains

At 2 GHz a 100 kOhm rhigh bias resistor is an RC line, and the kit model puts its body capacitance at its two ends. We therefore draw every bias resistor of the switch column (R_G, R_SD, R_B, R_NW) as a chain of straight rhigh segments. Each segment is its own device in the layout and in the netlist, so the netlist and the extraction both keep the line.

A resistor of value R takes N = ceil(R / 10 kOhm) segments of R / N each. Every segment adds two contact heads (80 Ohm um / w each, 160 Ohm at 0.5 um) and their capacitance, and they do nothing for the line. N is therefore the fewest segments that keep every one at or under 10 kOhm. Each segment is an SG13_dev rhigh PCell with b = 0, sized by `resistor_length` of `yancap/primitives/devices.py` at R / N, heads included.

| figure (dtc8, 100 kOhm, w = 0.5 um) | value |
|---|---|
| segments per resistor | 10 |
| segment body length | 2.99 um |
| segment resistance, kit model with heads | 10.002 kOhm |
| chain resistance | 100.02 kOhm |
| segments in the cell (17 chains) | 170 |

The 5 nm grid puts each 100 kOhm segment 1.9 Ohm over 10 kOhm. The build tests allow half a grid step of length (8.1 Ohm), and one step more fails.

### Names

The segments of a chain are named after the resistor, with an index from the cell net to the line (RG1_1 to RG1_10, RSDN2_1 to RSDN2_10). The inner nets name the two segments they join (RG1_1_2 to RG1_9_10), so they never match a probed net (n0 to n4, g1 to g4, body1 to body4, ring1 to ring4) or a port. The first segment stays on the cell net and the last on its bias line, as before.

### Layout

A chain is folded into levels that run away from its channel. Every level holds an odd number of segments, so a chain leaves on the near edge and ends on the far one, and the risers, channels and bias lines of `yancap/cells/switch.py` are unchanged. A level of odd count cannot hold an even chain, so the level count takes the parity of N. Each row takes the fewest levels that keep it no wider than the switch column. The chains of a row are packed from the left edge of the column, each moved right only as far as its near riser needs to clear the column risers.

- Segments sit at a 0.80 um pitch (poly 0.30 um apart), so their pSD, nSD, EXTBlock and SalBlock merge into one region per chain, as inside a kit serpentine.
- Levels are 0.30 um apart, head poly to head poly.
- Chains are 1.20 um apart, the spacing of the old strip (pSD edge to pSD edge 0.84 um).
- Segments are joined by Metal1 between their heads. Only the near and far heads carry the Metal2 pad and the vias to the Metal3 riser.

For dtc8 every chain is two levels of five, 3.7 um wide and 7.96 um tall. The top row (7 chains) is 34.4 um wide and the bottom row (10 chains) 47.8 um, under the 65.5 um of the column.

| cell | before (um2) | now (um2) | width x height now (um) |
|---|---|---|---|
| dtc_switch | 5423.6 | 5744.1 | 78.14 x 73.51 |
| dtc_cell_32 | 8571.4 | 9089.5 | 123.65 x 73.51 |

The cell width does not change, because the column and C_U set it. The height grows by 4.19 um, and the area of dtc_cell_32 by 6.0%.

### Least resistance

The least legal resistance is now one segment of the kit's minimum length (0.5 um, b = 0). At 0.5 um width that is 1.939 kOhm for rhigh and 0.3939 kOhm for rppd, and the description refuses less with the advice rounded up to a legal figure.

### Checks of the chains

`signoff run -D build=build/hA signoff/dtc8.toml --only drc,lvs` gives zero DRC errors on dtc_switch, dtc_cell_32 and dtc_well, and LVS matches dtc_switch (178 devices) and dtc_cell_32 (180 devices). The same run on a build of a copy of `designs/dtc8.toml` with gate 95, source_drain 45 and body 1.94 kOhm rhigh and ring 250 kOhm rppd (chains of 10, 5, 1 and 25 segments, up to five levels; the resistors of `MIXED` in `tests/test_build.py`) was also DRC clean and matched. That description is not committed, and CI runs sign-off on `designs/dtc8.toml` alone. With one segment shorted by Metal1 in the layout, LVS refuses dtc_switch (L = 29.9 um against 26.91 um for XRG2_1), so the series merge of netgen does not hide a shorted segment.

`tests/test_build.py` holds every chain to the description: the segment count of each role, every segment at or under 10 kOhm, the sum within 0.1% of the role's value, and one path from the cell net to the line whose inner nets touch two segments only. It also probes the drawn metal on every head of the GDS and requires each net of the netlist to be one piece of metal and no two nets to share one.

## Bench levels

In the OFF run T and B are held at SD_OFF by ideal sources, which is where the SD resistors put them inside a cell. A DC ground on B would give M4 a gate-source voltage of G_OFF and turn the stack on.
