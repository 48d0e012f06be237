* body1 and the fingers of g1 of dtc_cell_32 with a body tap on each side, extracted by Magic
.subckt dtc_cell_32 A B G SD VSS VDDH
X17 n1__label17xt1 g1__label3xt1 n0__label20xt2 body1__label1xt3 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X27 n1__label17xt2 g1__label3xt1 n0__label20xt3 body1__label1xt5 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X60 n0__label20xt5 g1__label3xt1 n1__label17xt3 body1__label1xt8 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X76 n0__label20xt4 g1__label3xt1 n1__label17xt2 body1__label1xt6 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X89 n1__label17xt5 g1__label3xt1 n0__label20xt1 body1__label1xt1 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X102 n1__label17xt6 g1__label3xt1 n0__label20xt5 body1__label1xt9 sg13_hv_nmos ad=6.5382p pd=39.14u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X138 n0__label20xt3 g1__label3xt1 n1__label17xt1 body1__label1xt4 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X169 n1__label17xt3 g1__label3xt1 n0__label20xt4 body1__label1xt7 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X185 n0__label20xt2 g1__label3xt1 n1__label17xt5 body1__label1xt2 sg13_hv_nmos ad=3.6537p pd=19.61u as=3.6537p ps=19.61u w=19.23u l=0.45u pre_layout=0
X204 n0__label20xt1 g1__label3xt1 n1__label17xt4 body1__label1xt0 sg13_hv_nmos ad=3.6537p pd=19.61u as=6.5382p ps=39.14u w=19.23u l=0.45u pre_layout=0
Rw353 body1__label1xn1 body1__label1xt0 190.746
Rw354 body1__label1xn1 body1__label1xt9 240.156
Rw355 body1__label1xn1 body1__label1xt10 90.483
Rw356 body1 body1__label1xn1 0.75612
Rw357 body1 body1__label1xt10 409.709
Rw358 body1 body1__label1xt9 1094.36
Rw359 body1__label1xt0 body1__label1xt1 118.403
Rw360 body1__label1xt1 body1__label1xt2 118.403
Rw361 body1__label1xt2 body1__label1xt3 118.403
Rw362 body1__label1xt3 body1__label1xt4 118.403
Rw363 body1__label1xt4 body1__label1xt5 118.403
Rw364 body1__label1xt5 body1__label1xt6 118.403
Rw365 body1__label1xt6 body1__label1xt7 118.403
Rw366 body1__label1xt7 body1__label1xt8 118.403
Rw367 body1__label1xt8 body1__label1xt9 118.403
Rw368 body1__label1xt10 body1__label1xt9 10978
.ends dtc_cell_32
