* pair offset by a second method: a servo loop holds both drain currents equal at the operating point
.param itail=1.8m
.param vcm={0.75*vdd}
vss vss 0 0
vcm cm 0 {vcm}
egp gp cm vin 0 0.5
egn gn cm vin 0 -0.5
vdp cm dp 0
vdn cm dn 0
itail s 0 {itail}
bservo vin 0 v = -1e6*(i(vdp)-i(vdn))
xdut gp gn dp dn s vss diff_pair_n
.control
op
let servo_vos_uv = v(vin)*1e6
print servo_vos_uv
.endc
.end
