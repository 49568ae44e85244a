* rail ladder: vss pin, 1 ohm to a, 2 ohm on to b; one NMOS with its source at b
.subckt ladder vdd vss g d
R1 vss vss__a 1.0
R2 vss__a vss__b 2.0
R3 vdd vdd__c 0.25
X1 d g vss__b vss__a sg13_lv_nmos w=4u l=0.13u
X2 vdd__c g d vss sg13_lv_pmos w=4u l=0.13u
.ends
