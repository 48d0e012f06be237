* cell_a, extracted by Magic
.subckt cell_a A B G VSS
X0 A n1 VSS rhigh l=2.99u w=0.5u b=0 postsim=1
X1 n1 G VSS rppd l=4u w=0.5u b=0 postsim=1
X2 B G A VSS sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X3 A B cap_cmim l=13.165u w=13.165u
Cw0 VSS net_float 2.6713e-16
R0 A A__1 0.5
Rfloat0 net_float 0 1e15
.ends cell_a
