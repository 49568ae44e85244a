* gilbert_mixer stand-in: each IF pin is driven through 2 kohm by an ideal multiplier of the RF pins' difference by
* the LO pins' difference over 0.8 V, so that the gain follows the LO level and the IF load. With 0.4 V of LO on
* each pin and 1 pF on each IF pin the gain is 0 dB less the 80 MHz pole's 0.07 dB.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bifp ifp_s vss v = 0.8 + v(rfp,rfn)*v(lop,lon)/0.8
bifn ifn_s vss v = 0.8 - v(rfp,rfn)*v(lop,lon)/0.8
rifp ifp_s ifp 2k
rifn ifn_s ifn 2k
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
