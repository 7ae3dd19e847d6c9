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

.control
set num_threads=1
op

* every current is read where it enters the column
let ron_n1 = (v(dn1) - v(vss)) / (-i(vdn1))
let ron_p2 = (v(vdd) - v(dp2)) / i(vdp2)
let ron_n2 = (v(dn2) - v(vss)) / (-i(vdn2))
echo ron_n1_ohm = $&ron_n1
echo ron_p2_ohm = $&ron_p2
echo ron_n2_ohm = $&ron_n2
.endc
.end
