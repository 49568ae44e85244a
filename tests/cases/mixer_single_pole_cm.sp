* gilbert_mixer stand-in: as mixer_single_pole_dm, but the common mode falls 0.9 V to 0.3 V, so it is last within
* 1 %, 20 ns * ln(0.9 / 0.003) = 114.1 ns after EN, while the differential is within 1 % by 92.1 ns.
.subckt gilbert_mixer vdd vss en rfp rfn lop lon ifp ifn
bup up vss v = v(en) > v(vdd)/2 ? 1 : 0
rpole up s 20k
cpole s vss 1p
bifp ifp vss v = v(vdd) - 0.9*v(s) + 0.5*(0.05 + 0.0005*sin(2*pi*1e7*time))*v(s)
bifn ifn vss v = v(vdd) - 0.9*v(s) - 0.5*(0.05 + 0.0005*sin(2*pi*1e7*time))*v(s)
rlop lop vss 1meg
rlon lon vss 1meg
rrfp rfp vss 1meg
rrfn rfn vss 1meg
* quad nets for the oxide figure: gates 0.4 V of LO around 0.8 V, quad nodes at VDD
rxp vdd xp 1k
rxn vdd xn 1k
bglp glp vss v = 0.8 + v(lop)
bgln gln vss v = 0.8 + v(lon)
.ends
