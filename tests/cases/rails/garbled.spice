* a wiring resistor whose value cannot be read
.subckt garbled vdd vss g d
R1 vss vss__a one
X1 d g vss__a vss sg13_lv_nmos w=4u l=0.13u
.ends
