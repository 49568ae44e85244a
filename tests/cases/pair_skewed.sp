* pair stand-ins: the nmos pair with 2 ohm more in the source of side p, the pmos pair with 5 ohm more there
.subckt diff_pair_n gp gn dp dn s vss
xmp dp gp sp vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
rskew sp s 2
xmn dn gn s vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends
.subckt diff_pair_p gp gn dp dn s vdd
xmp dp gp sp vdd sg13_lv_pmos w=48u l=0.13u ng=16 m=1
rskew s sp 5
xmn dn gn s vdd sg13_lv_pmos w=48u l=0.13u ng=16 m=1
.ends
