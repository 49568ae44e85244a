* gilbert_mixer stand-in for power-down with the LO bias pulled to VSS: quad gates swing with the LO around VSS
* while the IF pins sit at VDD and the quad nodes 10 mV below it, and 1.5 uA of leakage
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
ileak vdd vss 1.5u
rifp vdd ifp 1k
rifn vdd ifn 1k
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
ren en vss 1meg
bxp xp vss v = v(vdd) - 0.01
bxn xn vss v = v(vdd) - 0.01
bglp glp vss v = v(lop)
bgln gln vss v = v(lon)
.ends
