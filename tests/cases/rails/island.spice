* the source node of X1 is on vss by name but joined to the pin by no wiring resistor
.subckt island vdd vss g d
R1 vss vss__a 1.0
R2 vdd vdd__c 0.1
X1 d g vss__b vss sg13_lv_nmos w=4u l=0.13u
X2 vdd__c g d vdd sg13_lv_pmos w=1u l=0.13u
.ends
