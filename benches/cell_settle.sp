{cell} settling of G and SD from the OFF to the ON levels

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
* No .temp here: ngspice runs at its default of 27 C, and signoff at the corner's own temperature.

* LEVELS
.param vdd=3.3 vddl=1.2 sd_off=2.4
.param step_at=10n edge=1n

* DEVICE UNDER TEST
* {cell} is a cell of the registry: yancap build names it in its copy under build/benches, the runners in theirs.
* The cell and its wells include come from the runner, not from this deck.
xdut A B G SD 0 VDDH {cell}

* SOURCES
* A and B sit at DC 0 as in a bank, so the unit capacitors load the stack ends.
VA A 0 dc 0
VB B 0 dc 0
VG G 0 pulse({vddl} {vdd} {step_at} {edge} {edge} 1 2)
VSD SD 0 pulse({sd_off} 0 {step_at} {edge} {edge} 1 2)
VDDH VDDH 0 dc {vdd}

.control
set num_threads=1

let limit = 0.1

* OFF STATE AT THE START
op

* Each well's voltages are read from its own isolbox junctions (substrate terminal at 0), not from
* the nets of xdut, so a misspelt net in the wells include shows up here as a floating body or ring.
* Both start from failing values, so a well that cannot be read fails too.
let line_vddh = v(vddh)
foreach well 1 2 3 4
  let body = line_vddh
  let ring = 0
  let ring = -@d.xw{$well}.xdnwpsub.doutcaparea[vd]
  let body = @d.xw{$well}.xdpwdnw.dincaparea[vd] + ring
  echo "OFF well $well: body $&body V, ring $&ring V"
  if abs(body) > limit
    echo "wells check failed: OFF, body of well $well at $&body V, expected 0 V within 0.1 V"
    quit 1
  end
  if abs(ring - line_vddh) > limit
    echo "wells check failed: OFF, ring of well $well at $&ring V, expected $&line_vddh V within 0.1 V"
    quit 1
  end
end
echo "wells check passed: OFF"

let sd_level = v(sd)
let g_level = v(g)
foreach node n0 n1 n2 n3 n4
  let level = v(xdut.$node)
  echo "OFF $node at $&level V, SD at $&sd_level V"
  if abs(level - sd_level) > limit
    echo "levels check failed: OFF, $node at $&level V, expected $&sd_level V within 0.1 V"
    quit 1
  end
end
echo "levels check passed: OFF"

* STEP TO THE ON LEVELS
tran 1n 2.5u

let vgs1 = v(xdut.g1) - (v(xdut.n0) + v(xdut.n1)) / 2
let vgs2 = v(xdut.g2) - (v(xdut.n1) + v(xdut.n2)) / 2
let vgs3 = v(xdut.g3) - (v(xdut.n2) + v(xdut.n3)) / 2
let vgs4 = v(xdut.g4) - (v(xdut.n3) + v(xdut.n4)) / 2

let last = length(time) - 1
let vgs_start = v(g)[0] - v(sd)[0]
let vgs_end = v(g)[last] - v(sd)[last]
let swing = vgs_end - vgs_start
let level10 = vgs_end - 0.1 * swing
let level1 = vgs_end - 0.01 * swing
let level_lsb = vgs_end - swing / 255

* Each device must have come within a quarter LSB of its final Vgs, so that the last crossings are real.
let margin = swing / 255 / 4
foreach device 1 2 3 4
  let residual = vgs_end - vgs{$device}[last]
  echo "ON M$device: Vgs short of its final value by $&residual V at the end of the run"
  if abs(residual) > margin
    echo "levels check failed: ON, Vgs of M$device has not settled by the end of the run"
    quit 1
  end
end
echo "levels check passed: ON"

* TAIL TIME CONSTANT AND SETTLING TO 1 LSB IN 255
let g_middle = (v(g)[0] + v(g)[last]) / 2
meas tran step_middle when v(g)=$&g_middle rise=1
meas tran cross10_m1 when vgs1=$&level10 cross=last
meas tran cross1_m1 when vgs1=$&level1 cross=last
meas tran crosslsb_m1 when vgs1=$&level_lsb cross=last
meas tran cross10_m2 when vgs2=$&level10 cross=last
meas tran cross1_m2 when vgs2=$&level1 cross=last
meas tran crosslsb_m2 when vgs2=$&level_lsb cross=last
meas tran cross10_m3 when vgs3=$&level10 cross=last
meas tran cross1_m3 when vgs3=$&level1 cross=last
meas tran crosslsb_m3 when vgs3=$&level_lsb cross=last
meas tran cross10_m4 when vgs4=$&level10 cross=last
meas tran cross1_m4 when vgs4=$&level1 cross=last
meas tran crosslsb_m4 when vgs4=$&level_lsb cross=last

let tau_m1_ns = (cross1_m1 - cross10_m1) / ln(10) * 1e9
let tau_m2_ns = (cross1_m2 - cross10_m2) / ln(10) * 1e9
let tau_m3_ns = (cross1_m3 - cross10_m3) / ln(10) * 1e9
let tau_m4_ns = (cross1_m4 - cross10_m4) / ln(10) * 1e9
let settle_m1_ns = (crosslsb_m1 - step_middle) * 1e9
let settle_m2_ns = (crosslsb_m2 - step_middle) * 1e9
let settle_m3_ns = (crosslsb_m3 - step_middle) * 1e9
let settle_m4_ns = (crosslsb_m4 - step_middle) * 1e9
* SLOWEST DEVICE
* Each figure starts from a failing value, as in the wells check, because a measurement that finds no crossing
* leaves no vector, and the max over it would only print an error and give the max of the other devices.
foreach device 1 2 3 4
  let tau = -1
  let settle = -1
  let tau = tau_m{$device}_ns
  let settle = settle_m{$device}_ns
  if tau <= 0
    echo "settle check failed: no time constant of M$device"
    quit 1
  end
  if settle <= 0
    echo "settle check failed: no settling time of M$device"
    quit 1
  end
end
* max(a, b) = (a + b + |a - b|) / 2
let tau_max_ns = tau_m1_ns
let settle_max_ns = settle_m1_ns
let tau_max_ns = (tau_max_ns + tau_m2_ns + abs(tau_max_ns - tau_m2_ns)) / 2
let settle_max_ns = (settle_max_ns + settle_m2_ns + abs(settle_max_ns - settle_m2_ns)) / 2
let tau_max_ns = (tau_max_ns + tau_m3_ns + abs(tau_max_ns - tau_m3_ns)) / 2
let settle_max_ns = (settle_max_ns + settle_m3_ns + abs(settle_max_ns - settle_m3_ns)) / 2
let tau_max_ns = (tau_max_ns + tau_m4_ns + abs(tau_max_ns - tau_m4_ns)) / 2
let settle_max_ns = (settle_max_ns + settle_m4_ns + abs(settle_max_ns - settle_m4_ns)) / 2
print tau_m1_ns
print tau_m2_ns
print tau_m3_ns
print tau_m4_ns
print settle_m1_ns
print settle_m2_ns
print settle_m3_ns
print settle_m4_ns
print tau_max_ns
print settle_max_ns
.endc

.end
