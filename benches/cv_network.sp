{cell} small-signal transfers at the two-tone frequencies, OFF and ON, for the polynomial IM3

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* LEVELS
.param vdd=3.3 vddl=1.2 sd_off=2.4 on=0

* TONES
* The same source and tones as twotone.sp.
.param r_source=50 f1=1.95e9 f2=2.05e9
.csparam r_source={r_source}
.csparam f1={f1}
.csparam f2={f2}

* DEVICE UNDER TEST
* {cell} is a cell of the registry: yancap build names it in its copy under build/benches, the runners in theirs.
* The cell and its wells include come from the runner, not from this deck.
xdut A B G SD 0 VDDH {cell}

* START OF THE OPERATING POINT
* As in cell_cv.sp.
.nodeset v(xdut.body1)=0 v(xdut.body2)=0 v(xdut.body3)=0 v(xdut.body4)=0
.nodeset v(xdut.ring1)={vdd} v(xdut.ring2)={vdd} v(xdut.ring3)={vdd} v(xdut.ring4)={vdd}

* SOURCES
VSOURCE S 0 dc 0 ac 0
RS S A {r_source}
VB B 0 dc 0
VG G 0 dc {vddl + on*(vdd - vddl)}
VSD SD 0 dc {(1 - on)*sd_off}
VDDH VDDH 0 dc {vdd}

* INJECTIONS
* Each carries the nonlinear current of one element: a device terminal (drawn from the terminal and
* returned at the gate) or a well junction (drawn from the ring). They are zero except when driven.
I1D xdut.n0 xdut.g1 dc 0 ac 0
I1S xdut.n1 xdut.g1 dc 0 ac 0
I1B xdut.body1 xdut.g1 dc 0 ac 0
I2D xdut.n1 xdut.g2 dc 0 ac 0
I2S xdut.n2 xdut.g2 dc 0 ac 0
I2B xdut.body2 xdut.g2 dc 0 ac 0
I3D xdut.n2 xdut.g3 dc 0 ac 0
I3S xdut.n3 xdut.g3 dc 0 ac 0
I3B xdut.body3 xdut.g3 dc 0 ac 0
I4D xdut.n3 xdut.g4 dc 0 ac 0
I4S xdut.n4 xdut.g4 dc 0 ac 0
I4B xdut.body4 xdut.g4 dc 0 ac 0
IW1P xdut.ring1 xdut.body1 dc 0 ac 0
IW1N xdut.ring1 0 dc 0 ac 0
IW2P xdut.ring2 xdut.body2 dc 0 ac 0
IW2N xdut.ring2 0 dc 0 ac 0
IW3P xdut.ring3 xdut.body3 dc 0 ac 0
IW3N xdut.ring3 0 dc 0 ac 0
IW4P xdut.ring4 xdut.body4 dc 0 ac 0
IW4N xdut.ring4 0 dc 0 ac 0

.control
set num_threads=1
set numdgt=14
set wr_vecnames
set wr_singlescale

let limit = 0.1
let r_source_ohm = r_source
let f1_hz = f1
let f2_hz = f2
print r_source_ohm
print f1_hz
print f2_hz

* Tones, difference, second harmonics and both third-order products.
setplot const
let frequencies = vector(7)
let frequencies[0] = f1
let frequencies[1] = f2
let frequencies[2] = f2 - f1
let frequencies[3] = 2 * f1
let frequencies[4] = 2 * f2
let frequencies[5] = 2 * f1 - f2
let frequencies[6] = 2 * f2 - f1
let rows = 1 + 21 * 7

