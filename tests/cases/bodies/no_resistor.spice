* cell_a, extracted by Magic
.subckt cell_a A B VSS
X0 A B cap_cmim l=13.165u w=13.165u
Cw0 A VSS 1e-15
.ends cell_a
