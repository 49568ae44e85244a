* one device of two fingers: 1 ohm and 3 ohm from the vss pin to their sources
.subckt fingers vdd vss g d
R1 vss vss__a 1.0
R2 vss vss__b 3.0
R3 vdd vdd__c 0.1
X1 d g vss__a vss sg13_lv_nmos w=4u l=0.13u
X2 vss__b g d vss sg13_lv_nmos w=4u l=0.13u
X3 vdd__c g d vdd sg13_lv_pmos w=1u l=0.13u
.ends
