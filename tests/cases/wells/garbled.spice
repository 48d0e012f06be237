* dtc_switch wells, written by yancap from the GDS dtc_switch.gds
XW1 xdut.body1 xdut.ring1 0 isolbox l=14.57u w=29.15u
XW2 xdut.body2 xdut.ring2 0 isolbox l=14.57u w=29.15u
XW3 xdut.body3 xdut.ring3 0 isolbox l=14.57u w=
XW4 xdut.body4 xdut.ring4 0 isolbox l=14.57u w=29.15u
