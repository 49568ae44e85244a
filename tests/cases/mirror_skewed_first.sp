* current_mirror stand-in: out1 drawn with 3 fingers for 4 (-25 %), out2 with 9 for 8 (+12.5 %), out3 as drawn
.subckt current_mirror ref out1 out2 out3 vdd
xref ref ref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xout1 out1 ref vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 m=1
xout2 out2 ref vdd vdd sg13_lv_pmos w=36u l=0.5u ng=9 m=1
xout3 out3 ref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
.ends
