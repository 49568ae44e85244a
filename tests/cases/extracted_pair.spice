* stand-in for an extracted diff_pair_n: wire pieces named NET__n, and capacitors of known value
.subckt diff_pair_n gp gn dp dn s vss
X0 dp__t1 gp__t1 s__t1 vss__t1 sg13_lv_nmos w=4u l=0.13u
X1 dn__t1 gn__t1 s__t2 vss__t2 sg13_lv_nmos w=4u l=0.13u
Rw0 dp dp__t1 5.0
Cw0 dp dn 2.0e-15
Cw1 dp__t1 dn 1.0e-15
Cw2 dp s 4.0e-15
Cw3 dp untied_substrate 0.5e-15
Cw4 dn vss 3.0e-15
Cw5 gp gn 6.0e-15
Cw6 gp__t1 dp__t1 1.5e-15
Cw7 s vss 9.0e-15
Rsubstrate untied_substrate 0 1m
.ends diff_pair_n
