* diff_pair_n stand-in: two 32 um devices of 4 um fingers, with 2 ohm more in the source of side p
.subckt diff_pair_n gp gn dp dn s vss
xmp dp gp sp vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
rskew sp s 2
xmn dn gn s vss sg13_lv_nmos w=32u l=0.13u ng=8 m=1
.ends
