* lone_body, extracted by Magic
.subckt lone_body A B VSS
X0 A mid VSS rhigh l=2.99u w=0.5u b=0 postsim=1
X1 mid B VSS rhigh l=2.99u w=0.5u b=0 postsim=1
X2 B VSS VSS rhigh l=2.99u w=0.5u b=0 postsim=1
Cw0 VSS lone 3.97044e-16
Cw1 A lone 1.5e-17
Cw2 A B 1e-15
Cw3 VSS pair_one 3.048e-16
Cw4 pair_one pair_two 1.2517e-1.6
Cw5 pair_two VSS 3.048e-16
Cw6 mid pair_two 2.1e-17
Rfloat0 lone 0 1e15
Rfloat1 pair_one 0 1e15
Rfloat2 pair_two 0 1e15
.ends lone_body
