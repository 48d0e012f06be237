{cell} OFF-state stress at 8 V peak and 2 GHz

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* DEVICE UNDER TEST
* {cell} is a cell of the registry: yancap build names it in its copy under build/benches, the runners in theirs.
* The wells come from [spice] include in signoff/dtc8.toml and reach the nets of xdut by name.
xdut A B G SD 0 VDDH {cell}

* OFF LEVELS
* g_off and sd_off come from the build's bias include, written from the description's [bias] table.

* TONE AND TIMING
* The tone ramps up because the isolbox model does not converge on a full swing from time zero.
* The wells' self-bias settles with a time constant near 90 ns, so 400 ns leaves the two windows at the
* end under 1 mV apart at every corner. Only those two windows are stored. A 10 ps step (50 points a
* period) gave peaks within 3 mV of a 5 ps step.
.param amplitude=8 frequency=2e9 t_ramp=60n
.param t_step=10p t_window=20n t_stop=400n
.csparam frequency={frequency}
.csparam t_step={t_step}
.csparam early_from={t_stop - 2 * t_window}
.csparam late_from={t_stop - t_window}
.csparam late_to={t_stop}

* reltol is tightened because at the default of 1e-3 the gates, bodies and rings behind their bias
* resistors drift with the number of time steps.
.options reltol=1e-4

* SOURCES
BA A 0 V = {amplitude} * min(time / {t_ramp}, 1) * sin(2 * pi * {frequency} * time)
VB B 0 dc 0
VG G 0 dc {g_off}
VSD SD 0 dc {sd_off}
VDDH VDDH 0 dc {vdd}

.control
set num_threads=1

* WELLS CHECK
* Each well's voltages are read from its own isolbox junctions (substrate terminal at 0), so a
* misspelt net in the wells include shows up as a floating body or ring. Both start from failing values.
op
let vddh = v(vddh)
let limit = 0.1
foreach well 1 2 3 4
  let body = vddh
  let ring = 0
  let ring = -@d.xw{$well}.xdnwpsub.doutcaparea[vd]
  let body = @d.xw{$well}.xdpwdnw.dincaparea[vd] + ring
  echo "OFF well $well: body $&body V, ring $&ring V"
  if abs(body) > limit
    echo "Error: wells check failed, body of well $well at $&body V, expected 0 V within 0.1 V"
    quit 1
  end
  if abs(ring - vddh) > limit
    echo "Error: wells check failed, ring of well $well at $&ring V, expected $&vddh V within 0.1 V"
    quit 1
  end
end
echo "wells check passed: OFF"

* TRANSIENT
tran $&t_step $&late_to $&early_from $&t_step
echo "early window from $&early_from s to $&late_from s, late window to $&late_to s"

* WAVEFORMS
set wr_vecnames
set wr_singlescale
wrdata stress_waveforms.txt v(a) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.body1) v(xdut.body2) v(xdut.body3) v(xdut.body4)
+ v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4)

* MEASURED PEAK VDS
* A second computation of the late window, which the post script compares with its own.
let vds1 = abs(v(xdut.n0) - v(xdut.n1))
let vds2 = abs(v(xdut.n1) - v(xdut.n2))
let vds3 = abs(v(xdut.n2) - v(xdut.n3))
let vds4 = abs(v(xdut.n3) - v(xdut.n4))
meas tran meas_vds_m1 max vds1 from=$&late_from to=$&late_to
meas tran meas_vds_m2 max vds2 from=$&late_from to=$&late_to
meas tran meas_vds_m3 max vds3 from=$&late_from to=$&late_to
meas tran meas_vds_m4 max vds4 from=$&late_from to=$&late_to

* WINDOWS
echo frequency_hz = $&frequency > stress_windows.txt
echo early_from_s = $&early_from >> stress_windows.txt
echo late_from_s = $&late_from >> stress_windows.txt
echo late_to_s = $&late_to >> stress_windows.txt
echo meas_vds_m1 = $&meas_vds_m1 >> stress_windows.txt
echo meas_vds_m2 = $&meas_vds_m2 >> stress_windows.txt
echo meas_vds_m3 = $&meas_vds_m3 >> stress_windows.txt
echo meas_vds_m4 = $&meas_vds_m4 >> stress_windows.txt
.endc
.end
