* gilbert_mixer stand-in: the cubic of mixer_cubic.sp with a start-up transient of 20 mV differential at the IF
* that decays with 40 ns. It is still 0.47 mV at 150 ns, far above the 50 uV products at -30 dBm.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bifp ifp vss v = 0.8 + 2*(v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.03)*cos(2*pi*2.44e9*time) + 0.01*exp(-time/40n)
bifn ifn vss v = 0.8 - 2*(v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.03)*cos(2*pi*2.44e9*time) - 0.01*exp(-time/40n)
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
