* current_mirror stand-in: out1 and out3 as drawn, out2 with 19 fingers for 20 (-5 %), out4 with 10 for 8 (+25 %)
.subckt current_mirror ref out1 out2 out3 out4 vdd
xref ref ref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xout1 out1 ref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
xout2 out2 ref vdd vdd sg13_lv_pmos w=76u l=0.5u ng=19 m=1
xout3 out3 ref vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 m=1
xout4 out4 ref vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10 m=1
.ends
