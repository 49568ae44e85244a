* gilbert_mixer stand-in: each IF pin follows vdd by its own factor (couple_p, couple_n), so the differential carries
* their difference and the common mode their mean of the ripple. LO feedthrough lies on both pins, and a 10 mV
* differential step decays with 10 ns from the start, which only a misplaced window would read.
.param couple_p=0.505
.param couple_n=0.495
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bifp ifp vss v = {couple_p}*v(vdd,vss) + 0.005*exp(-time/10n) + 0.03*sin(2*pi*2.44e9*time)
bifn ifn vss v = {couple_n}*v(vdd,vss) - 0.005*exp(-time/10n) + 0.03*sin(2*pi*2.44e9*time)
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
.ends
