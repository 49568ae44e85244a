* pair: systematic input offset of diff_pair_n at the transconductor's current
.param itail=1.8m
.param vcm={0.75*vdd}
vss vss 0 0
vcm cm 0 {vcm}
vin vin 0 0
egp gp cm vin 0 0.5
egn gn cm vin 0 -0.5
vdp cm dp 0
vdn cm dn 0
itail s 0 {itail}
xdut gp gn dp dn s vss diff_pair_n
.control
set wr_singlescale
set wr_vecnames
dc vin -0.05 0.05 0.00025
wrdata pair.dat i(vdp) i(vdn)
.endc
.end
