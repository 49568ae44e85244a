* mim_array stand-in: the n half drawn with units 9.5 um long, and a unit from tp to bn that only the coupling figure sees
.subckt mim_array tp tn bp bn vss
xp1 tp bp cap_cmim w=9u l=9u
xp2 tp bp cap_cmim w=9u l=9u
xp3 tp bp cap_cmim w=9u l=9u
xp4 tp bp cap_cmim w=9u l=9u
xp5 tp bp cap_cmim w=9u l=9u
xp6 tp bp cap_cmim w=9u l=9u
xp7 tp bp cap_cmim w=9u l=9u
xp8 tp bp cap_cmim w=9u l=9u
xn1 tn bn cap_cmim w=9u l=9.5u
xn2 tn bn cap_cmim w=9u l=9.5u
xn3 tn bn cap_cmim w=9u l=9.5u
xn4 tn bn cap_cmim w=9u l=9.5u
xn5 tn bn cap_cmim w=9u l=9.5u
xn6 tn bn cap_cmim w=9u l=9.5u
xn7 tn bn cap_cmim w=9u l=9.5u
xn8 tn bn cap_cmim w=9u l=9.5u
xcross tp bn cap_cmim w=9u l=9u
.ends mim_array
.end
