{cell} capacitance and Q at 2 GHz, ON and OFF

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
* No .temp here: ngspice runs at its default of 27 C, and signoff at the corner's own temperature.

* LEVELS
* signoff puts its own vdd and vddl after these, and the last .param wins.
.param vdd=3.3 vddl=1.2 sd_off=2.4
.csparam on_gate={vdd}
.csparam on_sd=0

* DEVICE UNDER TEST
* {cell} is a cell of the registry: yancap build names it in its copy under build/benches, the runners in theirs.
* The cell and its wells include come from the runner or from signoff, not from this deck.
xdut A B G SD 0 VDDH {cell}

* START OF THE OPERATING POINT
* Without these the ON point of the extracted cell at ss_cold and ff_cold converges to a false solution
* with every body near -9 V and every ring near 0.1 V, which the wells check then fails. They set only
* where Newton starts.
.nodeset v(xdut.body1)=0 v(xdut.body2)=0 v(xdut.body3)=0 v(xdut.body4)=0
.nodeset v(xdut.ring1)={vdd} v(xdut.ring2)={vdd} v(xdut.ring3)={vdd} v(xdut.ring4)={vdd}

* SOURCES
* A and B sit at DC 0 as in a bank, so the stack nodes take the SD level through their resistors.
VA A 0 dc 0 ac 1
VB B 0 dc 0
VG G 0 dc {vddl}
VSD SD 0 dc {sd_off}
VDDH VDDH 0 dc {vdd}

.control
set num_threads=1

let limit = 0.1
let measure_hz = 2e9

* STATES
* OFF first, then ON by alter of G and SD in the same run, with no reset of the netlist.
let index = 0
foreach state off on
  if index > 0
    alter vg dc = $&on_gate
    alter vsd dc = $&on_sd
  end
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
    echo "$state well $well: body $&body V, ring $&ring V"
    if abs(body) > limit
      echo "wells check failed: $state, body of well $well at $&body V, expected 0 V within 0.1 V"
      quit 1
    end
    if abs(ring - line_vddh) > limit
      echo "wells check failed: $state, ring of well $well at $&ring V, expected $&line_vddh V within 0.1 V"
      quit 1
    end
  end
  echo "wells check passed: $state"

  let sd_level = v(sd)
  let g_level = v(g)
  foreach node n0 n1 n2 n3 n4
    let level = v(xdut.$node)
    echo "$state $node at $&level V, SD at $&sd_level V"
    if abs(level - sd_level) > limit
      echo "levels check failed: $state, $node at $&level V, expected $&sd_level V within 0.1 V"
      quit 1
    end
  end
  foreach node g1 g2 g3 g4
    let level = v(xdut.$node)
    echo "$state $node at $&level V, G at $&g_level V"
    if abs(level - g_level) > limit
      echo "levels check failed: $state, $node at $&level V, expected $&g_level V within 0.1 V"
      quit 1
    end
  end
  echo "levels check passed: $state"

  * Each state's figures stay in its own ac plot, which the end of the run reads back by name.
  ac lin 1 $&measure_hz $&measure_hz
  let admittance = -va#branch / v(a)
  let c_ff = imag(admittance) / (2 * pi * measure_hz) * 1e15
  let q = imag(admittance) / real(admittance)
  set plot_$state = $curplot
  let index = index + 1
end

let c_off_ff = {$plot_off}.c_ff
let q_off = {$plot_off}.q
let c_on_ff = {$plot_on}.c_ff
let q_on = {$plot_on}.q
let ratio = c_on_ff / c_off_ff
print c_on_ff
print q_on
print c_off_ff
print q_off
print ratio
.endc

.end
