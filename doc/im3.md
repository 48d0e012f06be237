# Two-tone IM3 of the unit cell

We measure the third-order intermodulation of `dtc_cell_32` the way the reference paper (A +70-dBm IIP3 Electrical-Balance Duplexer for Highly Integrated Tunable Front-Ends, Section III and Appendix) defines IIP3 for the balance network. Two equal tones at 1.95 and 2.05 GHz come from a 50 Ohm source into A, with B grounded. The IM3 products at 1.85 and 2.15 GHz are the powers delivered back into the source, and

IIP3 = P_av + (P_av - P_IM3) / 2,

with P_av the available power of one tone and P_IM3 the larger of the two products. Both a transient with an FFT and an independent quasi-static analysis give this figure.

## Transient and FFT

`benches/twotone.sp` ramps the tones in over 1 ns, starts the nets behind the bias resistors where a first short run puts their settled means (Benches and their cost, Two-tone IM3), runs to 120 ns, and stores two 40 ns windows. Until that change it ramped over 60 ns and ran to 240 ns, which is how the tables of this note were made. `yancap/analysis/twotone.py` takes a rectangular FFT of the source current over each window. It refuses a window that is not a whole number of 20 ns periods, because 1.95 GHz completes only 19.5 cycles in one 10 ns beat period, so every tone and product must fall on a bin. It also fails when IM3 is less than 20 dB above the floor read from the empty bins, and when the tone power in the source voltage differs from P_av by more than 0.05 dB.

The default is 4 dBm per tone. There IM3 grows by 3.01 dB per dB between 1 and 4 dBm in both states, while above 10 dBm the OFF slope rises to 3.16 dB per dB (10 to 13 dBm) and 3.40 dB per dB (13 to 16 dBm). The slopes are the steps of the table below over 3 dB. The swing on A is about 2 V peak at 4 dBm, a quarter of the 8 V stress point, and 7.9 V at 16 dBm.

| P_av per tone (dBm) | 1 | 4 | 7 | 10 | 13 | 16 |
|---|---|---|---|---|---|---|
| IM3 OFF (dBm) | -107.00 | -97.96 | -88.86 | -79.65 | -70.17 | -59.96 |
| IM3 ON (dBm) | -111.42 | -102.40 | -93.33 | -84.20 | -74.92 | -65.33 |
| peak swing on A, OFF (V) | 1.41 | 1.99 | 2.82 | 3.98 | 5.62 | 7.94 |

## Quasi-static cross-check

`yancap/analysis/cv_poly.py` computes IM3 without a transient, with the fits and the Volterra solution of `yancap/analysis/volterra.py`. It fits the capacitance and conductance matrices of one switch device (drain, source and body against the gate) over a DC grid read by AC at 1 kHz, and the C(v) of both junctions of one isolbox, each as a polynomial of order 4 over the swing that the first-order solution gives at the chosen power. A third-order Volterra analysis by the method of nonlinear currents then solves the cell's linear network (from ngspice AC at every mixing frequency) with these elements.

Two findings shaped this model:

- The body does not follow the channel at 2 GHz. In the OFF state M1's drain moves by 0.83 of A, its source by 0.61, its gate by 0.65 and its body only by 0.52, because the well junction holds it, so the drain junction carries most of the swing.
- The wells set the IM3 in both states. With the wells kept linear at their own capacitance (the devices alone in the table below), IM3 falls by 10.8 to 11.8 dB. The NBL-to-substrate junction is the larger term of each well. In M1's well it swings by 0.428 of A against 0.095 for the p-well junction, and it has a fifth of the capacitance (33.9 against 158.8 fF) with nearly the same a1 and a2. As an estimate its cubic current is then 0.213 x (0.428 / 0.095)^3, about 19 times that of the p-well junction. The transient with one junction at a time made linear agrees (Switch width of the unit cell, section Well junctions and the crossing).

The swings are the magnitudes of the first-order solution at 1.95 GHz, the drive 1 rows of `network/cv_network_off.txt` in the 4 dBm quasi-static run below. That table holds each device's terminals against its gate and each well's two junctions, so the nodes follow as ring = w_nbl, body = ring - w_pwell, gate = body - m_b, drain = m_d + gate and source = m_s + gate. The junction capacitances and their a1 and a2 are the `nbl_*` and `pwell_*` lines of the same run.

The analysis also prints the IM3 of the devices alone and of the wells alone (`devices_im3_dbm` and `wells_im3_dbm`). At 192.3 um the wells alone stand 6.4 to 7.4 dB above the devices alone, in both states and at both powers.

