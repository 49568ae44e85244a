* gilbert_mixer stand-in: each RF pin drives its NMOS and PMOS gate nets through 0.5 pF, against 0.1 pF and 0.25 pF
* to VSS, so that the dividers are 0.5 / 0.6 = 0.8333 and 0.5 / 0.75 = 0.6667. The quad nodes follow the NMOS gates
* inverted and three times over, and the IF is an ideal multiplier of the RF pins by the LO phase.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
ccnp rfp gnp 0.5p
ccnn rfn gnn 0.5p
cgnp gnp vss 0.1p
cgnn gnn vss 0.1p
ccpp rfp gpp 0.5p
ccpn rfn gpn 0.5p
cgpp gpp vss 0.25p
cgpn gpn vss 0.25p
* bias paths of 100 kohm, against 108 ohm and 87 ohm of the capacitors at 2.45 GHz
rgnp gnp vss 100k
rgnn gnn vss 100k
rgpp gpp vss 100k
rgpn gpn vss 100k
bxp xp vss v = 0.5 - 3*v(gnp)
bxn xn vss v = 0.5 - 3*v(gnn)
bifp ifp vss v = 0.8 + v(rfp,rfn)*cos(2*pi*2.44e9*time)
bifn ifn vss v = 0.8 - v(rfp,rfn)*cos(2*pi*2.44e9*time)
isup vdd vss 1.5m
rlop lop vss 1meg
rlon lon vss 1meg
ren en vss 1meg
.ends
