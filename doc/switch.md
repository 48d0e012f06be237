# Switch column

`dtc_switch` is the stack of the unit cell between nodes `t` and `b`, without the two unit capacitors. Four sg13_hv_nmos (250 um, ng = 10, L = 0.45 um) are placed side by side, each in its own isolated p-well (kit isolbox) with a P+ body tap on its left. Every second device is mirrored in its wiring, so the source bar of one device and the drain bar of the next lie on the same side and are joined by one Metal2 bar. A cap_cmim is drawn over each device, its Metal5 plate tied to the bottom bar and its TopMetal1 plate to the top bar. The coupling capacitors are graded, largest at M1 (100, 60, 40 and 25 fF).

The bias resistors are 200 kOhm rppd serpentines with six bends. The gate resistors and the resistors of T, n2 and B form a row above the column, with the G and SD lines above it. The body, ring and n1, n3 resistors form a row below, with the SD, VDDH and VSS lines below it. The SD lines of both rows are joined by a Metal3 strap on the right. A channel between the column and each row takes every riser to its resistor on a Metal2 track of its own. A ring of substrate contacts on VSS encloses the cell.

## Results

| figure | value | run |
|---|---|---|
| DRC, kit deck | no violation | `signoff run signoff/dtc8.toml` in CI |
| LVS | 25 devices and 6 ports match | same |
| wiring capacitance | 863 fF | same |
| area | 13,881 um2 | same |
| ON resistance, T to B | 22.1 Ohm | `make sim`, tt, schematic with wells |
| R_on W per device | 1.383 kOhm um | same |
| C at T, OFF (G 1.2 V, SD 2.4 V) | 108.4 fF | same |
| C at T, ON | 160.0 fF | same |

The plan gives R_on W of 1.38 kOhm um for sg13_hv_nmos at tt, and `tests/test_switch_sim.py` holds the simulated figure to it. Without the wells include the OFF capacitance reads 91.2 fF, so the well junctions add about 17 fF at T. The figures of `make sim` are on the schematic, not on the extraction, and at tt only.

## Bench levels

In the OFF run T and B are held at SD_OFF by ideal sources, which is where the SD resistors put them inside a cell. A DC ground on B would give M4 a gate-source voltage of G_OFF and turn the stack on.
