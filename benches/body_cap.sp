One rhigh segment, both heads driven and the bulk grounded: body capacitance at 2 GHz at res_typ

* CORNERS
.lib cornerRES.lib res_typ
.temp 27

* SEGMENT
* The runner appends segment_width, segment_length and body_switch (the postsim of the kit model) from
* the drawn values, so the deck holds no geometry of its own.
xsegment head head 0 rhigh w={segment_width} l={segment_length} b=0 postsim={body_switch}
vhead head 0 dc 0 ac 1

.control
set num_threads=1

let measure_hz = 2e9
ac lin 1 $&measure_hz $&measure_hz
let body_ff = -imag(vhead#branch) / (2 * pi * measure_hz) * 1e15
print body_ff
.endc

.end