| P_av per tone | state | devices alone (dBm) | wells alone (dBm) | both (dBm) |
|---|---|---|---|---|
| 4 dBm | OFF | -108.81 | -102.40 | -98.01 |
| 4 dBm | ON | -113.82 | -106.53 | -102.95 |
| 10 dBm | OFF | -91.89 | -84.53 | -80.14 |
| 10 dBm | ON | -95.90 | -88.67 | -85.06 |

## Results at the chosen point

Schematic with wells, tt, 4 dBm per tone, from `make sim` on `designs/dtc8.toml` with C_U of 262 fF and C_C of 112/15/15/15 fF (Bias and well study of the unit cell, Chosen point). The 10 dBm runs and the tables of this note above this section were not run again at this point.

| state | transient IM3 low / high (dBm) | quasi-static IM3 low / high (dBm) | difference (dB) | IIP3 transient / quasi-static (dBm) |
|---|---|---|---|---|
| OFF | -99.74 / -98.35 | -99.66 / -98.42 | +0.08 / -0.07 | 55.17 / 55.21 |
| ON | -105.48 / -104.16 | -105.71 / -104.50 | -0.23 / -0.34 | 58.08 / 58.25 |

The OFF state is the worse one by 5.8 dB. The C_C of the margin study's point (107/60/34.8/19 fF) gave IM3 OFF of -100.70 / -99.30 dBm and the same ON figures. With the smaller C_C of M2 to M4 the higher product of IM3 OFF is 0.95 dB larger, and the two analyses still agree within 0.4 dB. At C_U of 262 fF both states were 1.3 to 1.8 dB better than at the design below, because a smaller C_U takes less current through the ON stack and less of the OFF swing.

## Results at the design before the margin study

C_U of 320 fF, whole straps, commit 43f99fb. Schematic with wells, tt. The 4 dBm rows are from `make sim`, which runs the first three commands below after the build, and the 10 dBm rows from the two commands after them.

| P_av per tone | state | transient IM3 low / high (dBm) | quasi-static IM3 low / high (dBm) | difference (dB) | IIP3 transient / quasi-static (dBm) |
|---|---|---|---|---|---|
| 4 dBm | OFF | -99.32 / -97.96 | -99.20 / -98.01 | +0.11 / -0.04 | 54.98 / 55.00 |
| 4 dBm | ON | -103.63 / -102.40 | -104.16 / -102.95 | -0.53 / -0.55 | 57.20 / 57.47 |
| 10 dBm | OFF | -81.00 / -79.65 | -81.37 / -80.14 | -0.36 / -0.49 | 54.83 / 55.07 |
| 10 dBm | ON | -85.44 / -84.20 | -86.27 / -85.06 | -0.83 / -0.86 | 57.10 / 57.53 |

The two agree within 1 dB in both states. `cv_poly` fails a difference beyond its `TOLERANCE_DB`, and `tests/test_cv_poly.py` applies the same limit at the chosen width. The OFF state is the worse one by 4.4 dB at 4 dBm.

The extracted cell gives IM3 of -100.69 dBm OFF and -104.72 dBm ON at 4 dBm (IIP3 of 56.35 and 58.36 dBm), 2.7 and 2.3 dB below the schematic, so the OFF state is the worse one on both netlists. At 250 um (commit 66ef1e2) the same bench gave -98.0 and -102.5 dBm.

| figure | command |
|---|---|
| transient, OFF | `.venv/bin/python -m yancap.analysis.twotone --state OFF --pav-dbm 4 --run build/sim/twotone_off` |
| transient, ON | `.venv/bin/python -m yancap.analysis.twotone --state ON --pav-dbm 4 --run build/sim/twotone_on` |
| quasi-static, both states, with the comparison | `.venv/bin/python -m yancap.analysis.cv_poly --run build/sim/cv_poly --twotone-off build/sim/twotone_off/report.txt --twotone-on build/sim/twotone_on/report.txt` |
| transient, 10 dBm | `.venv/bin/python -m yancap.analysis.twotone --state OFF --pav-dbm 10 --run build/sim/twotone_off_10dbm`, and the same with `ON` into `build/sim/twotone_on_10dbm` |
| quasi-static, 10 dBm | `.venv/bin/python -m yancap.analysis.cv_poly --run build/sim/cv_poly_10dbm --pav-dbm 10 --twotone-off build/sim/twotone_off_10dbm/report.txt --twotone-on build/sim/twotone_on_10dbm/report.txt` |
| IM3 and peak swing on A (`a_peak_v`) against power | the transient at `--pav-dbm` 1, 7, 13 and 16 into `build/sim/twotone_off_1dbm` and the like, both states, with the 4 and 10 dBm runs above |
| extracted cell, both states, 4 dBm | `signoff sim --corner tt --at on=0,1 signoff/dtc8.toml twotone` |

Only tt was run for this note.
