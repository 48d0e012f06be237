{cell} capacitance and Q at 2 GHz, ON and OFF

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
* No .temp here: ngspice runs at its default of 27 C, and signoff at the corner's own temperature.

* LEVELS
* signoff puts its own vdd and vddl after these, and the last .param wins.
.param vdd=3.3 vddl=1.2 sd_off=2.4 on=1

* DEVICE UNDER TEST
* {cell} is a cell of the registry: yancap build names it in its copy under build/benches, the runners in theirs.
* The cell and its wells include come from the runner or from signoff, not from this deck.
xdut A B G SD 0 VDDH {cell}

* START OF THE OPERATING POINT
* Without these the OFF point of the extracted cell at ss_cold, ss_hot and ff_hot converges to a false
* solution with the wells in breakdown, which the wells check then fails. They set only where Newton starts.
* The stack nodes and gates start at their levels too: without them the ON point of attempt b0 at tt
* (doc/bias.md) found a body at -3.2 V and a ring at 6.5 V.
.nodeset v(xdut.body1)=0 v(xdut.body2)=0 v(xdut.body3)=0 v(xdut.body4)=0
.nodeset v(xdut.ring1)={vdd} v(xdut.ring2)={vdd} v(xdut.ring3)={vdd} v(xdut.ring4)={vdd}
.nodeset v(xdut.n0)={(1 - on)*sd_off} v(xdut.n1)={(1 - on)*sd_off} v(xdut.n2)={(1 - on)*sd_off}
.nodeset v(xdut.n3)={(1 - on)*sd_off} v(xdut.n4)={(1 - on)*sd_off}
.nodeset v(xdut.g1)={vddl + on*(vdd - vddl)} v(xdut.g2)={vddl + on*(vdd - vddl)}
.nodeset v(xdut.g3)={vddl + on*(vdd - vddl)} v(xdut.g4)={vddl + on*(vdd - vddl)}

* SOURCES
* A and B sit at DC 0 as in a bank, so the stack nodes take the SD level through their resistors.
VA A 0 dc 0 ac 1
VB B 0 dc 0
VG G 0 dc {vddl + on*(vdd - vddl)}
VSD SD 0 dc {(1 - on)*sd_off}
VDDH VDDH 0 dc {vdd}

.control
set num_threads=1

let limit = 0.1
let measure_hz = 2e9

* ON STATE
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
  echo "ON well $well: body $&body V, ring $&ring V"
  if abs(body) > limit
    echo "wells check failed: ON, body of well $well at $&body V, expected 0 V within 0.1 V"
    quit 1
  end
  if abs(ring - line_vddh) > limit
    echo "wells check failed: ON, ring of well $well at $&ring V, expected $&line_vddh V within 0.1 V"
    quit 1
  end
end
echo "wells check passed: ON"

let sd_level = v(sd)
let g_level = v(g)
foreach node n0 n1 n2 n3 n4
  let level = v(xdut.$node)
  echo "ON $node at $&level V, SD at $&sd_level V"
  if abs(level - sd_level) > limit
    echo "levels check failed: ON, $node at $&level V, expected $&sd_level V within 0.1 V"
    quit 1
  end
end
foreach node g1 g2 g3 g4
  let level = v(xdut.$node)
  echo "ON $node at $&level V, G at $&g_level V"
  if abs(level - g_level) > limit
    echo "levels check failed: ON, $node at $&level V, expected $&g_level V within 0.1 V"
    quit 1
  end
end
echo "levels check passed: ON"

ac lin 1 $&measure_hz $&measure_hz
let admittance = -va#branch / v(a)
let c_on_ff = imag(admittance) / (2 * pi * measure_hz) * 1e15
let q_on = imag(admittance) / real(admittance)
print c_on_ff
print q_on
set c_on = "$&c_on_ff"

* OFF STATE
alterparam on=0
reset
op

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
foreach node g1 g2 g3 g4
  let level = v(xdut.$node)
  echo "OFF $node at $&level V, G at $&g_level V"
  if abs(level - g_level) > limit
    echo "levels check failed: OFF, $node at $&level V, expected $&g_level V within 0.1 V"
    quit 1
  end
end
echo "levels check passed: OFF"

ac lin 1 $&measure_hz $&measure_hz
let admittance = -va#branch / v(a)
let c_off_ff = imag(admittance) / (2 * pi * measure_hz) * 1e15
let q_off = imag(admittance) / real(admittance)
let ratio = $c_on / c_off_ff
print c_off_ff
print q_off
print ratio
.endc

.end
