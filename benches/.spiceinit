* ngspice init for IHP SG13G2

setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )

* OSDI MODELS
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'

* SOLVER
* KLU factors the rc netlists of the unit cell about 12 times faster than the default solver, with the
* same figures. Without a shunt it finds the noise node of each PSP103 device singular at the operating
* point, so every node gets 1 TOhm to ground, which moves no figure of these benches.
option klu
option rshunt=1e12

* OPERATING POINT
* The plain Newton iteration from the starting values fails on the extracted cell at every corner, so
* the runs go straight to gmin stepping, as signoff's do ([spice] options in signoff/dtc8.toml).
option noopiter
