One sg13_hv_nmos of the switch, ON: gate and body capacitance and their 2 GHz paths at tt

* CORNERS
.lib cornerMOShv.lib mos_tt
.temp 27

* LEVELS
.param vdd=3.3

* GEOMETRY
* The runner appends switch_width, switch_length and switch_fingers from the design description, so
* the deck holds no geometry of its own.

* GATE PATH
* Drain, source and body move together, so the only AC current is the one into the gate.
xgate x1 g1 x1 x1 sg13_hv_nmos w={switch_width} l={switch_length} ng={switch_fingers} m=1
vgate_x x1 0 dc 0 ac 1
vgate_g g1 0 dc {vdd}

* BODY PATH
* Drain, source and gate move together, so the only AC current is the one into the body.
xbody x2 g2 x2 b2 sg13_hv_nmos w={switch_width} l={switch_length} ng={switch_fingers} m=1
vbody_x x2 0 dc 0 ac 1
vbody_g g2 0 dc {vdd} ac 1
vbody_b b2 0 dc 0

.control
set num_threads=1

let measure_hz = 2e9

* QUASI-STATIC CAPACITANCE AT THE ON BIAS
op
let width_um = @n.xgate.nsg13_hv_nmos[w] * 1e6
let fingers = @n.xgate.nsg13_hv_nmos[nf]
let gate_ff = (@n.xgate.nsg13_hv_nmos[cgg] + @n.xgate.nsg13_hv_nmos[cgsol] + @n.xgate.nsg13_hv_nmos[cgdol]) * 1e15
let body_ff = (@n.xgate.nsg13_hv_nmos[cbs] + @n.xgate.nsg13_hv_nmos[cbd] + @n.xgate.nsg13_hv_nmos[cjs] + @n.xgate.nsg13_hv_nmos[cjd]) * 1e15
print width_um
print fingers
print gate_ff
print body_ff

* PATHS AT 2 GHZ AS R IN SERIES WITH C
ac lin 1 $&measure_hz $&measure_hz
let omega = 2 * pi * measure_hz
let gate_path = 1 / vgate_g#branch
let body_path = 1 / vbody_b#branch
let gate_path_ohm = real(gate_path)
let gate_path_ff = -1 / (omega * imag(gate_path)) * 1e15
let body_path_ohm = real(body_path)
let body_path_ff = -1 / (omega * imag(body_path)) * 1e15
print gate_path_ohm
print gate_path_ff
print body_path_ohm
print body_path_ff
.endc

.end
