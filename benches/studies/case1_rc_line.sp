Case 1: bias resistor of 200 kOhm as an RC line at 2 GHz
.lib cornerRES.lib res_typ

* KIT GEOMETRY
* Lengths give 200.0 kOhm at tt (rppd 507.8 Ohm/um, rhigh 3238 Ohm/um in the kit model).
.param width=0.5u lhead=0.86u ca=90e-18 cp=25e-18
.param l_rppd=393.6u l_rhigh=61.67u
.param c_rppd={ca*(l_rppd+lhead)*width*1e12 + 2*cp*(l_rppd+lhead+width)*1e6}
.param c_rhigh={ca*(l_rhigh+lhead)*width*1e12 + 2*cp*(l_rhigh+lhead+width)*1e6}
.param r_total=200k

* RC SECTIONS
.subckt section a b rs=10k cs=1f
r1 a b {rs}
c1 a 0 {cs/2}
c2 b 0 {cs/2}
.ends

.subckt line10 a b rs=10k cs=1f
x1 a n1 section rs={rs} cs={cs}
x2 n1 n2 section rs={rs} cs={cs}
x3 n2 n3 section rs={rs} cs={cs}
x4 n3 n4 section rs={rs} cs={cs}
x5 n4 n5 section rs={rs} cs={cs}
x6 n5 n6 section rs={rs} cs={cs}
x7 n6 n7 section rs={rs} cs={cs}
x8 n7 n8 section rs={rs} cs={cs}
x9 n8 n9 section rs={rs} cs={cs}
x10 n9 b section rs={rs} cs={cs}
.ends

.subckt line20 a b cbody=1f
x1 a m line10 rs={r_total/20} cs={cbody/20}
x2 m b line10 rs={r_total/20} cs={cbody/20}
.ends

.subckt line40 a b cbody=1f
x1 a m1 line10 rs={r_total/40} cs={cbody/40}
x2 m1 m2 line10 rs={r_total/40} cs={cbody/40}
x3 m2 m3 line10 rs={r_total/40} cs={cbody/40}
x4 m3 b line10 rs={r_total/40} cs={cbody/40}
.ends

* RPPD, FAR END AND BODY GROUNDED
vpk pk 0 dc 0 ac 1
xpk pk 0 0 rppd w={width} l={l_rppd} b=0
vp20 p20 0 dc 0 ac 1
xp20 p20 0 line20 cbody={c_rppd}
vp40 p40 0 dc 0 ac 1
xp40 p40 0 line40 cbody={c_rppd}

* RHIGH, FAR END AND BODY GROUNDED
vhk hk 0 dc 0 ac 1
xhk hk 0 0 rhigh w={width} l={l_rhigh} b=0
vh20 h20 0 dc 0 ac 1
xh20 h20 0 line20 cbody={c_rhigh}
vh40 h40 0 dc 0 ac 1
xh40 h40 0 line40 cbody={c_rhigh}

* RHIGH OF THE UNIT CELL, 100 KOHM, FAR END AND BODY GROUNDED
* The six-bend serpentine that the cell drew before, and the chain of ten 2.99 um segments it draws now.
vhs hs 0 dc 0 ac 1
xhs hs 0 0 rhigh w={width} l=3.815u b=6
vhc hc 0 dc 0 ac 1
xhc1 hc c1 0 rhigh w={width} l=2.99u b=0
xhc2 c1 c2 0 rhigh w={width} l=2.99u b=0
xhc3 c2 c3 0 rhigh w={width} l=2.99u b=0
xhc4 c3 c4 0 rhigh w={width} l=2.99u b=0
xhc5 c4 c5 0 rhigh w={width} l=2.99u b=0
xhc6 c5 c6 0 rhigh w={width} l=2.99u b=0
xhc7 c6 c7 0 rhigh w={width} l=2.99u b=0
xhc8 c7 c8 0 rhigh w={width} l=2.99u b=0
xhc9 c8 c9 0 rhigh w={width} l=2.99u b=0
xhc10 c9 0 0 rhigh w={width} l=2.99u b=0

* BODY CAPACITANCE, BOTH ENDS TIED
vpkt pkt 0 dc 0 ac 1
xpkt pkt pkt 0 rppd w={width} l={l_rppd} b=0
vp40t p40t 0 dc 0 ac 1
xp40t p40t p40t line40 cbody={c_rppd}
vhkt hkt 0 dc 0 ac 1
xhkt hkt hkt 0 rhigh w={width} l={l_rhigh} b=0
vh40t h40t 0 dc 0 ac 1
xh40t h40t h40t line40 cbody={c_rhigh}

.control
set num_threads=1

* LOW FREQUENCY
ac lin 1 1k 1k
let omega = 2*pi*real(frequency)
let case1_rppd_kit_rdc_kohm = 1e-3/real(-i(vpk))
let case1_rhigh_kit_rdc_kohm = 1e-3/real(-i(vhk))
let case1_rppd_kit_cbody_ff = 1e15*imag(-i(vpkt))/omega
let case1_rppd_sections_cbody_ff = 1e15*imag(-i(vp40t))/omega
let case1_rhigh_kit_cbody_ff = 1e15*imag(-i(vhkt))/omega
let case1_rhigh_sections_cbody_ff = 1e15*imag(-i(vh40t))/omega
print case1_rppd_kit_rdc_kohm
print case1_rhigh_kit_rdc_kohm
print case1_rppd_kit_cbody_ff
print case1_rppd_sections_cbody_ff
print case1_rhigh_kit_cbody_ff
print case1_rhigh_sections_cbody_ff
let case1_cell_single_rdc_kohm = 1e-3/real(-i(vhs))
let case1_cell_chain_rdc_kohm = 1e-3/real(-i(vhc))
print case1_cell_single_rdc_kohm
print case1_cell_chain_rdc_kohm

* 2 GHZ
ac lin 1 2g 2g
let omega = 2*pi*real(frequency)
let case1_rppd_kit_rp_kohm = 1e-3/real(-i(vpk))
let case1_rppd_sec20_rp_kohm = 1e-3/real(-i(vp20))
let case1_rppd_sec40_rp_kohm = 1e-3/real(-i(vp40))
let case1_rppd_kit_cin_ff = 1e15*imag(-i(vpk))/omega
let case1_rppd_sec40_cin_ff = 1e15*imag(-i(vp40))/omega
let case1_rhigh_kit_rp_kohm = 1e-3/real(-i(vhk))
let case1_rhigh_sec20_rp_kohm = 1e-3/real(-i(vh20))
let case1_rhigh_sec40_rp_kohm = 1e-3/real(-i(vh40))
let case1_rhigh_kit_cin_ff = 1e15*imag(-i(vhk))/omega
let case1_rhigh_sec40_cin_ff = 1e15*imag(-i(vh40))/omega
print case1_rppd_kit_rp_kohm
print case1_rppd_sec20_rp_kohm
print case1_rppd_sec40_rp_kohm
print case1_rppd_kit_cin_ff
print case1_rppd_sec40_cin_ff
print case1_rhigh_kit_rp_kohm
print case1_rhigh_sec20_rp_kohm
print case1_rhigh_sec40_rp_kohm
print case1_rhigh_kit_cin_ff
print case1_rhigh_sec40_cin_ff
let case1_cell_single_rp_kohm = 1e-3/real(-i(vhs))
let case1_cell_chain_rp_kohm = 1e-3/real(-i(vhc))
print case1_cell_single_rp_kohm
print case1_cell_chain_rp_kohm
.endc
.end
