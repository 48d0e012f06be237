* run at tt, 3.3 V, 27 C
.lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=3.3
.include "one_well.rc_wells.spice"
.include cells.spice
xdut T B G 0 VDDH one_well
VT T 0 0
VB B 0 0
VG G 0 0
VDDH VDDH 0 {vdd}
.control
op
.endc
.end
