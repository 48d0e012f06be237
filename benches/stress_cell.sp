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
* The tone is on within two periods. The stack nodes, gates, bodies and rings sit behind their bias
* resistors, so the shift that the tone's first periods give their means decays with time constants of
* 20 to 130 ns. A first short run measures that shift, and the stress run starts with each of these nets
* that much the other side of its DC level, so that the tone leaves them near their settled means. The
* two windows end at 100 ns. The post script refines each crest between its samples, so a 20 ps step
* (25 points a period) gives the peaks of a 10 ps step (doc/benches.md).
.param amplitude=8 frequency=2e9 t_ramp=1n
.param t_step=20p t_window=20n t_stop=100n
.param probe_from=2n probe_to=6n
.csparam frequency={frequency}
.csparam t_step={t_step}
.csparam probe_from={probe_from}
.csparam probe_to={probe_to}
.csparam early_from={t_stop - 2 * t_window}
.csparam late_from={t_stop - t_window}
.csparam late_to={t_stop}

* START OF THE STRESS RUN
* The control section sets these from the first short run.
.param start_n0={sd_off} start_n1={sd_off} start_n2={sd_off} start_n3={sd_off} start_n4={sd_off}
.param start_g1={g_off} start_g2={g_off} start_g3={g_off} start_g4={g_off}
.param start_body1=0 start_body2=0 start_body3=0 start_body4=0
.param start_ring1={vdd} start_ring2={vdd} start_ring3={vdd} start_ring4={vdd}
.ic v(xdut.n0)={start_n0}
.ic v(xdut.n1)={start_n1}
.ic v(xdut.n2)={start_n2}
.ic v(xdut.n3)={start_n3}
.ic v(xdut.n4)={start_n4}
.ic v(xdut.g1)={start_g1}
.ic v(xdut.g2)={start_g2}
.ic v(xdut.g3)={start_g3}
.ic v(xdut.g4)={start_g4}
.ic v(xdut.body1)={start_body1}
.ic v(xdut.body2)={start_body2}
.ic v(xdut.body3)={start_body3}
.ic v(xdut.body4)={start_body4}
.ic v(xdut.ring1)={start_ring1}
.ic v(xdut.ring2)={start_ring2}
.ic v(xdut.ring3)={start_ring3}
.ic v(xdut.ring4)={start_ring4}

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
foreach node n0 n1 n2 n3 n4 g1 g2 g3 g4 body1 body2 body3 body4 ring1 ring2 ring3 ring4
  let dc_$node = v(xdut.$node)
end
set plot_dc = $curplot

* FIRST SHORT RUN
* It starts from the DC levels and gives the shift of each slow net's mean over the probe window. It
* stores from time zero, because the first point stored after a start time is off the waveform.
foreach node n0 n1 n2 n3 n4 g1 g2 g3 g4 body1 body2 body3 body4 ring1 ring2 ring3 ring4
  let dc_level = {$plot_dc}.dc_$node
  alterparam start_$node = $&dc_level
end
reset
tran $&t_step $&probe_to 0 $&t_step
linearize
let first = floor(probe_from / t_step)
let last = length(time) - 1
foreach node n0 n1 n2 n3 n4 g1 g2 g3 g4 body1 body2 body3 body4 ring1 ring2 ring3 ring4
  let dc_level = {$plot_dc}.dc_$node
  let shift = mean(v(xdut.$node)[first,last]) - dc_level
  let start = dc_level - shift
  echo "start of $node: DC $&dc_level V, shift $&shift V, start $&start V"
  alterparam start_$node = $&start
end
reset

* STRESS RUN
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
