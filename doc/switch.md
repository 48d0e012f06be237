# Switch column

`dtc_switch` is the stack of the unit cell between nodes `t` and `b`, without the two unit capacitors. Four sg13_hv_nmos (192.3 um, ng = 10, L = 0.45 um) are placed side by side, each in its own isolated p-well (kit isolbox) with a P+ body tap on its left. Every second device is mirrored in its wiring, so the source bar of one device and the drain bar of the next lie on the same side and are joined by one Metal2 bar. A cap_cmim is drawn over each device, its Metal5 plate tied to the bottom bar and its TopMetal1 plate to the top bar. The coupling capacitors are graded, largest at M1 (169.2, 103.8, 65.4 and 38.5 fF).

The bias resistors are 100 kOhm rhigh serpentines, 0.5 um wide, with six bends. The gate resistors and the resistors of T, n2 and B form a row above the column, with the G and SD lines above it. The body, ring and n1, n3 resistors form a row below, with the SD, VDDH and VSS lines below it. The SD lines of both rows are joined by a Metal3 strap on the right. A channel between the column and each row takes every riser to its resistor on a Metal2 track of its own. A ring of substrate contacts on VSS encloses the cell.

## Results

| figure | value | run |
|---|---|---|
| DRC, kit deck | no violation | `signoff run signoff/dtc8.toml --only drc,lvs,pex -v` |
| LVS | 25 devices and 6 ports match | same |
| wiring capacitance | 374.3 fF | same |
| area | 5423.6 um2 | same |
| ON resistance, T to B | 28.8 Ohm | `make sim`, tt, schematic with wells |
| R_on W per device | 1.384 kOhm um | same |
| C at T, OFF (G 1.2 V, SD 2.4 V) | 65.9 fF | same |
| C at T, ON | 81.2 fF | same |
| omega R_on C_on at 2 GHz (`wrc_on`) | 0.0293 | same |

The plan gives R_on W of 1.38 kOhm um for sg13_hv_nmos at tt, and `tests/test_switch_sim.py` holds the simulated figure to it. The ON figure `wrc_on` is Im(Y)/Re(Y) at T, which is omega R_on C_on because R_on and C_on sit in parallel there, so it is not a Q of the switch. The tests hold both capacitances and `wrc_on` to a second simulation, a transient run with a 1 mV sine at 2 GHz on T (`tests/cases/switch_sim/switch_sine.sp`) whose current is fitted for Re(Y) and Im(Y). It agrees with the AC figures to about 1e-5, and the tests allow 1%. They also hold `wrc_on` to 2 pi f R_on C_on with the 1 kHz R_on, which is 0.13% apart. The figures of `make sim` are on the schematic, not on the extraction, and at tt only.

The bench checks the voltage of every well before it measures, so it cannot run without the wells include. We ran a copy of `benches/switch.sp` with both wells checks taken out (`sed '/^foreach well/,/^echo "wells check passed/d'`) and with `build/netlist/dtc_switch.spice` as its only include, by `ngspice -b` in a scratch folder. It reads 36.9 fF at T in the OFF state, so the well junctions add about 29 fF there.

## Bench levels

In the OFF run T and B are held at SD_OFF by ideal sources, which is where the SD resistors put them inside a cell. A DC ground on B would give M4 a gate-source voltage of G_OFF and turn the stack on.
