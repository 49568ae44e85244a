* current_mirror stand-in: out1 as drawn, out2 drawn with 7 fingers for 8 (-12.5 %), out3 with 5 for 4 (+25 %)
.subckt current_mirror ref out1 out2 out3 vdd
xref ref ref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xout1 out1 ref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xout2 out2 ref vdd vdd sg13_lv_pmos w=28u l=0.5u ng=7 m=1
xout3 out3 ref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1
.ends
