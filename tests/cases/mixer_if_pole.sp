* gilbert_mixer stand-in: an ideal multiplier of conversion gain 2 drives each IF pin through 2 kohm, which with
* 2 pF here and the bench's 1 pF puts one pole at 1 / (2 pi 2 kohm 3 pF) = 26.53 MHz. The gains at 5, 10 and
* 15 MHz are 6.02 dB less 0.152 dB, 0.577 dB and 1.205 dB, so the tilt is 1.053 dB.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bifp ifp_s vss v = 0.8 + 2*v(rfp,rfn)*cos(2*pi*2.44e9*time)
bifn ifn_s vss v = 0.8 - 2*v(rfp,rfn)*cos(2*pi*2.44e9*time)
rifp ifp_s ifp 2k
rifn ifn_s ifn 2k
cifp ifp vss 2p
cifn ifn vss 2p
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
