# Two-tone IM3 of the unit cell

We measure the third-order intermodulation of `dtc_cell_32` the way the reference paper (A +70-dBm IIP3 Electrical-Balance Duplexer for Highly Integrated Tunable Front-Ends, Section III and Appendix) defines IIP3 for the balance network. Two equal tones at 1.95 and 2.05 GHz come from a 50 Ohm source into A, with B grounded. The IM3 products at 1.85 and 2.15 GHz are the powers delivered back into the source, and

IIP3 = P_av + (P_av - P_IM3) / 2,

with P_av the available power of one tone and P_IM3 the larger of the two products. Both a transient with an FFT and an independent quasi-static analysis give this figure.

## Transient and FFT

`benches/twotone.sp` ramps the tones in over 60 ns, runs to 240 ns, and stores two 40 ns windows. `yancap/analysis/twotone.py` takes a rectangular FFT of the source current over each window. It refuses a window that is not a whole number of 20 ns periods, because 1.95 GHz completes only 19.5 cycles in one 10 ns beat period, so every tone and product must fall on a bin. It also fails when IM3 is less than 20 dB above the floor read from the empty bins, and when the tone power in the source voltage differs from P_av by more than 0.05 dB.

The default is 4 dBm per tone. There IM3 grows by 3.02 dB per dB between 1 and 4 dBm in both states, while at 10 to 16 dBm the OFF slope rises to 3.08 to 3.46 dB per dB. The swing on A is about 2 V peak, a quarter of the 8 V stress point.

## Quasi-static cross-check

`yancap/analysis/cv_poly.py` computes IM3 without a transient. It fits the capacitance and conductance matrices of one switch device (drain, source and body against the gate) over a DC grid read by AC at 1 kHz, and the C(v) of both junctions of one isolbox, each as a polynomial of order 4 over the swing that the first-order solution gives at the chosen power. A third-order Volterra analysis by the method of nonlinear currents then solves the cell's linear network (from ngspice AC at every mixing frequency) with these elements.

Two findings shaped this model:

- The body does not follow the channel at 2 GHz. In the OFF state M1's drain moves by 0.83 of A, its source by 0.62, its gate by 0.66 and its body only by 0.54, because the well junction holds it, so the drain junction carries most of the swing.
- The wells set the IM3 in both states. With each isolbox replaced by linear capacitors of its own values, the transient's IM3 falls by about 14 dB at 10 dBm. The NBL-to-substrate junction is the largest term.

## Results at the chosen design

Schematic with wells, tt, from `make sim` (which runs the commands below after the build).

| P_av per tone | state | transient IM3 low / high (dBm) | quasi-static IM3 low / high (dBm) | difference (dB) | IIP3 transient / quasi-static (dBm) |
|---|---|---|---|---|---|
| 4 dBm | OFF | -96.77 / -95.43 | -96.75 / -95.54 | +0.02 / -0.11 | 53.71 / 53.77 |
| 4 dBm | ON | -101.60 / -100.42 | -102.03 / -100.87 | -0.43 / -0.46 | 56.21 / 56.44 |
| 10 dBm | OFF | -78.39 / -77.05 | -78.88 / -77.65 | -0.50 / -0.60 | 53.52 / 53.82 |
| 10 dBm | ON | -83.41 / -82.21 | -84.17 / -83.02 | -0.77 / -0.81 | 56.10 / 56.51 |

The two agree within 1 dB in both states, against the 3 dB that `tests/test_cv_poly.py` holds them to at the chosen width. The extracted cell through `signoff sim` (`--at on=0,1` on the `twotone` bench) gave IM3 of -98.0 dBm OFF and -102.5 dBm ON at 4 dBm, so the OFF state is the worse one at 250 um on both netlists.

| figure | command |
|---|---|
| transient, OFF | `.venv/bin/python -m yancap.analysis.twotone --state OFF --pav-dbm 4 --run build/sim/twotone_off` |
| transient, ON | `.venv/bin/python -m yancap.analysis.twotone --state ON --pav-dbm 4 --run build/sim/twotone_on` |
| quasi-static, both states, with the comparison | `.venv/bin/python -m yancap.analysis.cv_poly --run build/sim/cv_poly --twotone-off build/sim/twotone_off/report.txt --twotone-on build/sim/twotone_on/report.txt` |

The 10 dBm rows used `--pav-dbm 10` and their own run folders. Only tt was run for this note.
