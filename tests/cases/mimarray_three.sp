* mim_three stand-in: groups a, b and c of four, four and one cap_cmim units, b's units 10.5 um long and c's 9.5 um, with 3 fF from ta to tb and 1.5 fF from tc to ba across the groups
.subckt mim_three ta tb tc ba bb bc vss
xa1 ta ba cap_cmim w=10u l=10u
xa2 ta ba cap_cmim w=10u l=10u
xa3 ta ba cap_cmim w=10u l=10u
xa4 ta ba cap_cmim w=10u l=10u
xb1 tb bb cap_cmim w=10u l=10.5u
xb2 tb bb cap_cmim w=10u l=10.5u
xb3 tb bb cap_cmim w=10u l=10.5u
xb4 tb bb cap_cmim w=10u l=10.5u
xc1 tc bc cap_cmim w=10u l=9.5u
cab ta tb 3f
cca tc ba 1.5f
.ends mim_three
