* gilbert_mixer stand-in: an ideal multiplier by the LO phase with a conversion gain of exactly 2 (6.0206 dB)
* and a supply current of exactly 1.5 mA
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bifp ifp vss v = 0.8 + 2*v(rfp,rfn)*cos(2*pi*2.44e9*time)
bifn ifn vss v = 0.8 - 2*v(rfp,rfn)*cos(2*pi*2.44e9*time)
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
