dtc_cell_32 OFF admittance at A from a 2 GHz sine in a transient run

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* LEVELS
* The OFF levels of benches/cell_cv.sp.
.param vdd=3.3 vddl=1.2 sd_off=2.4 amplitude=1m

* DEVICE UNDER TEST
xdut A B G SD 0 VDDH dtc_cell_32

* START OF THE OPERATING POINT
.nodeset v(xdut.body1)=0 v(xdut.body2)=0 v(xdut.body3)=0 v(xdut.body4)=0
.nodeset v(xdut.ring1)={vdd} v(xdut.ring2)={vdd} v(xdut.ring3)={vdd} v(xdut.ring4)={vdd}

* SOURCES
VA A 0 dc 0 sin(0 {amplitude} 2e9)
VB B 0 dc 0
VG G 0 dc {vddl}
VSD SD 0 dc {sd_off}
VDDH VDDH 0 dc {vdd}

.control
set num_threads=1
tran 1p 4n 0 1p

set wr_vecnames
set wr_singlescale
let voltage = v(a)
let current = -va#branch
wrdata sine.txt voltage current
.endc

.end
