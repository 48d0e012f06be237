* dtc_cell_32 wells, written by yancap from the GDS dtc_cell_32.gds
XW1 xdut.body1 xdut.ring1 0 isolbox l=14.57u w=23.38u
XW2 xdut.body2 xdut.ring2 0 isolbox l=14.57u w=
