wells junctions of dtc_cell_32 at rest, rings at 3.3 V

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cell.spice
.include wells.spice

xdut A B G SD 0 VDDH dtc_cell_32
VA A 0 0
VB B 0 0
VG G 0 0
VSD SD 0 0
VDDH VDDH 0 3.3

.control
set num_threads=1
op
* PRINTS
.endc
.end
