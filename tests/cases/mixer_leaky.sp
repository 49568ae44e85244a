* gilbert_mixer stand-in for power-down: 1.5 uA of leakage and 12 uA peak of LO-coupled current, quad nodes at VDD
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
ileak vdd vss 1.5u
ccouple vdd lop 2f
rifp vdd ifp 1k
rifn vdd ifn 1k
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
rxp vdd xp 1k
rxn vdd xn 1k
bglp glp vss v = v(vdd) + v(lop)
bgln gln vss v = v(vdd) + v(lon)
.ends
