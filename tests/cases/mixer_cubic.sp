* gilbert_mixer stand-in: a memoryless cubic y = x - x^3 / 0.03, then an ideal multiplier by the LO phase.
* For two equal tones of amplitude a, IM3 / fundamental = (3/4) a^2 / 0.03, so the intercept amplitude is
* sqrt(4 * 0.03 / 3) = 0.2 V per tone and IIP3 = 10 log10(0.04 / 100 / 1e-3) = -3.9794 dBm.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bifp ifp vss v = 0.8 + 2*(v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.03)*cos(2*pi*2.44e9*time)
bifn ifn vss v = 0.8 - 2*(v(rfp,rfn) - v(rfp,rfn)*v(rfp,rfn)*v(rfp,rfn)/0.03)*cos(2*pi*2.44e9*time)
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
