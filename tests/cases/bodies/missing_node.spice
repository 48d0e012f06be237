* cell_a, extracted by Magic
.subckt cell_a A B VSS
X0 A VSS rhigh l=2.99u w=0.5u b=0 postsim=1
.ends cell_a
