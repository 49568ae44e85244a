* gilbert_mixer stand-in: the cubic of mixer_cubic.sp with a start-up transient of 20 mV differential at the IF
* that decays with 10 ns. It is 135 uV at 50 ns, as large as the products, and below 1 uV from 100 ns.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bifp ifp vss v = 0.8 + 2*(v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.03)*cos(2*pi*2.44e9*time) + 0.01*exp(-time/10n)
bifn ifn vss v = 0.8 - 2*(v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.03)*cos(2*pi*2.44e9*time) - 0.01*exp(-time/10n)
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
