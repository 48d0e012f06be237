Quasi-static C-V and I-V of one switch device and one isolation well of the unit cell, OFF and ON

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt

* LEVELS
.param vdd=3.3 vddl=1.2 sd_off=2.4

* GEOMETRY
* The runner sets switch_width, switch_length, switch_fingers, well_length and well_width from the cell
* under test. The deck has no defaults for them, so a run without the cell's geometry stops with an error.

* GRID
* The device grid is centred on the bias and has grid_steps levels on each axis, over +-span. The
* runner sets each span to the two-tone swing of the cell, so these values are only defaults.
.param grid_steps=5 well_steps=21
.param off_drain_span=0.4 off_source_span=0.1 off_body_span=0.3
.param on_drain_span=0.05 on_source_span=0.05 on_body_span=0.15 well_span=0.5
* C and G are read at a frequency far below the cell's RC corners, so that they are quasi-static.
.param probe_hz=1e3

.csparam vdd={vdd}
.csparam vddl={vddl}
.csparam sd_off={sd_off}
.csparam grid_steps={grid_steps}
.csparam off_drain_span={off_drain_span}
.csparam off_source_span={off_source_span}
.csparam off_body_span={off_body_span}
.csparam on_drain_span={on_drain_span}
.csparam on_source_span={on_source_span}
.csparam on_body_span={on_body_span}
.csparam well_steps={well_steps}
.csparam well_span={well_span}
.csparam probe_hz={probe_hz}
.csparam switch_width={switch_width}
.csparam switch_length={switch_length}
.csparam switch_fingers={switch_fingers}
.csparam well_length={well_length}
.csparam well_width={well_width}

* SWITCH DEVICE
* Every terminal has its own source. The gate is the reference, so the grid moves drain, source and body.
XM d g s b sg13_hv_nmos w={switch_width} l={switch_length} ng={switch_fingers} m=1
VD d 0 dc 0 ac 0
VS s 0 dc 0 ac 0
VB b 0 dc 0 ac 0
VGATE g 0 dc 0

* ISOLATION WELL
* Pins as in the wells include: p-well (the body), ring, substrate.
XW well ring substrate isolbox l={well_length} w={well_width}
VWELL well 0 dc 0 ac 0
VRING ring 0 dc {vdd} ac 0
VSUBSTRATE substrate 0 dc 0 ac 0

.control
set num_threads=1
set numdgt=14
set wr_vecnames
set wr_singlescale

let switch_width_um = switch_width * 1e6
let switch_length_um = switch_length * 1e6
let well_length_um = well_length * 1e6
let well_width_um = well_width * 1e6
print switch_width_um
print switch_length_um
print switch_fingers
print well_length_um
print well_width_um
print probe_hz

let omega = 2 * pi * probe_hz
let points = grid_steps ^ 3

* DEVICE GRIDS
* One row a grid point. y_<driven>_<into> is the current into one terminal for 1 V AC on another.
foreach on 0 1
  if $on = 0
    set state = off
    set sweep_file = cv_sweep_off.txt
    let gate_level = vddl
    let channel_level = sd_off
    let drain_span = off_drain_span
    let source_span = off_source_span
    let body_span = off_body_span
  else
    set state = on
    set sweep_file = cv_sweep_on.txt
    let gate_level = vdd
    let channel_level = 0
    let drain_span = on_drain_span
    let source_span = on_source_span
    let body_span = on_body_span
  end
  alter vgate dc = $&gate_level

  setplot const
  let point = vector(points)
  let gate = vector(points)
  let drain = vector(points)
  let source = vector(points)
  let body = vector(points)
  foreach driven d s b
    foreach into d s b
      let y_{$driven}_{$into}_re = vector(points)
      let y_{$driven}_{$into}_im = vector(points)
    end
  end

  let index = 0
  while index < points
    let const.drain[index] = channel_level + drain_span * (2 * floor(index / grid_steps ^ 2) / (grid_steps - 1) - 1)
    let const.source[index] = channel_level + source_span * (2 * (floor(index / grid_steps) % grid_steps) / (grid_steps - 1) - 1)
    let const.body[index] = body_span * (2 * (index % grid_steps) / (grid_steps - 1) - 1)
    let level = const.drain[index]
    alter vd dc = $&level
    let level = const.source[index]
    alter vs dc = $&level
    let level = const.body[index]
    alter vb dc = $&level
    foreach driven d s b
      alter vd acmag = 0
      alter vs acmag = 0
      alter vb acmag = 0
      alter v$driven acmag = 1
      ac lin 1 $&probe_hz $&probe_hz
      let const.y_{$driven}_d_re[index] = real(-vd#branch)
      let const.y_{$driven}_d_im[index] = imag(-vd#branch)
      let const.y_{$driven}_s_re[index] = real(-vs#branch)
      let const.y_{$driven}_s_im[index] = imag(-vs#branch)
      let const.y_{$driven}_b_re[index] = real(-vb#branch)
      let const.y_{$driven}_b_im[index] = imag(-vb#branch)
      destroy
    end
    let index = index + 1
  end

  setplot const
  let const.gate = 0 * const.gate + gate_level
  setscale point
  wrdata $sweep_file gate drain source body y_d_d_re y_d_d_im y_d_s_re y_d_s_im y_d_b_re y_d_b_im y_s_d_re y_s_d_im y_s_s_re y_s_s_im y_s_b_re y_s_b_im y_b_d_re y_b_d_im y_b_s_re y_b_s_im y_b_b_re y_b_b_im
  let {$state}_points = points
  print {$state}_points
end
alter vd acmag = 0
alter vs acmag = 0
alter vb acmag = 0

* WELL JUNCTIONS
* The ring is swept with the p-well and substrate at 0 V, so each junction sees the ring voltage.
* C is the current of each for 1 V AC on the ring.
setplot const
let point = vector(well_steps)
let ring = vector(well_steps)
let well_farads = vector(well_steps)
let substrate_farads = vector(well_steps)
alter vring acmag = 1
let index = 0
while index < well_steps
  let level = vdd - well_span + 2 * well_span * index / (well_steps - 1)
  let const.ring[index] = level
  alter vring dc = $&level
  ac lin 1 $&probe_hz $&probe_hz
  let const.well_farads[index] = imag(vwell#branch) / omega
  let const.substrate_farads[index] = imag(vsubstrate#branch) / omega
  destroy
  let index = index + 1
end
setplot const
setscale point
wrdata cv_sweep_wells.txt ring well_farads substrate_farads
let well_points = well_steps
print well_points
.endc

.end
