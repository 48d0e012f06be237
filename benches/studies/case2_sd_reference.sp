Case 2: SD_OFF from four diode-connected sg13_hv_nmos fed from VDDH
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ

* Each body is tied to its own source, as in an isolated p-well. With every body on VSS the
* body effect lifts the upper drops too far for a 3.3 V feed.
.param wstack=10u lstack=0.45u

vddh vddh 0 dc 3.3

* FEED, 450 kOHM RPPD
xfeed vddh sd_off 0 rppd w=0.5u l=885.9u b=0

* STACK
xm4 sd_off sd_off n3 n3 sg13_hv_nmos w={wstack} l={lstack} ng=1
xm3 n3 n3 n2 n2 sg13_hv_nmos w={wstack} l={lstack} ng=1
xm2 n2 n2 n1 n1 sg13_hv_nmos w={wstack} l={lstack} ng=1
xm1 n1 n1 0 0 sg13_hv_nmos w={wstack} l={lstack} ng=1

.control
set num_threads=1

option temp=27
op
let case2_sd_off_27c_v = v(sd_off)
let case2_supply_27c_ua = -1e6*i(vddh)
print case2_sd_off_27c_v
print case2_supply_27c_ua

option temp=-40
op
let case2_sd_off_m40c_v = v(sd_off)
let case2_supply_m40c_ua = -1e6*i(vddh)
print case2_sd_off_m40c_v
print case2_supply_m40c_ua

option temp=85
op
let case2_sd_off_85c_v = v(sd_off)
let case2_supply_85c_ua = -1e6*i(vddh)
print case2_sd_off_85c_v
print case2_supply_85c_ua

let case2_shift_m40c_v = op2.case2_sd_off_m40c_v - op1.case2_sd_off_27c_v
let case2_shift_85c_v = op3.case2_sd_off_85c_v - op1.case2_sd_off_27c_v
print case2_shift_m40c_v
print case2_shift_85c_v
.endc
.end
