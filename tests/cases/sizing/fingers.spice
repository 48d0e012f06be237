* four switch devices of 192.3 um as ten fingers each, in the shape of the extraction that signoff hands the sizing bench
.subckt dtc_cell_32 A B G SD VSS VDDH
X0 n1__label21xt0 g1__label7xt1 n0__label20xt0 body1__label5xt0 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X1 n1__label21xt1 g1__label7xt1 n0__label20xt1 body1__label5xt1 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X2 n1__label21xt2 g1__label7xt1 n0__label20xt2 body1__label5xt2 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X3 n1__label21xt3 g1__label7xt1 n0__label20xt3 body1__label5xt3 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X4 n1__label21xt4 g1__label7xt1 n0__label20xt4 body1__label5xt4 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X5 n1__label21xt5 g1__label7xt1 n0__label20xt5 body1__label5xt5 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X6 n1__label21xt6 g1__label7xt1 n0__label20xt6 body1__label5xt6 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X7 n1__label21xt7 g1__label7xt1 n0__label20xt7 body1__label5xt7 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X8 n1__label21xt8 g1__label7xt1 n0__label20xt8 body1__label5xt8 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X9 n1__label21xt9 g1__label7xt1 n0__label20xt9 body1__label5xt9 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X10 n2__label22xt0 g2__label8xt1 n1__label21xt0 body2__label6xt0 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X11 n2__label22xt1 g2__label8xt1 n1__label21xt1 body2__label6xt1 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X12 n2__label22xt2 g2__label8xt1 n1__label21xt2 body2__label6xt2 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X13 n2__label22xt3 g2__label8xt1 n1__label21xt3 body2__label6xt3 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X14 n2__label22xt4 g2__label8xt1 n1__label21xt4 body2__label6xt4 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X15 n2__label22xt5 g2__label8xt1 n1__label21xt5 body2__label6xt5 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X16 n2__label22xt6 g2__label8xt1 n1__label21xt6 body2__label6xt6 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X17 n2__label22xt7 g2__label8xt1 n1__label21xt7 body2__label6xt7 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X18 n2__label22xt8 g2__label8xt1 n1__label21xt8 body2__label6xt8 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X19 n2__label22xt9 g2__label8xt1 n1__label21xt9 body2__label6xt9 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X20 n3__label23xt0 g3__label9xt1 n2__label22xt0 body3__label7xt0 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X21 n3__label23xt1 g3__label9xt1 n2__label22xt1 body3__label7xt1 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X22 n3__label23xt2 g3__label9xt1 n2__label22xt2 body3__label7xt2 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X23 n3__label23xt3 g3__label9xt1 n2__label22xt3 body3__label7xt3 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X24 n3__label23xt4 g3__label9xt1 n2__label22xt4 body3__label7xt4 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X25 n3__label23xt5 g3__label9xt1 n2__label22xt5 body3__label7xt5 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X26 n3__label23xt6 g3__label9xt1 n2__label22xt6 body3__label7xt6 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X27 n3__label23xt7 g3__label9xt1 n2__label22xt7 body3__label7xt7 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X28 n3__label23xt8 g3__label9xt1 n2__label22xt8 body3__label7xt8 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X29 n3__label23xt9 g3__label9xt1 n2__label22xt9 body3__label7xt9 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X30 n4__label24xt0 g4__label10xt1 n3__label23xt0 body4__label8xt0 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X31 n4__label24xt1 g4__label10xt1 n3__label23xt1 body4__label8xt1 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X32 n4__label24xt2 g4__label10xt1 n3__label23xt2 body4__label8xt2 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X33 n4__label24xt3 g4__label10xt1 n3__label23xt3 body4__label8xt3 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X34 n4__label24xt4 g4__label10xt1 n3__label23xt4 body4__label8xt4 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X35 n4__label24xt5 g4__label10xt1 n3__label23xt5 body4__label8xt5 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X36 n4__label24xt6 g4__label10xt1 n3__label23xt6 body4__label8xt6 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X37 n4__label24xt7 g4__label10xt1 n3__label23xt7 body4__label8xt7 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X38 n4__label24xt8 g4__label10xt1 n3__label23xt8 body4__label8xt8 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X39 n4__label24xt9 g4__label10xt1 n3__label23xt9 body4__label8xt9 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X40 net_0_45_n15_45 net_1_05_n15_45 VSS rhigh l=2.99u w=0.5u b=0 postsim=0
.ends dtc_cell_32
