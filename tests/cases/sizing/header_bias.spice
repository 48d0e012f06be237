* tt
.lib /kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include /kits/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=3.3
.include "/project/build/pex/dtc_cell_32.wells.spice"
.include "/project/build/netlist/bias.spice"
