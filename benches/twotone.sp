{cell} two-tone IM3 at 1.95 and 2.05 GHz from a 50 Ohm source

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* LEVELS
* signoff puts its own vdd and vddl after these, and the last .param wins.
.param vdd=3.3 vddl=1.2 sd_off=2.4 on=1

* DEVICE UNDER TEST
* {cell} is a cell of the registry: yancap build names it in its copy under build/benches, the runners in theirs.
* The cell and its wells include come from the runner or from signoff, not from this deck.
xdut A B G SD 0 VDDH {cell}

* TONES
* pav_dbm is the available power of each tone. At 4 dBm the OFF cell sees 2 V peak on A, a quarter of
* the 8 V stress point, and IM3 grows by 3.02 dB/dB from 1 to 4 dBm. Both tones and both IM3 products
* fall on bins of any window that is a whole number of 20 ns, the common period of 1.95 and 2.05 GHz.
.param pav_dbm=4 r_source=50 f1=1.95e9 f2=2.05e9
.param amplitude={sqrt(8 * r_source * 1e-3 * pow(10, pav_dbm / 10))}

* TIMING
* The tones are on within 1 ns. A first short run of one common period measures how far they move the
* mean of each net behind a bias resistor, and the main run starts that far the other side of its DC
* level, as in stress_cell.sp. The post prints the change between the two windows. A 5 ps step moved
* IM3 by under 0.03 dB.
.param t_ramp=1n t_step=10p t_window=40n t_stop=120n t_margin=1n
.param probe_from=2n probe_to=22n

* START OF THE MAIN RUN
* The control section sets these from the first short run.
.param start_n0={(1 - on) * sd_off} start_n1={(1 - on) * sd_off} start_n2={(1 - on) * sd_off}
.param start_n3={(1 - on) * sd_off} start_n4={(1 - on) * sd_off}
.param start_g1={vddl + on * (vdd - vddl)} start_g2={vddl + on * (vdd - vddl)}
.param start_g3={vddl + on * (vdd - vddl)} start_g4={vddl + on * (vdd - vddl)}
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

* VALUES FOR THE CONTROL SECTION
.csparam on={on}
.csparam pav_dbm={pav_dbm}
.csparam r_source={r_source}
.csparam f1={f1}
.csparam f2={f2}
.csparam t_step={t_step}
.csparam probe_from={probe_from}
.csparam probe_to={probe_to}
.csparam store_from={t_stop - 2 * t_window - t_margin}
.csparam early_from={t_stop - 2 * t_window}
.csparam late_from={t_stop - t_window}
.csparam late_to={t_stop}

* reltol is tightened as in stress_cell.sp, where the wells behind their resistors drifted with the
* number of time steps at the default.
.options reltol=1e-4

* SOURCES
* The current into A is read from VPROBE.
BS S 0 V = {amplitude} * min(time / {t_ramp}, 1) * (sin(2 * pi * {f1} * time) + sin(2 * pi * {f2} * time))
RS S P {r_source}
VPROBE P A dc 0
VB B 0 dc 0
VG G 0 dc {vddl + on * (vdd - vddl)}
VSD SD 0 dc {(1 - on) * sd_off}
VDDH VDDH 0 dc {vdd}

.control
set num_threads=1

let limit = 0.1
if on = 1
  set state = ON
else
  set state = OFF
end

* WELLS AND LEVELS CHECK
* Each well's voltages are read from its own isolbox junctions (substrate terminal at 0), so a
* misspelt net in the wells include shows up as a floating body or ring. Both start from failing values.
op
let line_vddh = v(vddh)
foreach well 1 2 3 4
  let body = line_vddh
  let ring = 0
  let ring = -@d.xw{$well}.xdnwpsub.doutcaparea[vd]
  let body = @d.xw{$well}.xdpwdnw.dincaparea[vd] + ring
  echo "$state well $well: body $&body V, ring $&ring V"
  if abs(body) > limit
    echo "Error: wells check failed, $state, body of well $well at $&body V, expected 0 V within 0.1 V"
    quit 1
  end
  if abs(ring - line_vddh) > limit
    echo "Error: wells check failed, $state, ring of well $well at $&ring V, expected $&line_vddh V within 0.1 V"
    quit 1
  end
end
echo "wells check passed"

let sd_level = v(sd)
let g_level = v(g)
foreach node n0 n1 n2 n3 n4
  let level = v(xdut.$node)
  if abs(level - sd_level) > limit
    echo "Error: levels check failed, $state, $node at $&level V, expected $&sd_level V within 0.1 V"
    quit 1
  end
end
foreach node g1 g2 g3 g4
  let level = v(xdut.$node)
  if abs(level - g_level) > limit
    echo "Error: levels check failed, $state, $node at $&level V, expected $&g_level V within 0.1 V"
    quit 1
  end
end
echo "levels check passed"

* FIRST SHORT RUN
* It starts from the DC levels, and it stores from time zero because the first point stored after a
* start time is off the waveform.
foreach node n0 n1 n2 n3 n4 g1 g2 g3 g4 body1 body2 body3 body4 ring1 ring2 ring3 ring4
  let dc_$node = v(xdut.$node)
end
set plot_dc = $curplot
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

* TRANSIENT
* Storage starts t_margin ahead of the early window, because the first stored point of a transient
* with a start time is off the waveform (12 uA in 5 mA) and would leak into every bin of that window.
* linearize puts the waveforms on the fixed step of the FFT, and its interpolation takes at most
* 0.02 dB off each line.
tran $&t_step $&late_to $&store_from $&t_step
linearize v(s) v(a) i(vprobe)

* WAVEFORMS
* Twelve digits, because IM3 lies about 90 dB under the tones.
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata twotone_waveforms.txt v(s) v(a) i(vprobe)

* RUN
echo state_on = $&on > twotone_run.txt
echo pav_dbm = $&pav_dbm >> twotone_run.txt
echo r_source_ohm = $&r_source >> twotone_run.txt
echo f1_hz = $&f1 >> twotone_run.txt
echo f2_hz = $&f2 >> twotone_run.txt
echo early_from_s = $&early_from >> twotone_run.txt
echo late_from_s = $&late_from >> twotone_run.txt
echo late_to_s = $&late_to >> twotone_run.txt
echo state_on = $&on
echo pav_dbm = $&pav_dbm
.endc
.end
