* dtc_cell_32, extracted by Magic
.subckt dtc_cell_32 A B G SD VSS VDDH
X0 n1 g1 n0 body1 sg13_hv_nmos w=19.23u l=0.45u pre_layout=0
X1 n1 g1 n0 body1 sg13_hv_nmos w=19.23u l=0.45u pre_layout=0
Cw0 n0 VSS 1.2e-15
.ends dtc_cell_32
