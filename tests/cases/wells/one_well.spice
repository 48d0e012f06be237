* one_well in the shape of an rc extraction: two fingers, each on its own body piece
.subckt one_well T B G VSS VDDH
X0 T G mid body1__label1xt1 sg13_hv_nmos ad=1.2p pd=6.4u as=1.2p ps=6.4u w=6u l=0.45u pre_layout=0
X1 mid G B body1__label1xt0 sg13_hv_nmos ad=1.2p pd=6.4u as=1.2p ps=6.4u w=6u l=0.45u pre_layout=0
X2 body1__label1xt2 VSS VSS rhigh l=3.815u w=0.5u b=6 ps=0.18u postsim=1
X3 ring1__label2xt0 VDDH VSS rhigh l=3.815u w=0.5u b=6 ps=0.18u postsim=1
Rw1 body1 body1__label1xt2 178.991
Rw2 body1 body1__label1xt0 378.524
Rw3 body1__label1xt0 body1__label1xt1 117.011
Rw4 ring1 ring1__label2xt0 73.8069
Cw1 VSS body1__label1xt0 2.9148e-16
Cw2 VSS body1__label1xt1 2.9148e-16
Cw3 body1__label1xt1 ring1__label2xt0 5.90873e-16
Rfloat1 mid 0 1e15
.ends one_well
