sw2 on-resistance of the x1 sampling transmission gates over x1's range, extracted

* x1 swept from 0.2 to 0.9 V, the other nodes at their levels, p1d on and the c1 plate short off
vmid mid 0 dc 0.55
vsum sum 0 dc 0.35
vref ref 0 dc 0.3
vout out 0 dc 0.6
vdd vdd 0 dc {vdd}
von on 0 dc {vddd}

* ports x1p x1n refp refn vcm ap dp tp gp op an dn tn gn on p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd vss
xs mid mid ref ref sum s_ap ref sum sum out s_an ref sum sum out 0 on 0 0 0 on 0 0 0 on vdd 0 sw2

* 1 uA into each c1 plate, whose only path is its sampling pair
is_ap 0 s_ap dc 1u
is_an 0 s_an dc 1u

.control
set num_threads=1
dc vmid 0.2 0.9 0.01
let r_ap = abs(v(s_ap) - v(mid)) / 1e-6 / 1000
let r_an = abs(v(s_an) - v(mid)) / 1e-6 / 1000
let worst_ap = vecmax(r_ap)
let worst_an = vecmax(r_an)
let ron_x1_max_kohm = (worst_ap + worst_an + abs(worst_ap - worst_an)) / 2
print worst_ap worst_an ron_x1_max_kohm
.endc
.end
