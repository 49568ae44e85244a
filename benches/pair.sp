* pair: systematic input offset of diff_pair_n and diff_pair_p at the mixer's currents
.param itail_n=1.8m
.param itail_p=1.1m
vdd vdd 0 {vdd}
vss vss 0 0
vin vin 0 0

* each gate common mode is servoed so that its tail node sits on its rail, as the mixer's sources do
ecm_n cm_n 0 0 s_n 1e4
ecm_p cm_p vdd vdd s_p 1e4

* nmos transconductor pair, tail sink to vss
egp_n gp_n cm_n vin 0 0.5
egn_n gn_n cm_n vin 0 -0.5
vdp_n cm_n dp_n 0
vdn_n cm_n dn_n 0
itail_n s_n 0 {itail_n}
xnmos gp_n gn_n dp_n dn_n s_n vss diff_pair_n

* pmos bleeding pair, tail source from vdd
egp_p gp_p cm_p vin 0 0.5
egn_p gn_p cm_p vin 0 -0.5
vdp_p dp_p cm_p 0
vdn_p dn_p cm_p 0
itail_p vdd s_p {itail_p}
xpmos gp_p gn_p dp_p dn_p s_p vdd diff_pair_p

.control
set wr_singlescale
set wr_vecnames
dc vin -0.05 0.05 0.00025
wrdata pair.dat i(vdp_n) i(vdn_n) i(vdp_p) i(vdn_p) v(cm_n) v(s_n) v(cm_p) v(s_p)
.endc
.end
