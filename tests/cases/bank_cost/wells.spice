* wells of the test
.subckt test_well body ring sub finger1
xdpwdnw body ring dpwdnw l=1u w=1u
xdnwpsub ring sub ddnwpsub l=1u w=1u
.ends test_well
XW1 xdut.body1 xdut.ring1 0 xdut.body1__label2xt3 test_well
XW2 xdut.body2 xdut.ring2 0 xdut.body2__label5xt1 test_well
