* Switch column on-resistance

* supplies
VSS vss 0 0
VDD vdd 0 {vdd}

* LO switch, gate at VDD, 50 mV from drain to source
Xn1 dn1 vdd vss vss switch_column_n1
VDn1 dn1 0 0.05

* NOR pull-up, gates low, source and well at VDD, drain 50 mV under VDD
Xp2 dp2 vss vss vdd vdd switch_column_p2
VDp2 dp2 0 {vdd - 0.05}

* stacked pull-down, both gates at VDD, inner node left open
Xn2 dn2 vdd vdd vss n2_inner vss switch_column_n2
VDn2 dn2 0 0.05

* cascode, gate at VDD, 50 mV from drain to source
Xnc dnc vdd vss vss switch_column_nc
VDnc dnc 0 0.05

* NOR and enable pull-down, gate at VDD, 50 mV from drain to source
Xnd dnd vdd vss vss switch_column_nd
VDnd dnd 0 0.05

* enable pull-up, gate low, source and well at VDD, drain 50 mV under VDD
Xpi dpi vss vdd vdd switch_column_pi
VDpi dpi 0 {vdd - 0.05}

.control
set num_threads=1
op

* every current is read where it enters the column
let ron_n1 = (v(dn1) - v(vss)) / (-i(vdn1))
let ron_p2 = (v(vdd) - v(dp2)) / i(vdp2)
let ron_n2 = (v(dn2) - v(vss)) / (-i(vdn2))
let ron_nc = (v(dnc) - v(vss)) / (-i(vdnc))
let ron_nd = (v(dnd) - v(vss)) / (-i(vdnd))
let ron_pi = (v(vdd) - v(dpi)) / i(vdpi)
echo ron_n1_ohm = $&ron_n1
echo ron_p2_ohm = $&ron_p2
echo ron_n2_ohm = $&ron_n2
echo ron_nc_ohm = $&ron_nc
echo ron_nd_ohm = $&ron_nd
echo ron_pi_ohm = $&ron_pi
.endc
.end
