* gilbert_mixer stand-in: the cubic of mixer_cubic.sp with a transient of 20 mV differential at the IF that starts
* with the level step at 551 ns and decays with 60 ns. It is still 8.8 mV at 600 ns, far above the 50 uV products
* at -30 dBm in the earlier window, and 11 uV in the later one.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bifp ifp vss v = 0.8 + 2*(v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.03)*cos(2*pi*2.44e9*time) + (time > 551n ? 0.01*exp(-(time-551n)/60n) : 0)
bifn ifn vss v = 0.8 - 2*(v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.03)*cos(2*pi*2.44e9*time) - (time > 551n ? 0.01*exp(-(time-551n)/60n) : 0)
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
