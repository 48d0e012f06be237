{cell} ON resistance and 2 GHz capacitance at tt

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.temp 27

* DEVICE UNDER TEST
* {cell} is a cell of the registry: yancap build names it in its copy under build/benches, the runners in theirs.
* The cell and its wells include come from the runner or from signoff, not from this deck.
xdut T B G SD 0 VDDH {cell}

* START OF THE OPERATING POINT
* Without these the OFF point of the tighter wells converges to a false solution with a ring at 9.8 V,
* which the wells check then fails. They set only where Newton starts.
.nodeset v(xdut.body1)=0 v(xdut.body2)=0 v(xdut.body3)=0 v(xdut.body4)=0
.nodeset v(xdut.ring1)=3.3 v(xdut.ring2)=3.3 v(xdut.ring3)=3.3 v(xdut.ring4)=3.3

* SOURCES
* T and B are held at the SD level, which is where the bias resistors put them inside a cell.
* A DC ground on B would give M4 a gate-source voltage of G_OFF and turn the OFF stack on.
VT T 0 dc 0 ac 1
VB B 0 dc 0
VG G 0 dc 3.3
VSD SD 0 dc 0
VDDH VDDH 0 dc 3.3

.control
set num_threads=1

let vddh = 3.3
let limit = 0.1
let measure_hz = 2e9

* ON STATE
op

* Each well's voltages are read from its own isolbox junctions (substrate terminal at 0), not from
* the nets of xdut, so a misspelt net in the wells include shows up here as a floating body or ring.
* Both start from failing values, so a well that cannot be read fails too.
foreach well 1 2 3 4
  let body = vddh
  let ring = 0
  let ring = -@d.xw{$well}.xdnwpsub.doutcaparea[vd]
  let body = @d.xw{$well}.xdpwdnw.dincaparea[vd] + ring
  echo "ON well $well: body $&body V, ring $&ring V"
  if abs(body) > limit
    echo "wells check failed: ON, body of well $well at $&body V, expected 0 V within 0.1 V"
    quit 1
  end
  if abs(ring - vddh) > limit
    echo "wells check failed: ON, ring of well $well at $&ring V, expected $&vddh V within 0.1 V"
    quit 1
  end
end
echo "wells check passed: ON"

* ON resistance from the real part of Z at 1 kHz, bias resistors included
ac lin 1 1e3 1e3
let admittance = -vt#branch / v(t)
let ron_ohm = real(1 / admittance)
print ron_ohm

ac lin 1 $&measure_hz $&measure_hz
let admittance = -vt#branch / v(t)
let con_ff = imag(admittance) / (2 * pi * measure_hz) * 1e15
* omega R_on C_on, R_on and C_on in parallel at T
let wrc_on = imag(admittance) / real(admittance)
print con_ff
print wrc_on

* OFF STATE
alter vg dc = 1.2
alter vsd dc = 2.4
alter vt dc = 2.4
alter vb dc = 2.4
op

foreach well 1 2 3 4
  let body = vddh
  let ring = 0
  let ring = -@d.xw{$well}.xdnwpsub.doutcaparea[vd]
  let body = @d.xw{$well}.xdpwdnw.dincaparea[vd] + ring
  echo "OFF well $well: body $&body V, ring $&ring V"
  if abs(body) > limit
    echo "wells check failed: OFF, body of well $well at $&body V, expected 0 V within 0.1 V"
    quit 1
  end
  if abs(ring - vddh) > limit
    echo "wells check failed: OFF, ring of well $well at $&ring V, expected $&vddh V within 0.1 V"
    quit 1
  end
end
echo "wells check passed: OFF"

ac lin 1 $&measure_hz $&measure_hz
let admittance = -vt#branch / v(t)
let coff_ff = imag(admittance) / (2 * pi * measure_hz) * 1e15
print coff_ff
.endc

.end
