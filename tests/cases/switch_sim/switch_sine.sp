dtc_switch admittance at T from a 2 GHz sine in a transient run

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.temp 27

* LEVELS
* on=1 gives the ON levels of benches/switch.sp, on=0 its OFF levels.
.param on=1 sd_off=2.4 amplitude=1m

* DEVICE UNDER TEST
xdut T B G SD 0 VDDH dtc_switch

* SOURCES
VT T 0 dc {(1 - on)*sd_off} sin({(1 - on)*sd_off} {amplitude} 2e9)
VB B 0 dc {(1 - on)*sd_off}
VG G 0 dc {1.2 + on*2.1}
VSD SD 0 dc {(1 - on)*sd_off}
VDDH VDDH 0 dc 3.3

.control
set num_threads=1
tran 1p 4n 0 1p

set wr_vecnames
set wr_singlescale
let voltage = v(t)
let current = -vt#branch
wrdata sine.txt voltage current
.endc

.end
