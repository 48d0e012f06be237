* one_well wells over the extracted body pieces, written by yancap from the GDS one_well.gds and the netlist one_well.spice
* The p-well junction of each well is shared out by mf, the NBL junction stays on the ring.
.subckt one_well_well1 body ring sub finger1 finger2
xdpwdnw body ring dpwdnw l=20u w=24u mf=0.938777072 pw=79.7956469u
xdpwdnw1 finger1 ring dpwdnw l=20u w=24u mf=0.030611464 pw=174.6025u
xdpwdnw2 finger2 ring dpwdnw l=20u w=24u mf=0.030611464 pw=174.6025u
xdnwpsub ring sub ddnwpsub l=20u w=24u
.ends one_well_well1
XW1 xdut.body1 xdut.ring1 0 xdut.body1__label1xt1 xdut.body1__label1xt0 one_well_well1
