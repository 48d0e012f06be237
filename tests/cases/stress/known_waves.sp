known waveforms on the probed nets of the stress bench

* CELL STAND-IN
* Ideal sources on the nets that the stress bench probes, under the same hierarchical names.
.subckt known ref
Bn0 n0 ref V = 2.4 + 3 * sin(2 * pi * 2e9 * time) + 0.4 * sin(6 * pi * 2e9 * time + 0.5)
Bn1 n1 ref V = 2.4 + 1.2 * sin(2 * pi * 2e9 * time + 0.3)
Bn2 n2 ref V = 2.4 + 0.5 * sin(2 * pi * 2e9 * time)
Bn3 n3 ref V = 2.4 + 0.2 * sin(2 * pi * 2e9 * time)
Vn4 n4 ref dc 2.4
Bg1 g1 ref V = 1.2 + 0.5 * (v(n0) + v(n1)) - 2.4
Bg2 g2 ref V = 1.2 + 0.5 * (v(n1) + v(n2)) - 2.4
Bg3 g3 ref V = 1.2 + 0.5 * (v(n2) + v(n3)) - 2.4
Bg4 g4 ref V = 1.2 + 0.5 * (v(n3) + v(n4)) - 2.4
Bbody1 body1 ref V = 0.3 * sin(2 * pi * 2e9 * time + 1)
Bbody2 body2 ref V = 0.2 * sin(2 * pi * 2e9 * time + 2)
Bbody3 body3 ref V = 0.1 * sin(2 * pi * 2e9 * time + 3)
Bbody4 body4 ref V = 0.05 * sin(2 * pi * 2e9 * time + 4)
Bring1 ring1 ref V = 3.3 + 0.25 * sin(2 * pi * 2e9 * time)
Bring2 ring2 ref V = 3.3 + 0.15 * sin(2 * pi * 2e9 * time)
Bring3 ring3 ref V = 3.3 + 0.1 * sin(2 * pi * 2e9 * time)
Bring4 ring4 ref V = 3.3 + 0.05 * sin(2 * pi * 2e9 * time)
.ends known

xdut 0 known
VA a 0 dc 0

.control
set num_threads=1
tran 10p 20n 10n 10p

set wr_vecnames
set wr_singlescale
wrdata stress_waveforms.txt v(a) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.body1) v(xdut.body2) v(xdut.body3) v(xdut.body4)
+ v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4)

let vds1 = abs(v(xdut.n0) - v(xdut.n1))
let vds2 = abs(v(xdut.n1) - v(xdut.n2))
let vds3 = abs(v(xdut.n2) - v(xdut.n3))
let vds4 = abs(v(xdut.n3) - v(xdut.n4))
meas tran meas_vds_m1 max vds1 from=15n to=20n
meas tran meas_vds_m2 max vds2 from=15n to=20n
meas tran meas_vds_m3 max vds3 from=15n to=20n
meas tran meas_vds_m4 max vds4 from=15n to=20n

echo frequency_hz = 2e9 > stress_windows.txt
echo early_from_s = 10e-9 >> stress_windows.txt
echo late_from_s = 15e-9 >> stress_windows.txt
echo late_to_s = 20e-9 >> stress_windows.txt
echo meas_vds_m1 = $&meas_vds_m1 >> stress_windows.txt
echo meas_vds_m2 = $&meas_vds_m2 >> stress_windows.txt
echo meas_vds_m3 = $&meas_vds_m3 >> stress_windows.txt
echo meas_vds_m4 = $&meas_vds_m4 >> stress_windows.txt
.endc

.end