foreach on 0 1
  if $on = 0
    set state = off
    set network_file = cv_network_off.txt
  else
    set state = on
    set network_file = cv_network_on.txt
  end

  * TABLE
  * Row 0 holds the operating point (drive 0, 0 Hz). Then for each drive and frequency: drive 1 is
  * 1 V AC at the source, and drives 2 to 21 are 1 A in the injections, in the order of the columns.
  * The table is built in the const plot, which outlives the plot of each analysis.
  setplot const
  let point = vector(rows)
  let drive = vector(rows)
  let hz = vector(rows)
  let a_re = vector(rows)
  let a_im = vector(rows)
  foreach element m1_d m1_s m1_b m2_d m2_s m2_b m3_d m3_s m3_b m4_d m4_s m4_b w1_pwell w1_nbl w2_pwell w2_nbl w3_pwell w3_nbl w4_pwell w4_nbl
    let {$element}_re = vector(rows)
    let {$element}_im = vector(rows)
  end

  alterparam on=$on
  reset
  op

  * WELLS CHECK
  * Each well's voltages are read from its own isolbox junctions, as in cell_cv.sp.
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

  * LEVELS CHECK
  let sd_level = v(sd)
  let g_level = v(g)
  foreach node n0 n1 n2 n3 n4
    let level = v(xdut.$node)
    if abs(level - sd_level) > limit
      echo "levels check failed: $state, $node at $&level V, expected $&sd_level V within 0.1 V"
      quit 1
    end
  end
  foreach node g1 g2 g3 g4
    let level = v(xdut.$node)
    if abs(level - g_level) > limit
      echo "levels check failed: $state, $node at $&level V, expected $&g_level V within 0.1 V"
      quit 1
    end
  end
  echo "levels check passed: $state"

  * OPERATING POINT ROW
  let const.hz[0] = 0
  let const.drive[0] = 0
  let const.a_re[0] = v(a)
  foreach device 1 2 3 4
    let const.m{$device}_s_re[0] = v(xdut.n{$device}) - v(xdut.g{$device})
    let const.m{$device}_b_re[0] = v(xdut.body{$device}) - v(xdut.g{$device})
    let const.w{$device}_pwell_re[0] = v(xdut.ring{$device}) - v(xdut.body{$device})
    let const.w{$device}_nbl_re[0] = v(xdut.ring{$device})
  end
  * The drain of device k is stack node k - 1.
  let const.m1_d_re[0] = v(xdut.n0) - v(xdut.g1)
  let const.m2_d_re[0] = v(xdut.n1) - v(xdut.g2)
  let const.m3_d_re[0] = v(xdut.n2) - v(xdut.g3)
  let const.m4_d_re[0] = v(xdut.n3) - v(xdut.g4)

  * TRANSFERS
  * The counters live in the const plot too, so that they outlive each analysis.
  setplot const
  let row = 1
  let index = 1
  foreach source vsource i1d i1s i1b i2d i2s i2b i3d i3s i3b i4d i4s i4b iw1p iw1n iw2p iw2n iw3p iw3n iw4p iw4n
    foreach quiet vsource i1d i1s i1b i2d i2s i2b i3d i3s i3b i4d i4s i4b iw1p iw1n iw2p iw2n iw3p iw3n iw4p iw4n
      alter $quiet acmag = 0
    end
    alter $source acmag = 1
    let step = 0
    while step < 7
      let tone_hz = const.frequencies[step]
      ac lin 1 $&tone_hz $&tone_hz
      let const.drive[row] = index
      let const.hz[row] = tone_hz
      let const.a_re[row] = real(v(a))
      let const.a_im[row] = imag(v(a))
      foreach device 1 2 3 4
        let const.m{$device}_s_re[row] = real(v(xdut.n{$device}) - v(xdut.g{$device}))
        let const.m{$device}_s_im[row] = imag(v(xdut.n{$device}) - v(xdut.g{$device}))
        let const.m{$device}_b_re[row] = real(v(xdut.body{$device}) - v(xdut.g{$device}))
        let const.m{$device}_b_im[row] = imag(v(xdut.body{$device}) - v(xdut.g{$device}))
        let const.w{$device}_pwell_re[row] = real(v(xdut.ring{$device}) - v(xdut.body{$device}))
        let const.w{$device}_pwell_im[row] = imag(v(xdut.ring{$device}) - v(xdut.body{$device}))
        let const.w{$device}_nbl_re[row] = real(v(xdut.ring{$device}))
        let const.w{$device}_nbl_im[row] = imag(v(xdut.ring{$device}))
      end
      let const.m1_d_re[row] = real(v(xdut.n0) - v(xdut.g1))
      let const.m1_d_im[row] = imag(v(xdut.n0) - v(xdut.g1))
      let const.m2_d_re[row] = real(v(xdut.n1) - v(xdut.g2))
      let const.m2_d_im[row] = imag(v(xdut.n1) - v(xdut.g2))
      let const.m3_d_re[row] = real(v(xdut.n2) - v(xdut.g3))
      let const.m3_d_im[row] = imag(v(xdut.n2) - v(xdut.g3))
      let const.m4_d_re[row] = real(v(xdut.n3) - v(xdut.g4))
      let const.m4_d_im[row] = imag(v(xdut.n3) - v(xdut.g4))
      destroy
      let row = row + 1
      let step = step + 1
    end
    let index = index + 1
  end

  setplot const
  setscale point
  wrdata $network_file drive hz a_re a_im m1_d_re m1_d_im m1_s_re m1_s_im m1_b_re m1_b_im m2_d_re m2_d_im m2_s_re m2_s_im m2_b_re m2_b_im m3_d_re m3_d_im m3_s_re m3_s_im m3_b_re m3_b_im m4_d_re m4_d_im m4_s_re m4_s_im m4_b_re m4_b_im w1_pwell_re w1_pwell_im w1_nbl_re w1_nbl_im w2_pwell_re w2_pwell_im w2_nbl_re w2_nbl_im w3_pwell_re w3_pwell_im w3_nbl_re w3_nbl_im w4_pwell_re w4_pwell_im w4_nbl_re w4_nbl_im
  let {$state}_rows = row
  print {$state}_rows
end
.endc

.end
