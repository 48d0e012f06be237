{cell} junction capacitance of each isolbox at the operating point

* The two-tone study of the wells reads its linear capacitors from this deck, at the bias of
* benches/twotone.sp with both tones at zero.

* CORNERS
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* LEVELS
.param vdd=3.3 vddl=1.2 sd_off=2.4 on=1

* DEVICE UNDER TEST
* {cell} is a cell of the registry: yancap build names it in its copy under build/benches, the runners in theirs.
xdut A B G SD 0 VDDH {cell}

* START OF THE OPERATING POINT
.nodeset v(xdut.body1)=0 v(xdut.body2)=0 v(xdut.body3)=0 v(xdut.body4)=0
.nodeset v(xdut.ring1)={vdd} v(xdut.ring2)={vdd} v(xdut.ring3)={vdd} v(xdut.ring4)={vdd}

.csparam on={on}

* SOURCES
VA A 0 dc 0
VB B 0 dc 0
VG G 0 dc {vddl + on * (vdd - vddl)}
VSD SD 0 dc {(1 - on) * sd_off}
VDDH VDDH 0 dc {vdd}

.control
set num_threads=1
op

* JUNCTIONS
* Every diode of each kit subcircuit is summed, so a diode that gains a capacitance in another
* kit release is not left out. In this kit only dincaparea, doutcapcorner and doutcaparea have one.
foreach well 1 2 3 4
  let pwell = 0
  foreach diode dinner dinneredge dinrevl dinrevlside dinrevh dincaparea
    let pwell = pwell + @d.xw{$well}.xdpwdnw.{$diode}[cd]
  end
  let nbl = 0
  foreach diode douter douteredge0 doutcapcorner doutcaparea
    let nbl = nbl + @d.xw{$well}.xdnwpsub.{$diode}[cd]
  end
  let pwell_ff = pwell * 1e15
  let nbl_ff = nbl * 1e15
  let pwell_v = @d.xw{$well}.xdpwdnw.dincaparea[vd]
  let nbl_v = @d.xw{$well}.xdnwpsub.doutcaparea[vd]
  echo well{$well}_pwell_cd_ff = $&pwell_ff
  echo well{$well}_nbl_cd_ff = $&nbl_ff
  echo well{$well}_pwell_vd = $&pwell_v
  echo well{$well}_nbl_vd = $&nbl_v
end
echo state_on = $&on
.endc
.end
