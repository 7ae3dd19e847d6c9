* Differential pair current imbalance and input offset
.param vdrain=0.870 vcm=1.111 itail=0.3999m

* shared bias
VSS vss 0 0
VIN vin 0 0

* small pair, half the unit's width
Xs da_s db_s ga_s gb_s s_s vss diff_pair_s
Is s_s 0 {itail/2}
VDAs da_s 0 {vdrain}
VDBs db_s 0 {vdrain}
EGAs ga_s 0 vol={vcm + v(vin)/2}
EGBs gb_s 0 vol={vcm - v(vin)/2}

* unit pair
Xu da_u db_u ga_u gb_u s_u vss diff_pair_u
Iu s_u 0 {itail}
VDAu da_u 0 {vdrain}
VDBu db_u 0 {vdrain}
EGAu ga_u 0 vol={vcm + v(vin)/2}
EGBu gb_u 0 vol={vcm - v(vin)/2}

* large pair, twice the unit's width
Xl da_l db_l ga_l gb_l s_l vss diff_pair_l
Il s_l 0 {2*itail}
VDAl da_l 0 {vdrain}
VDBl db_l 0 {vdrain}
EGAl ga_l 0 vol={vcm + v(vin)/2}
EGBl gb_l 0 vol={vcm - v(vin)/2}

.control
set num_threads=1
dc VIN -0.1 0.1 0.0005

let ia_s = -i(vdas)
let ib_s = -i(vdbs)
let delta_s = ia_s - ib_s
meas dc ia0_s find ia_s at=0
meas dc ib0_s find ib_s at=0
meas dc vos_s when delta_s=0
let imbalance_s = 100*abs(ia0_s - ib0_s)/(ia0_s + ib0_s)
let offset_s = 1000*abs(vos_s)
echo imbalance_s_pct = $&imbalance_s
echo offset_s_mv = $&offset_s

let ia_u = -i(vdau)
let ib_u = -i(vdbu)
let delta_u = ia_u - ib_u
meas dc ia0_u find ia_u at=0
meas dc ib0_u find ib_u at=0
meas dc vos_u when delta_u=0
let imbalance_u = 100*abs(ia0_u - ib0_u)/(ia0_u + ib0_u)
let offset_u = 1000*abs(vos_u)
echo imbalance_u_pct = $&imbalance_u
echo offset_u_mv = $&offset_u
let slope_u = deriv(delta_u)
meas dc gm_u find slope_u at=0
let gm_u_ms = 1000*gm_u
echo gm_u_ms = $&gm_u_ms

let ia_l = -i(vdal)
let ib_l = -i(vdbl)
let delta_l = ia_l - ib_l
meas dc ia0_l find ia_l at=0
meas dc ib0_l find ib_l at=0
meas dc vos_l when delta_l=0
let imbalance_l = 100*abs(ia0_l - ib0_l)/(ia0_l + ib0_l)
let offset_l = 1000*abs(vos_l)
echo imbalance_l_pct = $&imbalance_l
echo offset_l_mv = $&offset_l
.endc
.end
