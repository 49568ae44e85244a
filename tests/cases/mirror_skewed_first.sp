* current_mirror stand-in: out1 drawn with 3 fingers for 4 (-25 %), out2 with 21 for 20 (+5 %), out3 and out4 as drawn
.subckt current_mirror ref out1 out2 out3 out4 vdd
xref ref ref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xout1 out1 ref vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 m=1
xout2 out2 ref vdd vdd sg13_lv_pmos w=84u l=0.5u ng=21 m=1
xout3 out3 ref vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=1
xout4 out4 ref vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=1
.ends
