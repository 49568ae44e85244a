* pair offset by a second method: servo loops hold each pair's drain currents equal at the operating point
.param itail_n=1.8m
.param itail_p=1.1m
vdd vdd 0 {vdd}
vss vss 0 0
ecm_n cm_n 0 0 s_n 1e4
ecm_p cm_p vdd vdd s_p 1e4

egp_n gp_n cm_n vin_n 0 0.5
egn_n gn_n cm_n vin_n 0 -0.5
vdp_n cm_n dp_n 0
vdn_n cm_n dn_n 0
itail_n s_n 0 {itail_n}
bservo_n vin_n 0 v = -1e6*(i(vdp_n)-i(vdn_n))
xnmos gp_n gn_n dp_n dn_n s_n vss diff_pair_n

* side p of the pmos pair weakens as its gate rises, so this loop takes the other sign
egp_p gp_p cm_p vin_p 0 0.5
egn_p gn_p cm_p vin_p 0 -0.5
vdp_p dp_p cm_p 0
vdn_p dn_p cm_p 0
itail_p vdd s_p {itail_p}
bservo_p vin_p 0 v = 1e6*(i(vdp_p)-i(vdn_p))
xpmos gp_p gn_p dp_p dn_p s_p vdd diff_pair_p

.control
op
let servo_vos_n_uv = v(vin_n)*1e6
let servo_vos_p_uv = v(vin_p)*1e6
print servo_vos_n_uv servo_vos_p_uv
.endc
.end
