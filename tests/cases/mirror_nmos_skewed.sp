* mirror_nmos stand-in: an NMOS mirror drawn (2, 1, 4) in 2 um fingers, out1 as drawn, out2 with 7 fingers for 8 (-12.5 %)
.subckt mirror_nmos ref out1 out2 vss
xref ref ref vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
xout1 out1 ref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xout2 out2 ref vss vss sg13_lv_nmos w=14u l=0.5u ng=7 m=1
.ends
