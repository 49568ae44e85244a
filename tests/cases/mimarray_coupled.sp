* mim_array stand-in: matched halves of eight 9 um units, with 3 fF from tp to tn, 1.5 fF from tp to bn and 0.5 fF from tn to bp across the halves, and 7 fF from bp to bn and 4 fF from tp to vss that the coupling figure must not see
.subckt mim_array tp tn bp bn vss
xp1 tp bp cap_cmim w=9u l=9u
xp2 tp bp cap_cmim w=9u l=9u
xp3 tp bp cap_cmim w=9u l=9u
xp4 tp bp cap_cmim w=9u l=9u
xp5 tp bp cap_cmim w=9u l=9u
xp6 tp bp cap_cmim w=9u l=9u
xp7 tp bp cap_cmim w=9u l=9u
xp8 tp bp cap_cmim w=9u l=9u
xn1 tn bn cap_cmim w=9u l=9u
xn2 tn bn cap_cmim w=9u l=9u
xn3 tn bn cap_cmim w=9u l=9u
xn4 tn bn cap_cmim w=9u l=9u
xn5 tn bn cap_cmim w=9u l=9u
xn6 tn bn cap_cmim w=9u l=9u
xn7 tn bn cap_cmim w=9u l=9u
xn8 tn bn cap_cmim w=9u l=9u
ctops tp tn 3f
cpn tp bn 1.5f
cnp tn bp 0.5f
cbottoms bp bn 7f
cground tp vss 4f
.ends mim_array
.end
